// A cell that the kit does not have
module pair (y, a, b);
  output y;
  input a;
  input b;
  sg13g2_nand9_1 first (.Y(y), .A(a), .B(b));
endmodule
