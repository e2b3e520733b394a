// Giasr model power-up test

`timescale 1ns / 1ps

module giasr_model_tb;

    real vdd = 0.0;
    real temp = 27.0;
    real vref, idd;
    logic clk, rst_n, en, trg, fast, latched;
    logic [5:0] trim = 6'd0;

    giasr_model dut (.*);

    // Ramp the supply, then run three refreshes
    initial begin
        #1000 vdd = 1.8;
        #30_000_000;
        $display("vref = %.6f", vref);
        $display("idd = %.6g", idd);
        $finish;
    end

    always @(posedge en)
        $display("en rise at %.1f us, vref = %.6f", $realtime / 1e3, vref);

    always @(negedge trg)
        if ($time > 0) #1 $display("trg fall at %.1f us, vref = %.6f", $realtime / 1e3, vref);

endmodule
