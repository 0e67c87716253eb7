// Controller outputs after reset and in power-down
`timescale 1ns / 1ps

module tb_reset;
  localparam time INPUT_DELAY = 30;
  localparam time DECISION_DELAY = 15;
  localparam time STOP_DELAY = 50;
  localparam time RELEASE_DELAY = 70;
  localparam int TIE_CLOCKS = 5;
  localparam int CONVERTING_CLOCKS = 30;

  logic clk, rst_n, pd, start, cmph, cmpl;
  logic [0:22] pins;
  logic running = 1'b0;
  int checks = 0;
  int unknowns = 0;

  adc_ctrl_cosim dut (
      .in ({clk, rst_n, pd, start, cmph, cmpl}),
      .out(pins)
  );

  always #100 if (running) clk = ~clk;

  task automatic unknown(input string label, input string name);
    unknowns++;
    $display("unknown %s %s", label, name);
  endtask

  // check_outputs(label), one test a bit of every output port
  `include "outputs.svh"

  task automatic stop_clock;
    @(negedge clk);
    running = 1'b0;
  endtask

  task automatic start_clock;
    running = 1'b1;
  endtask

  task automatic check_clocks(input string label, input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      check_outputs(label);
    end
  endtask

  // Start a conversion with known decisions and stop it with PD or RST_N
  task automatic convert_and_stop(input string pin);
    int clock;
    @(posedge clk);
    #INPUT_DELAY start = 1'b1;
    cmph = 1'b0;
    cmpl = 1'b1;
    @(posedge clk);
    #INPUT_DELAY start = 1'b0;
    for (clock = 0; clock < CONVERTING_CLOCKS; clock++) begin
      @(posedge clk);
      #DECISION_DELAY cmph = clock % 3 == 0;
      cmpl = clock % 5 != 0;
    end
    #(STOP_DELAY - DECISION_DELAY);
    if (pin == "pd") pd = 1'b1;
    else rst_n = 1'b0;

    // The comparators and START are unknown while the macro is off
    start = 1'bx;
    cmph = 1'bx;
    cmpl = 1'bx;
    #1 check_outputs({pin, "_at_once"});
    check_clocks({pin, "_clock_running"}, 4);
    stop_clock();
    #1000 check_outputs({pin, "_clock_stopped"});
  endtask

  task automatic wake;
    start_clock();
    @(posedge clk);
    #RELEASE_DELAY;
    start = 1'b0;
    rst_n = 1'b1;
    pd = 1'b0;
    check_clocks("after_release", TIE_CLOCKS + 3);
  endtask

  initial begin
    string power_up;
    if (!$value$plusargs("power_up=%s", power_up)) $fatal(1, "no +power_up=reset or +power_up=pd");

    // Drive the pins at 1 ns, when the flops already wait for the reset's edge
    #1;
    clk = 1'b0;
    start = 1'b0;
    cmph = 1'bx;
    cmpl = 1'bx;
    if (power_up == "reset") begin
      rst_n = 1'b0;
      pd = 1'b0;
    end else if (power_up == "pd") begin
      rst_n = 1'b1;
      pd = 1'b1;
    end else $fatal(1, "unknown power-up '%s'", power_up);

    // Power up with the clock stopped, then running
    #50 check_outputs("power_up_clock_stopped");
    start_clock();
    check_clocks("power_up_clock_running", 3);

    // Release with the comparators still unknown
    wake();

    convert_and_stop("pd");
    wake();
    convert_and_stop("reset");
    wake();

    $display("summary checks %0d unknown %0d", checks, unknowns);
    $finish(0);
  end
endmodule
