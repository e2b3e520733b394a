// Small gate netlist

module pulse_gate(clk, rst_n, a, y, q);
  input clk;
  wire clk;
  input rst_n;
  input a;
  output y;
  output q;
  wire [1:0] stage;
  wire high;
  wire y_alias;
  sky130_fd_sc_hd__inv_1 inv0 (
    .A(a),
    .Y(stage[0])
  );
  sky130_fd_sc_hd__nand2_1 nand0 (
    .A(stage[0]),
    .B(q),
    .Y(stage[1])
  );
  sky130_fd_sc_hd__dfrtp_1 flop0 (
    .CLK(clk),
    .D(stage[1]),
    .Q(q),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__conb_1 tie0 (
    .HI(high)
  );
  /* escaped instance name */
  sky130_fd_sc_hd__a21oi_1 \gate.out  (
    .A1(high),
    .A2(stage[1]),
    .B1(a),
    .Y(y_alias)
  );
  assign y = y_alias;
endmodule
