/* port_alias.v   two ports joined by an assign */

module port_alias(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = a;
endmodule
