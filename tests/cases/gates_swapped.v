// Small gate netlist, pins in another order

module pulse_gate(clk, rst_n, a, y, q);
  input clk;
  input rst_n;
  input a;
  output y;
  output q;
  wire [1:0] stage;
  wire high;
  wire y_alias;
  sky130_fd_sc_hd__inv_1 inv0 (.Y(stage[0]), .A(a));
  sky130_fd_sc_hd__nand2_1 nand0 (.Y(stage[1]), .B(q), .A(stage[0]));
  sky130_fd_sc_hd__dfrtp_1 flop0 (.RESET_B(rst_n), .Q(q), .D(stage[1]), .CLK(clk));
  sky130_fd_sc_hd__conb_1 tie0 (.HI(high));
  sky130_fd_sc_hd__a21oi_1 \gate.out  (.Y(y_alias), .B1(a), .A2(stage[1]), .A1(high));
  assign y = y_alias;
endmodule
