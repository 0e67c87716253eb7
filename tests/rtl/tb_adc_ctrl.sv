// Controller against an ideal integrator
`timescale 1ns / 1ps

module tb_adc_ctrl;
  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, start = 1'b0;
  logic cmph, cmpl;
  logic rstf, integ, swap, xcf, dbl, ref_en, tern, ff, rf, tie, awake, drdy;
  logic [11:0] dout;

  adc_ctrl dut (.*);

  always #100 clk = ~clk;

  // Ideal stage, in units of Vrc, one update a clock
  real x, state, sampled;
  int  d;
  logic crossed = 1'b0;

  always @(posedge clk) begin
    // Transfer of the clock that just ended
    if (rstf) state = 0.0;
    else begin
      if (xcf && !crossed) state = -state;
      d = 0;
      if (ref_en) d = tern ? (cmph ? 1 : (!cmpl ? -1 : 0)) : (cmph ? 1 : -1);
      state = (dbl ? 2.0 * state : state) + (integ ? (swap ? -x : x) : 0.0) - d;
    end
    crossed = xcf;
  end

  // Decisions made in the sampling half
  always @(negedge clk) begin
    sampled = state + (ff ? (swap ? -x : x) : 0.0);
    cmph = rf ? (sampled > 0.25) : (sampled > 0.0);
    cmpl = rf ? (sampled > -0.25) : (sampled > 0.0);
  end

  // Count the clocks of TIE after each reset release
  int tie_clocks;
  logic counting = 1'b0;

  always @(posedge clk) begin
    if (counting && tie) tie_clocks++;
    if (counting && !tie) begin
      $display("tie %0d", tie_clocks);
      counting = 1'b0;
    end
  end

  always @(posedge tie) if (rst_n && !pd) $display("tie rose outside reset");

  task automatic release_reset;
    tie_clocks = 0;
    @(negedge clk) begin
      rst_n = 1'b1;
      pd = 1'b0;
      counting = 1'b1;
    end
  endtask

  int fd, code, n;
  initial begin
    cmph = 1'b0; cmpl = 1'b0; state = 0.0;
    fd = $fopen("inputs.txt", "r");
    repeat (3) @(posedge clk);
    @(negedge clk) $display("reset tie %b awake %b", tie, awake);
    release_reset();
    @(negedge clk) $display("one edge awake %b", awake);
    @(negedge clk) $display("two edges awake %b", awake);
    @(negedge clk) start = 1'b1;
    @(negedge tie);
    @(negedge clk) $display("start as tie falls rstf %b", rstf);
    @(negedge clk) $display("start after tie rstf %b", rstf);
    start = 1'b0;
    repeat (83) @(posedge clk);
    @(negedge clk) $display("idle rstf %b rf %b", rstf, rf);
    while ($fscanf(fd, "%f\n", x) == 1) begin
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge drdy);
      @(negedge clk) $display("code %0.6f %0d", x, dout);
      repeat (10) @(posedge clk);
    end

    // Power down in mid-conversion and wake up
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk) pd = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) $display("powered down tie %b awake %b drdy %b", tie, awake, drdy);
    release_reset();
    repeat (20) @(posedge clk);
    $finish;
  end
endmodule
