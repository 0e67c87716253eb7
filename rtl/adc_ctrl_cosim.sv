// Controller seen by d_cosim
`timescale 1ns / 1ps

module adc_ctrl_cosim (
    input  logic [0:5]  in,
    output logic [0:23] out
);

  // Icarus under d_cosim drops edges on bit-selects of the input port itself,
  // so the bits reach the controller through a net of their own
  wire [0:5] pins = in;

  // Index 0 is the first node of each vector in the deck, so DOUT runs MSB first
  adc_ctrl ctrl (
      .clk   (pins[0]),
      .rst_n (pins[1]),
      .pd    (pins[2]),
      .start (pins[3]),
      .cmph  (pins[4]),
      .cmpl  (pins[5]),
      .rstf  (out[0]),
      .integ (out[1]),
      .swap  (out[2]),
      .xcf   (out[3]),
      .dbl   (out[4]),
      .ref_en(out[5]),
      .tern  (out[6]),
      .ff    (out[7]),
      .rf    (out[8]),
      .tie   (out[9]),
      .awake (out[10]),
      .drdy  (out[11]),
      .dout  (out[12:23])
  );

endmodule
