// Two kit cells and an open inverter: y = a and b
module pair (y, b, a);
  output y;
  input b;
  input a;
  wire mid;
  sg13g2_nand2_1 first (.Y(mid), .A(a), .B(b));
  sg13g2_inv_1 second (.A(mid), .Y(y));
  sg13g2_inv_1 load (.A(mid));
endmodule
