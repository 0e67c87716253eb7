// Port order of the two-cell netlist
module pair (
    input  logic a,
    input  logic b,
    output logic y
);
  assign y = a & b;
endmodule
