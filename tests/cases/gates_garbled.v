// Small gate netlist, cut short inside an instance

module pulse_gate(clk, rst_n, a, y, q);
  input clk;
  input rst_n;
  input a;
  output y;
  output q;
  wire [1:0] stage;
  sky130_fd_sc_hd__inv_1 inv0 (
    .A(a),
    .Y(stage[0]
  ;
  sky130_fd_sc_hd__nand2_1 nand0 (.A(stage[0]) .B(q), .Y(y));
endmodule
