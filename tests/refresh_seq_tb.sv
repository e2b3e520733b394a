// Refresh sequencer testbench

`timescale 1ns / 1ps

module refresh_seq_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic latched = 1'b0;
    logic en, trg, fast;

    int tick = 0;
    int errors = 0;
    int refresh = 0;
    int en_rise, trg_rise, trg_fall, en_fall;
    bit skipped;
    bit blocked, blocked_late;
    bit trg_seen;
    logic [3:0] count_before;

    refresh_seq dut (.clk(clk), .rst_n(rst_n), .latched(latched), .en(en), .trg(trg), .fast(fast));

    // Run a 1 us clock
    always #500 clk = !clk;

    // Check the outputs held in reset
    initial begin
        skipped = $test$plusargs("skip");
        blocked = $test$plusargs("block");
        blocked_late = $test$plusargs("block_late");
        repeat (3) @(negedge clk);
        if (en !== 1'b0 || trg !== 1'b0 || fast !== 1'b1) begin
            $display("error: in reset en=%b trg=%b fast=%b, expected 0 0 1", en, trg, fast);
            errors++;
        end
        rst_n = 1'b1;
        $display("reset released at tick %0d", tick);
    end

    // Count clock edges
    always @(posedge clk) tick++;

    // Check the rules that hold at every instant
    always @(en, trg, fast) begin
        #0.1;
        if (rst_n && (trg === 1'b1) && (en !== 1'b1)) begin
            $display("error: trg high with en low at tick %0d", tick);
            errors++;
        end
        if (rst_n && (en === 1'b1) && (fast !== 1'b1)) begin
            $display("error: en high with fast low at tick %0d", tick);
            errors++;
        end
        if (rst_n && ($isunknown(en) || $isunknown(trg) || $isunknown(fast))) begin
            $display("error: unknown output at tick %0d", tick);
            errors++;
        end
    end

    // Record the edges of each refresh
    always @(posedge en) if (rst_n) begin
        if (refresh > 0)
            $display("refresh %0d: sleep %0d", refresh - 1, tick - en_fall);
        en_rise = tick;
        trg_seen = 1'b0;
    end

    always @(posedge trg) if (rst_n) begin
        trg_rise = tick;
        trg_seen = 1'b1;
    end

    always @(negedge trg) if (rst_n) trg_fall = tick;

    always @(negedge en) if (rst_n) begin
        #0.1;
        en_fall = tick;
        if (trg_seen)
            $display("refresh %0d: wake %0d trg %0d release %0d", refresh,
                     trg_rise - en_rise, trg_fall - trg_rise, en_fall - trg_fall);
        else
            $display("refresh %0d: no trg", refresh);
        refresh++;
    end

    // Skip the trg fall count of the first ordinary refresh
    initial begin
        wait (rst_n);
        if (skipped) begin
            wait (refresh == 1 && trg === 1'b1);
            @(negedge clk);
            count_before = dut.count;
            force dut.count_stored = 4'd6 ^ 4'b1001;
            #1 release dut.count_stored;
            $display("count forced from %0d to %0d at tick %0d", count_before, dut.count, tick);
        end
    end

    // Latch the supply gate in the first ordinary refresh, as a dip does, in the
    // middle of trg or on the edge that ends it. The gate clears it once en falls.
    initial begin
        wait (rst_n);
        if (blocked || blocked_late) begin
            wait (refresh == 1 && trg === 1'b1);
            if (blocked_late) @(posedge clk);
            else @(negedge clk);
            latched = 1'b1;
            $display("gate latched at tick %0d", tick);
            @(negedge en);
            #20 latched = 1'b0;
        end
    end

    // Stop after four refreshes
    initial begin
        wait (refresh == 4);
        #1000;
        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL timeout at tick %0d", tick);
        $finish;
    end

endmodule
