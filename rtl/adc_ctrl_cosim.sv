// Controller and power-down logic seen by d_cosim
`timescale 1ns / 1ps

module adc_ctrl_cosim (
    input  logic [0:5]  in,
    output logic [0:22] out
);

  // Icarus under d_cosim drops edges on bit-selects of the input port itself,
  // so the bits reach the controller through a net of their own
  wire [0:5] pins = in;

  logic rstc, rstf, integ, swap, xcf, dbl, ref_en, tern, ff, rf, tie, awake, cdrdy;
  logic [11:0] cdout;

  adc_ctrl ctrl (
      .clk   (pins[0]),
      .rst_n (rstc),
      .pd    (pins[2]),
      .start (pins[3]),
      .cmph  (pins[4]),
      .cmpl  (pins[5]),
      .rstf  (rstf),
      .integ (integ),
      .swap  (swap),
      .xcf   (xcf),
      .dbl   (dbl),
      .ref_en(ref_en),
      .tern  (tern),
      .ff    (ff),
      .rf    (rf),
      .tie   (tie),
      .awake (awake),
      .drdy  (cdrdy),
      .dout  (cdout)
  );

  // Index 0 is the first node of each vector in the deck, so DOUT runs MSB first
  pdlogic clamps (
      .pd    (pins[2]),
      .rst_n (pins[1]),
      .rstf  (rstf),
      .integ (integ),
      .swap  (swap),
      .xcf   (xcf),
      .dbl   (dbl),
      .ref_en(ref_en),
      .tern  (tern),
      .ff    (ff),
      .rf    (rf),
      .tie   (tie),
      .awake (awake),
      .cdrdy (cdrdy),
      .cdout (cdout),
      .rstc  (rstc),
      .rstfc (out[0]),
      .intc  (out[1]),
      .swapc (out[2]),
      .xcfc  (out[3]),
      .dblc  (out[4]),
      .refc  (out[5]),
      .ternc (out[6]),
      .ffc   (out[7]),
      .rfc   (out[8]),
      .tiec  (out[9]),
      .drdy  (out[10]),
      .dout  (out[11:22])
  );

endmodule
