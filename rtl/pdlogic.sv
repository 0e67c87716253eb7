// Power-down logic, as levels
`timescale 1ns / 1ps

// The logic-level twin of circuits/pdlogic.spice for the long transients, where the block
// only passes levels. Its rail comes up at once when PD falls, so the reset hold is the PD gate
// alone; the powerdown and pd_release benches simulate the transistors.
module pdlogic (
    input  logic        pd,
    input  logic        rst_n,
    input  logic        rstf,
    input  logic        integ,
    input  logic        swap,
    input  logic        xcf,
    input  logic        dbl,
    input  logic        ref_en,
    input  logic        tern,
    input  logic        ff,
    input  logic        rf,
    input  logic        tie,
    input  logic        awake,
    input  logic        cdrdy,
    input  logic [11:0] cdout,
    output logic        rstc,
    output logic        rstfc,
    output logic        intc,
    output logic        swapc,
    output logic        xcfc,
    output logic        dblc,
    output logic        refc,
    output logic        ternc,
    output logic        ffc,
    output logic        rfc,
    output logic        tiec,
    output logic        drdy,
    output logic [11:0] dout
);

  logic run;

  // Reset hold and clamp release
  assign rstc = rst_n & ~pd;
  assign run  = awake & ~pd;

  // Clamps at the idle levels
  assign intc  = integ & run;
  assign swapc = swap & run;
  assign xcfc  = xcf & run;
  assign dblc  = dbl & run;
  assign refc  = ref_en & run;
  assign ternc = tern & run;
  assign ffc   = ff & run;
  assign rstfc = rstf | ~run;
  assign rfc   = rf | ~run;
  assign tiec  = tie | ~run;

  // Output isolation
  assign drdy = cdrdy & run;
  assign dout = cdout & {12{run}};

endmodule
