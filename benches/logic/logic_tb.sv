// Refresh sequencer testbench around the behavioural model

`timescale 1ns / 1ps

module logic_tb;

    localparam real VDD = 1.8;
    localparam real DIP_VDD = 0.9;
    localparam real GATE_DIP_VDD = 1.45;
    localparam real RUN_LIMIT = 150.0e6;

    real vdd = 0.0;
    real temp = 27.0;
    real vref, idd;
    logic clk, rst_n, en, trg, fast, latched;
    logic [3:0] count_before;

    giasr_model dut (
        .vdd(vdd), .temp(temp), .trim(6'd0), .vref(vref), .idd(idd),
        .clk(clk), .rst_n(rst_n), .en(en), .trg(trg), .fast(fast), .latched(latched)
    );

    refresh_check check (.clk(clk), .rst_n(rst_n), .en(en), .trg(trg), .fast(fast), .latched(latched));

    // Move the supply in 0.5 us steps
    task automatic ramp(input real target, input real duration);
        real start;
        int steps;
        start = vdd;
        steps = duration / 500.0;
        for (int step = 1; step <= steps; step++) begin
            #500.0;
            vdd = start + (target - start) * step / steps;
        end
    endtask

    // Dip the supply below the por trip and bring it back
    task automatic dip(input int number);
        int resets;
        resets = check.resets;
        $display("dip %0d to %0.2f V at %0.3f us", number, DIP_VDD, $realtime / 1000.0);
        ramp(DIP_VDD, 5.0e3);
        #20.0e3;
        check.check(check.resets == resets + 1, $sformatf("dip %0d did not reset the sequencer", number));
        ramp(VDD, 5.0e3);
    endtask

    // Dip the supply below the gate's trip and above the por trip across trg
    task automatic gate_dip();
        int resets, latches, repeats;
        resets = check.resets;
        latches = check.latches;
        repeats = check.repeats;
        $display("dip to %0.2f V across trg at %0.3f us", GATE_DIP_VDD, $realtime / 1000.0);
        ramp(GATE_DIP_VDD, 2.0e3);
        #20.0e3;
        ramp(VDD, 5.0e3);
        check.check(check.latches == latches + 1, "the dip across trg did not latch the gate");
        wait_refreshes(check.refreshes + 2);
        check.check(check.repeats == repeats + 1, "the blocked refresh was not repeated once");
        check.check(check.resets == resets, "the dip across trg reset the sequencer");
    endtask

    task automatic wait_refreshes(input int count);
        wait (check.releases > 0 && check.refreshes >= count);
    endtask

    // Take the model's tick lengths for the checker too
    initial begin
        real sleep_s, awake_s;
        if (!$value$plusargs("tick_sleep_s=%f", sleep_s) || !$value$plusargs("tick_awake_s=%f", awake_s))
            $fatal(1, "tick lengths missing, give +tick_sleep_s and +tick_awake_s");
        check.sleep_tick = sleep_s * 1.0e9;
        check.awake_tick = awake_s * 1.0e9;
    end

    // Power up, then reset the sequencer in mid-refresh, in sleep and in the power-up refresh
    initial begin
        $display("supply ramp to %0.2f V", VDD);
        ramp(VDD, 100.0e3);

        // Power-up refresh and three ordinary ones, the second with a skipped count
        wait_refreshes(4);

        // Dip two ticks into an ordinary refresh
        wait (check.in_refresh);
        repeat (2) @(posedge clk);
        dip(1);
        check.check(check.reset_in_refresh, "dip 1 came after the refresh");
        wait (check.releases == 2);
        wait_refreshes(3);

        // Set the sample flop in sleep, as an upset would, which the gate on trg must hide
        repeat (3) @(posedge clk);
        @(negedge clk);
        $display("sample set in sleep at %0.3f us", $realtime / 1000.0);
        force dut.sequencer.sample = 1'b1;
        #1 release dut.sequencer.sample;

        // Dip in the middle of a sleep
        repeat (2) @(posedge clk);
        dip(2);
        check.check(!check.reset_in_refresh, "dip 2 came during a refresh");
        wait (check.releases == 3);

        // Dip three ticks into the power-up trg
        wait (trg === 1'b1);
        repeat (3) @(posedge clk);
        dip(3);
        check.check(check.reset_in_refresh, "dip 3 came after the refresh");
        wait (check.releases == 4);
        wait_refreshes(3);

        // Dip below the gate's trip as an ordinary refresh raises trg
        wait (trg === 1'b1);
        gate_dip();

        finish();
    end

    // Skip the count from trg fall to en fall in the second ordinary refresh, as in the design
    // review's finding R3-2, so trg must fall with en
    initial begin
        check.skipped_refresh = 2;
        wait (check.releases == 1 && check.refreshes == 2 && trg === 1'b1);
        @(negedge clk);
        count_before = dut.sequencer.count;
        force dut.sequencer.count_stored = 4'd6 ^ 4'b1001;
        #1 release dut.sequencer.count_stored;
        $display("count forced from %0d to %0d at %0.3f us", count_before, dut.sequencer.count,
                 $realtime / 1000.0);
        check.check(count_before == 4'd5, $sformatf("count was %0d before the skip, expected 5", count_before));
        wait (check.refreshes == 3);
        check.skipped_refresh = -1;
    end

    // Check that the sample flop clears as en falls, which the gate on trg hides at the outputs
    always @(negedge en) if (rst_n === 1'b1) begin
        #2;
        check.check(dut.sequencer.sample === 1'b0, "sample still set after en fell");
    end

    // Stop a run that stalls
    initial begin
        #(RUN_LIMIT);
        check.miss("run did not finish its refreshes");
        finish();
    end

    task automatic finish();
        $display("finished at %0.3f us after %0d edges", $realtime / 1000.0, check.edges);
        check.report();
        $finish;
    endtask

endmodule
