// Refresh sequencer reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    // Tick lengths of the timing table at tt and 27 C, in ns
    localparam real SLEEP_TICK = 1.0e6;
    localparam real AWAKE_TICK = 9.0e3;

    // Gate delays of the cell models are 1 ns each, so 100 ns covers any path
    localparam real SETTLE = 100.0;

    logic clk = 1'b0;
    logic rst_n;
    logic latched = 1'b0;
    logic en, trg, fast;

    bit counting;
    int samples = 0;
    int unknowns = 0;
    int edges = 0;
    int refreshes = 0;

    refresh_seq dut (.clk(clk), .rst_n(rst_n), .latched(latched), .en(en), .trg(trg), .fast(fast));

    // Run the oscillator on awake ticks unless fast is low
    always begin
        #(fast === 1'b0 ? SLEEP_TICK / 2 : AWAKE_TICK / 2);
        clk = 1'b1;
        edges++;
        #(fast === 1'b0 ? SLEEP_TICK / 2 : AWAKE_TICK / 2);
        clk = 1'b0;
    end

    task automatic sample(input string when);
        if (!counting) return;
        samples++;
        count_unknown("en", en, when);
        count_unknown("trg", trg, when);
        count_unknown("fast", fast, when);
    endtask

    task automatic count_unknown(input string name, input logic value, input string when);
        if (value === 1'b0 || value === 1'b1) return;
        unknowns++;
        $display("unknown %0d at %0.3f us (%s): %s = %b", unknowns, $realtime / 1000.0, when, name, value);
    endtask

    // Sample just after every clock edge and every output change
    always @(clk) begin
        #(SETTLE);
        sample(clk ? "rising clk" : "falling clk");
    end

    always @(en, trg, fast) sample("output change");

    always @(negedge en) if (counting && rst_n) refreshes++;

    // Assert reset at power-up, release it, and assert it again in mid-refresh and in sleep
    initial begin
        #1 rst_n = 1'b0;
        $display("reset asserted at power-up");
        #(SETTLE);
        counting = 1'b1;
        sample("reset asserted");
        repeat (4) @(posedge clk);

        release_reset();
        wait (refreshes == 2);

        @(posedge en);
        repeat (6) @(posedge clk);
        reset_pulse("in mid-refresh");
        wait (refreshes == 4);

        repeat (4) @(posedge clk);
        reset_pulse("in sleep");
        wait (refreshes == 6);

        #(SETTLE);
        $display("finished at %0.3f us after %0d edges and %0d refreshes", $realtime / 1000.0, edges,
                 refreshes);
        report();
    end

    task automatic report();
        $display("samples taken: %0d", samples);
        $display("unknown outputs: %0d", unknowns);
        $finish;
    endtask

    task automatic release_reset();
        #(AWAKE_TICK / 4);
        rst_n = 1'b1;
        $display("reset released at %0.3f us", $realtime / 1000.0);
    endtask

    // Assert reset between edges, as the por does, and release it a few ticks later
    task automatic reset_pulse(input string where);
        #(AWAKE_TICK / 4);
        rst_n = 1'b0;
        $display("reset asserted %s at %0.3f us", where, $realtime / 1000.0);
        #(SETTLE);
        sample("reset asserted");
        repeat (3) @(posedge clk);
        release_reset();
    endtask

    // Stop a run that stalls
    initial begin
        #(100.0e6);
        $display("stopped at the time limit after %0d refreshes", refreshes);
        report();
    end

endmodule
