// Refresh sequence checker

`timescale 1ns / 1ps

module refresh_check #(
    parameter real SETTLE = 1.0
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic trg,
    input logic fast,
    input logic latched
);

    // Clock edges of the sequence. rst_n passes two synchroniser stages before
    // the sequence starts, so en rises on the third edge after rst_n does.
    localparam int RELEASE_TO_EN = 3;
    localparam int WAKE = 5;
    localparam int TRG_BOOT = 8;
    localparam int TRG = 1;
    localparam int TRG_TO_EN_FALL = 1;
    localparam int SLEEP_BOOT = 1;
    localparam int SLEEP = 10;
    localparam int SLEEP_REPEAT = 1;

    // Tick lengths of the oscillator, set by the bench
    real sleep_tick = 0.0;
    real awake_tick = 0.0;
    real tick_tolerance = 0.01;

    // Refresh whose count the bench skips, counted from the last release
    int skipped_refresh = -1;

    int checks = 0;
    int misses = 0;

    int edges = 0;
    int release_edge, en_rise_edge, trg_rise_edge, trg_fall_edge, en_fall_edge;
    int refreshes = 0;
    int releases = 0;
    int resets = 0;
    int trg_pulses;
    int latches = 0;
    int repeats = 0;
    bit in_reset = 1'b1;
    bit started;
    bit boot;
    bit in_refresh;
    bit reset_in_refresh;
    bit overdue_reported;
    bit blocked;
    bit repeat_due;
    logic en_was = 1'b0, trg_was = 1'b0, rst_n_was = 1'b0, latched_was = 1'b0;
    realtime edge_time = -1.0;
    bit fast_after_edge;
    bit reset_since_edge;

    task automatic miss(input string what);
        misses++;
        $display("miss %0d at %0.3f us, edge %0d: %s", misses, $realtime / 1000.0, edges, what);
    endtask

    task automatic check(input bit held, input string what);
        checks++;
        if (!held) miss(what);
    endtask

    function automatic bit known();
        return (^{en, trg, fast}) !== 1'bx;
    endfunction

    // Count edges, and check each tick against fast at its start
    always @(posedge clk) begin
        if (edge_time >= 0.0 && !in_reset && !reset_since_edge && sleep_tick > 0.0)
            tick_matches(fast_after_edge ? awake_tick : sleep_tick, fast_after_edge);
        edges++;
        edge_time = $realtime;
        reset_since_edge = 1'b0;

        // Wait for the events of this edge to be taken first
        #(2 * SETTLE);
        fast_after_edge = (fast === 1'b1);
        check_edge();
    end

    task automatic tick_matches(input real expected, input bit awake);
        real length;
        length = $realtime - edge_time;
        check(length > expected * (1.0 - tick_tolerance) && length < expected * (1.0 + tick_tolerance),
              $sformatf("%s tick lasted %0.3f us, expected %0.3f us", awake ? "awake" : "sleep",
                        length / 1000.0, expected / 1000.0));
    endtask

    // Check the outputs just after every edge
    task automatic check_edge();
        if (in_reset) begin
            check(en === 1'b0 && trg === 1'b0 && fast === 1'b1,
                  $sformatf("in reset en=%b trg=%b fast=%b, expected 0 0 1", en, trg, fast));
            return;
        end

        check(known(), $sformatf("unknown output en=%b trg=%b fast=%b", en, trg, fast));
        check(trg !== 1'b1 || en === 1'b1, "trg high with en low");
        check(latched !== 1'b1 || en === 1'b1, "latched high with en low");
        check(en !== 1'b1 || fast === 1'b1, "en high with fast low");
        if (started)
            check(en !== 1'b0 || fast === 1'b0, "fast high in sleep");

        // Flag a sequence that stalls, once for each stall
        if (overdue_reported) return;
        if (!started && edges - release_edge > RELEASE_TO_EN) begin
            miss($sformatf("en still low %0d edges after release", edges - release_edge));
            overdue_reported = 1'b1;
        end else if (started && en === 1'b1
                     && edges - en_rise_edge > WAKE + (boot ? TRG_BOOT : TRG) + TRG_TO_EN_FALL) begin
            miss($sformatf("en still high %0d edges after its rise", edges - en_rise_edge));
            overdue_reported = 1'b1;
        end else if (started && en === 1'b0 && edges - en_fall_edge > (repeat_due ? SLEEP_REPEAT : SLEEP)) begin
            miss($sformatf("en still low %0d edges after its fall", edges - en_fall_edge));
            overdue_reported = 1'b1;
        end
    endtask

    // Follow the events of each refresh
    always @(rst_n, en, trg, fast, latched) begin
        #(SETTLE);
        if (rst_n !== rst_n_was) reset_changed();
        if (!in_reset) begin
            if (latched === 1'b1 && latched_was !== 1'b1) latched_rose();
            if (en === 1'b1 && en_was !== 1'b1) en_rose();
            if (trg === 1'b1 && trg_was !== 1'b1) trg_rose();
            if (trg !== 1'b1 && trg_was === 1'b1) trg_fell();
            if (en !== 1'b1 && en_was === 1'b1) en_fell();
            check(trg !== 1'b1 || en === 1'b1, "trg high with en low");
        end
        en_was = en;
        trg_was = trg;
        rst_n_was = rst_n;
        latched_was = latched;
    end

    task automatic reset_changed();
        reset_since_edge = 1'b1;
        if (rst_n === 1'b0) begin
            resets++;
            reset_in_refresh = in_refresh;
            in_reset = 1'b1;
            in_refresh = 1'b0;
            if (reset_in_refresh)
                $display("reset %0d asserted at %0.3f us in mid-refresh", resets, $realtime / 1000.0);
            else
                $display("reset %0d asserted at %0.3f us", resets, $realtime / 1000.0);
            check(en === 1'b0 && trg === 1'b0 && fast === 1'b1,
                  $sformatf("en=%b trg=%b fast=%b as reset is asserted, expected 0 0 1", en, trg, fast));
        end else if (rst_n === 1'b1) begin
            releases++;
            in_reset = 1'b0;
            started = 1'b0;
            boot = 1'b1;
            repeat_due = 1'b0;
            overdue_reported = 1'b0;
            release_edge = edges;
            refreshes = 0;
            $display("reset released at %0.3f us, edge %0d", $realtime / 1000.0, edges);
        end else begin
            miss($sformatf("rst_n is %b", rst_n));
        end
    endtask

    task automatic en_rose();
        if (!started) begin
            check(edges - release_edge == RELEASE_TO_EN,
                  $sformatf("en rose %0d edges after release, expected %0d",
                            edges - release_edge, RELEASE_TO_EN));
            started = 1'b1;
        end else begin
            check(edges - en_fall_edge == expected_sleep(),
                  $sformatf("refresh %0d slept %0d ticks, expected %0d", refreshes,
                            edges - en_fall_edge, expected_sleep()));
            if (repeat_due && edges - en_fall_edge == SLEEP_REPEAT) begin
                repeats++;
                $display("refresh %0d repeats a blocked sample", refreshes);
            end
        end
        en_rise_edge = edges;
        trg_pulses = 0;
        blocked = 1'b0;
        repeat_due = 1'b0;
        in_refresh = 1'b1;
        overdue_reported = 1'b0;
    endtask

    // A blocked sample is repeated after one sleep tick, whatever the count
    function automatic int expected_sleep();
        if (repeat_due) return SLEEP_REPEAT;
        return refreshes == 1 ? SLEEP_BOOT : SLEEP;
    endfunction

    // The gate latches only while trg is high
    task automatic latched_rose();
        latches++;
        check(in_refresh && trg === 1'b1, "latched rose with trg low");
        $display("gate latched at %0.3f us in refresh %0d", $realtime / 1000.0, refreshes);
        blocked = 1'b1;
    endtask

    task automatic trg_rose();
        if (!in_refresh) return;
        trg_pulses++;
        trg_rise_edge = edges;
        check(trg_pulses == 1, $sformatf("refresh %0d raised trg %0d times", refreshes, trg_pulses));
        check(edges - en_rise_edge == WAKE,
              $sformatf("refresh %0d raised trg %0d ticks after en, expected %0d", refreshes,
                        edges - en_rise_edge, WAKE));
    endtask

    task automatic trg_fell();
        if (!in_refresh) return;
        trg_fall_edge = edges;
        check(edges - trg_rise_edge == (boot ? TRG_BOOT : TRG),
              $sformatf("refresh %0d held trg %0d ticks, expected %0d", refreshes,
                        edges - trg_rise_edge, boot ? TRG_BOOT : TRG));
    endtask

    // A skipped count drops trg and en on one edge
    task automatic en_fell();
        int release_ticks;
        release_ticks = refreshes == skipped_refresh ? 0 : TRG_TO_EN_FALL;
        check(trg_pulses > 0, $sformatf("refresh %0d ended with no trg", refreshes));
        if (trg_pulses > 0)
            check(edges - trg_fall_edge == release_ticks,
                  $sformatf("refresh %0d dropped en %0d ticks after trg, expected %0d", refreshes,
                            edges - trg_fall_edge, release_ticks));
        $display("refresh %0d: wake %0d trg %0d release %0d", refreshes,
                 trg_rise_edge - en_rise_edge, trg_fall_edge - trg_rise_edge, edges - trg_fall_edge);
        en_fall_edge = edges;
        refreshes++;
        repeat_due = blocked;
        boot = 1'b0;
        in_refresh = 1'b0;
        overdue_reported = 1'b0;
    endtask

    // Print the outcome
    task automatic report();
        $display("checks run: %0d", checks);
        $display("checks missed: %0d", misses);
    endtask

endmodule
