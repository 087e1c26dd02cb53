/* toggle.v   known-answer case: flip-flop, alias and constant */

module toggle(clk, en, q, q_bar);
  input clk;
  wire clk;
  input en;
  wire en;
  output q;
  wire q;
  output q_bar;
  wire q_bar;
  wire _0_;
  wire [1:0] state;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(state[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(state[0]),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(state[0]),
    .B(1'h1),
    .Y(q_bar)
  );
  assign q = state[0];
  assign state[1] = 1'h0;
endmodule
