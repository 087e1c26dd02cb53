/* swapped_pins.v   pins listed out of the library order */

module swapped_pins(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  sky130_fd_sc_hd__a21oi_1 _0_ (
    .Y(y),
    .B1(c),
    .A2(b),
    .A1(a)
  );
endmodule
