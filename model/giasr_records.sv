// Giasr long records on the model

`timescale 1ns / 1ps

module giasr_records;

    real vdd = 0.0;
    real temp;
    real vref, idd;
    logic clk, rst_n, en, trg, fast, latched;
    logic [5:0] trim = 6'd0;

    giasr_model dut (.*);

    // Run settings from the model bench
    real corner_vdd, corner_temp, agree_delay_s;
    int periods, trim_code;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    // Integrate the supply current at each of its changes
    real charge = 0.0, idd_before = 0.0, changed_s = 0.0;

    always @(idd) begin
        charge += idd_before * (now_s() - changed_s);
        changed_s = now_s();
        idd_before = idd;
    end

    // Track the hold error from each trg fall to the next trg rise, against
    // the core output that was sampled
    real target, interval_error = 0.0;
    bit holding = 0;

    always @(negedge trg)
        if ($time > 0) begin
            #1;
            target = dut.vbg;
            interval_error = vref - target;
            holding = 1;
        end

    function automatic real magnitude(input real value);
        return value < 0 ? -value : value;
    endfunction

    always @(vref)
        if (holding && magnitude(vref - target) > magnitude(interval_error))
            interval_error = vref - target;

    always @(posedge trg)
        holding = 0;

    real start_s, start_charge, worst_mv, error_mv, held_v;
    int worst_temp;

    initial begin
        if (!$value$plusargs("corner_vdd=%f", corner_vdd) || !$value$plusargs("corner_temp=%f", corner_temp)
            || !$value$plusargs("agree_delay_s=%f", agree_delay_s) || !$value$plusargs("periods=%d", periods)) begin
            $display("giasr_records: +corner_vdd, +corner_temp, +agree_delay_s and +periods are needed");
            $fatal(1);
        end
        if (dut.missing > 0) $fatal(1);

        // Set the trim pins, all low unless a code is given
        if ($value$plusargs("trim_code=%d", trim_code)) begin
            if (trim_code < -32 || trim_code > 31) begin
                $display("giasr_records: trim code %0d lies outside -32 to 31", trim_code);
                $fatal(1);
            end
            trim = trim_code[5:0];
        end

        // Power up at the corner
        temp = corner_temp;
        #1000 vdd = corner_vdd;

        // Held VREF at the instant of the transistor run, in the second ordinary refresh
        repeat (3) @(posedge en);
        @(negedge trg);
        #(agree_delay_s * 1e9);
        held_v = vref;
        $display("vref_held_v = %.7f", held_v);
        if ($test$plusargs("held_only")) $finish;

        // Average supply current over whole refresh periods
        @(posedge en);
        start_s = now_s();
        start_charge = charge + idd_before * (now_s() - changed_s);
        repeat (periods) @(posedge en);
        $display("iavg_na = %.4f", (charge + idd_before * (now_s() - changed_s) - start_charge)
                                   / (now_s() - start_s) * 1e9);
        $display("period_ms = %.4f", (now_s() - start_s) / periods * 1e3);

        // Worst hold error over temperature, from the two hold intervals that
        // follow the first refresh at each temperature
        worst_mv = -1.0;
        for (int step = 0; step <= 7; step++) begin
            temp = 10.0 * step;
            @(posedge en);
            error_mv = 0.0;
            repeat (2) begin
                @(negedge trg);
                @(posedge trg);
                if (magnitude(interval_error) * 1e3 > error_mv)
                    error_mv = magnitude(interval_error) * 1e3;
            end
            $display("hold error at %0d C: %.5f mV", 10 * step, error_mv);
            if (error_mv > worst_mv) begin
                worst_mv = error_mv;
                worst_temp = 10 * step;
            end
        end
        $display("hold_error_mv = %.5f", worst_mv);
        $display("hold_error_temp_c = %0d", worst_temp);
        $finish;
    end

endmodule
