// Giasr behavioural model

`timescale 1ns / 1ps

module giasr_model (
    input  real  vdd,
    input  real  temp,
    input  logic [5:0] trim,
    output real  vref,
    output real  idd,
    output logic clk,
    output logic rst_n,
    output logic en,
    output logic trg,
    output logic fast,
    output logic latched
);

    // Reference point of the fitted polynomials
    localparam real T0 = 27.0;
    localparam real V0 = 1.8;

    // Time resolution of the hold node, in seconds
    localparam real STEP = 0.5e-6;

    // Fitted values. Each is read at time 0 from a plusarg of its own name
    // (+ch_f=1.2e-11) and has no default, because every figure of the model
    // depends on them. A value that is missing stays NaN and is reported, so
    // the outputs that use it read NaN too. A bench can also set one later by
    // hierarchical assignment.

    // core output, quadratic in temperature and linear in supply
    real vbg_v0, vbg_v1, vbg_v2;
    real vbg_s0, vbg_s1, vbg_s2;

    // trim, cubic in the code, as a share of the output at code 0
    real trim_1, trim_2, trim_3;

    // hold node
    real ch_f;
    real sample_tau_s;
    real step_0, step_1, step_2;
    real hold_scale_a, hold_l0, hold_l1, hold_l2;

    // refresh timer currents and tick charges
    real osc_l0, osc_l1, osc_l2;
    real fast_l0, fast_l1, fast_l2;
    real leak_l0, leak_l1, leak_l2;
    real qsleep_0, qsleep_1, qsleep_2;
    real qawake_0, qawake_1, qawake_2;
    real clk_high_sleep_s, clk_high_awake_s;

    // power-on reset
    real por_trip_v, por_release_v, por_delay_s;

    // supply gate
    real gate_trip_v;

    // supply current
    real isleep_0, isleep_1, isleep_2;
    real ifast_0, ifast_1, ifast_2;
    real icore_0, icore_1, icore_2;
    real clk_charge_0, clk_charge_1, clk_charge_2;
    real sleep_tail_0, sleep_tail_1, sleep_tail_2;

    // Tick lengths that a bench gives directly, in place of the fitted timer
    real tick_sleep_fixed_s, tick_awake_fixed_s;

    // Report missing values
    int missing = 0;

    function automatic real nan();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    task automatic load(input string name, output real value, input bit required = 1);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            value = nan();
            if (required) begin
                $display("giasr_model: missing +%s", name);
                missing++;
            end
        end
    endtask

    initial begin
        load("vbg_v0", vbg_v0);  load("vbg_v1", vbg_v1);  load("vbg_v2", vbg_v2);
        load("vbg_s0", vbg_s0);  load("vbg_s1", vbg_s1);  load("vbg_s2", vbg_s2);
        load("trim_1", trim_1);  load("trim_2", trim_2);  load("trim_3", trim_3);
        load("ch_f", ch_f);
        load("sample_tau_s", sample_tau_s);
        load("step_0", step_0);  load("step_1", step_1);  load("step_2", step_2);
        load("hold_scale_a", hold_scale_a);
        load("hold_l0", hold_l0);  load("hold_l1", hold_l1);  load("hold_l2", hold_l2);
        load("clk_high_sleep_s", clk_high_sleep_s);
        load("clk_high_awake_s", clk_high_awake_s);
        load("por_trip_v", por_trip_v);  load("por_release_v", por_release_v);
        load("por_delay_s", por_delay_s);
        load("gate_trip_v", gate_trip_v);
        load("isleep_0", isleep_0);  load("isleep_1", isleep_1);  load("isleep_2", isleep_2);
        load("ifast_0", ifast_0);  load("ifast_1", ifast_1);  load("ifast_2", ifast_2);
        load("icore_0", icore_0);  load("icore_1", icore_1);  load("icore_2", icore_2);
        load("clk_charge_0", clk_charge_0);  load("clk_charge_1", clk_charge_1);
        load("clk_charge_2", clk_charge_2);
        load("sleep_tail_0", sleep_tail_0);  load("sleep_tail_1", sleep_tail_1);
        load("sleep_tail_2", sleep_tail_2);

        // the timer's own values are needed only where no tick is given
        load("tick_sleep_s", tick_sleep_fixed_s, 0);
        load("tick_awake_s", tick_awake_fixed_s, 0);
        load("osc_l0", osc_l0, is_nan(tick_sleep_fixed_s));
        load("osc_l1", osc_l1, is_nan(tick_sleep_fixed_s));
        load("osc_l2", osc_l2, is_nan(tick_sleep_fixed_s));
        load("leak_l0", leak_l0, is_nan(tick_sleep_fixed_s));
        load("leak_l1", leak_l1, is_nan(tick_sleep_fixed_s));
        load("leak_l2", leak_l2, is_nan(tick_sleep_fixed_s));
        load("qsleep_0", qsleep_0, is_nan(tick_sleep_fixed_s));
        load("qsleep_1", qsleep_1, is_nan(tick_sleep_fixed_s));
        load("qsleep_2", qsleep_2, is_nan(tick_sleep_fixed_s));
        load("fast_l0", fast_l0, is_nan(tick_awake_fixed_s));
        load("fast_l1", fast_l1, is_nan(tick_awake_fixed_s));
        load("fast_l2", fast_l2, is_nan(tick_awake_fixed_s));
        load("qawake_0", qawake_0, is_nan(tick_awake_fixed_s));
        load("qawake_1", qawake_1, is_nan(tick_awake_fixed_s));
        load("qawake_2", qawake_2, is_nan(tick_awake_fixed_s));
        if (missing > 0)
            $display("giasr_model: %0d fitted values missing", missing);
    end

    // Equations of the blocks

    function automatic real quadratic(input real c0, c1, c2, input real x);
        return c0 + c1 * x + c2 * x * x;
    endfunction

    // core output at the supply and temperature
    function automatic real vbg_at(input real t, input real v);
        return quadratic(vbg_v0, vbg_v1, vbg_v2, t - T0)
             + quadratic(vbg_s0, vbg_s1, vbg_s2, t - T0) * (v - V0);
    endfunction

    // Scale of the core output at the trim code, two's complement with trim5
    // the sign. A pin left unknown gives NaN, as a missing value does.
    function automatic real trim_factor(input logic [5:0] pins);
        real code;
        if (^pins === 1'bx)
            return nan();
        code = $signed(pins);
        return 1.0 + code * (trim_1 + code * (trim_2 + code * trim_3));
    endfunction

    // charge injection and feedthrough when trg falls, and en after it
    function automatic real step_at(input real t);
        return quadratic(step_0, step_1, step_2, t - T0);
    endfunction

    // net leakage into the hold node, fitted through asinh because it can
    // change sign with temperature
    function automatic real ihold_at(input real t);
        real x;
        x = quadratic(hold_l0, hold_l1, hold_l2, t - T0);
        return hold_scale_a * ($exp(x) - $exp(-x)) / 2.0;
    endfunction

    // ib_osc + ileak charges the timing capacitor in sleep, ib_fast when awake
    function automatic real tick_sleep_at(input real t);
        if (!is_nan(tick_sleep_fixed_s))
            return tick_sleep_fixed_s;
        return quadratic(qsleep_0, qsleep_1, qsleep_2, t - T0)
             / ($exp(quadratic(osc_l0, osc_l1, osc_l2, t - T0))
                + $exp(quadratic(leak_l0, leak_l1, leak_l2, t - T0)));
    endfunction

    function automatic real tick_awake_at(input real t);
        if (!is_nan(tick_awake_fixed_s))
            return tick_awake_fixed_s;
        return quadratic(qawake_0, qawake_1, qawake_2, t - T0)
             / $exp(quadratic(fast_l0, fast_l1, fast_l2, t - T0));
    endfunction

    // Power-on reset

    real vdd_good_since_s;
    logic vdd_up;

    initial begin
        vdd_up = 0;
        rst_n = 0;
    end

    always @(vdd) begin
        if (vdd < por_trip_v) begin
            vdd_up = 0;
            rst_n = 0;
        end else if (!vdd_up && vdd >= por_release_v) begin
            vdd_up = 1;
        end
    end

    always @(posedge vdd_up) begin
        #(por_delay_s * 1e9);
        if (vdd_up) rst_n = 1;
    end

    // Relaxation oscillator. fast changes just after the clk edge, while the
    // timing capacitor is being emptied, so each tick, clk pulse included,
    // takes the charge current chosen by its own edge.

    real tick_s, high_s;

    task automatic choose_tick();
        tick_s = fast ? tick_awake_at(temp) : tick_sleep_at(temp);
        high_s = fast ? clk_high_awake_s : clk_high_sleep_s;
        if (is_nan(tick_s) || is_nan(high_s) || tick_s <= high_s) begin
            $display("giasr_model: no tick at %.1f C (tick %g s, clk high %g s), the timer stops",
                     temp, tick_s, high_s);
            $fatal(1);
        end
    endtask

    initial clk = 0;

    always begin
        wait (vdd_up);
        choose_tick();
        #((tick_s - high_s) * 1e9);
        if (vdd_up) begin
            clk = 1;
            #0.001;
            choose_tick();
            #(high_s * 1e9 - 0.001);
            clk = 0;
        end
    end

    // Refresh sequencer, the real RTL

    refresh_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .latched(latched),
        .en     (en),
        .trg    (trg),
        .fast   (fast)
    );

    // Supply gate. A supply below gate_trip_v while trg is high opens the hold
    // switch and keeps it open until en falls.

    initial latched = 0;

    always @(vdd, trg, en)
        if (en !== 1'b1)
            latched = 0;
        else if (trg === 1'b1 && vdd < gate_trip_v)
            latched = 1;

    // Hold node. While trg is high it settles toward the core's output through
    // the switch, and when trg falls it takes the sample step. Otherwise it
    // droops by the net leakage.

    // core output while en is high
    real vbg;

    initial vref = 0.0;

    always begin
        #(STEP * 1e9);
        vbg = vbg_at(temp, vdd) * trim_factor(trim);
        if (trg && en && !latched)
            vref = vbg + (vref - vbg) * $exp(-STEP / sample_tau_s);
        else
            vref = vref + ihold_at(temp) * STEP / ch_f;
    end

    logic sampling = 0;

    always @(posedge trg)
        sampling = 1;

    // The switch opens when trg falls, or earlier if the gate latches
    always @(negedge trg or posedge latched)
        if (sampling) begin
            vref = vref + step_at(temp);
            sampling = 0;
        end

    // Supply current. The clock's switching charge is drawn at each rise of
    // clk, and the charge of the blocks' decay into sleep at each fall of en,
    // each as a 1 ns pulse of current.

    logic clock_pulse = 0;
    logic sleep_pulse = 0;

    always @(posedge clk) begin
        clock_pulse = 1;
        #1 clock_pulse = 0;
    end

    always @(negedge en)
        if ($time > 0) begin
            sleep_pulse = 1;
            #1 sleep_pulse = 0;
        end

    always @* begin
        idd = quadratic(isleep_0, isleep_1, isleep_2, temp - T0);
        if (fast) idd += quadratic(ifast_0, ifast_1, ifast_2, temp - T0);
        if (en)   idd += quadratic(icore_0, icore_1, icore_2, temp - T0);
        if (clock_pulse) idd += quadratic(clk_charge_0, clk_charge_1, clk_charge_2, temp - T0) / 1e-9;
        if (sleep_pulse) idd += quadratic(sleep_tail_0, sleep_tail_1, sleep_tail_2, temp - T0) / 1e-9;
        if (!vdd_up) idd = 0.0;
    end

endmodule
