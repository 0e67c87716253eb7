// A netlist cut off in the middle of an instance
module pair (y, a, b);
  output y;
  input a;
  sg13g2_nand2_1 first (.Y(y), .A(a
