// Conversion controller
`timescale 1ns / 1ps

module adc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic        cmph,
    input  logic        cmpl,
    output logic        rstf,
    output logic        integ,
    output logic        swap,
    output logic        xcf,
    output logic        dbl,
    output logic        ref_en,
    output logic        tern,
    output logic        ff,
    output logic        rf,
    output logic        tie,
    output logic        awake,
    output logic [11:0] dout,
    output logic        drdy
);

  localparam int LAST = 79;

  // Clocks of TIE after reset. In the startup bench the output common mode settled 0.15 us
  // after TIE fell, and a longer tie only delayed it (1.14 us after release with 5 clocks,
  // 1.60 us with 7 and 2.20 us with 10, at tt).
  localparam int TIE_CLOCKS = 5;

  typedef struct packed {
    logic rstf;
    logic integ;
    logic swap;
    logic xcf;
    logic dbl;
    logic ref_en;
    logic tern;
    logic ff;
    logic rf;
  } enables_t;

  // Cf held in reset, everything else off but the RSD reference injection: the comparators
  // then decide on -Vrc/4 and +Vrc/4 instead of an exactly balanced input. The decisions
  // are not used.
  localparam enables_t IDLE = 9'b1_0000_0001;

  // Clock schedule of one conversion
  function automatic enables_t schedule(input logic [6:0] step);
    enables_t e;
    e = '0;
    if (step == 7'd0) begin
      // Its decision is not used and its comparators see the idle state
      e.rf = 1'b1;
    end else if (step <= 7'd32) begin
      e.integ = 1'b1; e.ref_en = 1'b1; e.ff = 1'b1;
    end else if (step == 7'd33) begin
      e.xcf = 1'b1;
    end else if (step <= 7'd65) begin
      e.integ = 1'b1; e.swap = 1'b1; e.xcf = 1'b1; e.ref_en = 1'b1; e.ff = 1'b1;
    end else if (step == 7'd66) begin
      e.xcf = 1'b1; e.ref_en = 1'b1; e.tern = 1'b1; e.rf = 1'b1;
    end else if (step <= 7'd71) begin
      e.xcf = 1'b1; e.dbl = 1'b1; e.ref_en = 1'b1; e.tern = 1'b1; e.rf = 1'b1;
    end else if (step == 7'd72) begin
      e.xcf = 1'b1;
    end else begin
      e = IDLE;
    end
    return e;
  endfunction

  // Reset: asserted at once, released on a clock edge
  logic arst_n;
  logic [1:0] rst_sync;

  assign arst_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end

  // CMFB tie after reset
  logic [3:0] tie_count;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) tie_count <= '0;
    else if (tie_count != 4'(TIE_CLOCKS)) tie_count <= tie_count + 4'd1;
  end

  assign tie = tie_count != 4'(TIE_CLOCKS);

  // Out of reset, which releases the clamps on swdrv's side. It rises two edges after the
  // reset hold, when the switched rail is up at every corner.
  assign awake = rst_sync[1];

  // No conversion while TIE holds the OTA's outputs on VCM
  logic ready;
  assign ready = rst_sync[1] && !tie;

  // Sequencer
  logic       busy;
  logic [6:0] step;
  logic       begin_conv;
  logic       end_conv;

  assign end_conv = busy && step == 7'(LAST);
  assign begin_conv = ready && start && (!busy || end_conv);

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      busy <= 1'b0;
      step <= '0;
    end else if (begin_conv) begin
      busy <= 1'b1;
      step <= '0;
    end else if (end_conv) begin
      busy <= 1'b0;
      step <= '0;
    end else if (busy) begin
      step <= step + 7'd1;
    end
  end

  // Enables for the clock that begins at this edge
  enables_t next_enables, enables;

  always_comb begin
    if (begin_conv) next_enables = schedule(7'd0);
    else if (busy && !end_conv) next_enables = schedule(step + 7'd1);
    else next_enables = IDLE;
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) enables <= IDLE;
    else enables <= next_enables;
  end

  assign {rstf, integ, swap, xcf, dbl, ref_en, tern, ff, rf} = enables;

  // Decisions of the clock that ends at this edge
  logic signed [1:0] digit;
  logic signed [7:0] count;
  logic signed [7:0] cyclic;

  always_comb begin
    if (cmph) digit = 2'sd1;
    else if (!cmpl) digit = -2'sd1;
    else digit = 2'sd0;
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      count  <= '0;
      cyclic <= '0;
    end else if (begin_conv) begin
      count  <= '0;
      cyclic <= '0;
    end else if (busy) begin
      if (step >= 7'd1 && step <= 7'd32) count <= cmph ? count + 8'sd1 : count - 8'sd1;
      else if (step >= 7'd34 && step <= 7'd65) count <= cmph ? count - 8'sd1 : count + 8'sd1;
      else if (step >= 7'd66 && step <= 7'd71) cyclic <= (cyclic <<< 1) + 8'(digit);
    end
  end

  // Output code: 2048 + 32 N - (32 d0 + 16 d1 + ... + d5) - [r6 > 0]
  logic signed [13:0] code;
  logic [11:0] clamped;

  assign code = 14'sd2048 + (14'(count) <<< 5) - 14'(cyclic) - 14'(cmph);

  assign clamped = code < 0 ? 12'd0 : code > 14'sd4095 ? 12'd4095 : code[11:0];

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      dout <= '0;
      drdy <= 1'b0;
    end else begin
      drdy <= busy && step == 7'd72;
      if (busy && step == 7'd72) dout <= clamped;
    end
  end

endmodule
