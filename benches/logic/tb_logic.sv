// Controller against the conversion equations
`timescale 1ns / 1ps

module tb_logic;
  localparam int LAST = 79;
  localparam int DRDY_CLOCK = 73;
  localparam int TIE_CLOCKS = 5;
  localparam int MAX_RECORDS = 1024;
  localparam int SHOWN = 30;

  // The comparators fire 10 to 20 ns into a clock and hold their decision until the next
  // one, so each decision changes 15 ns after the edge at which the controller reads it
  localparam time DECISION_DELAY = 15;
  localparam time INPUT_DELAY = 30;
  localparam time STOP_DELAY = 50;
  localparam time RELEASE_DELAY = 70;

  // Clocks of PD or RST_N for a stopped conversion, and the clock of them at which START rises
  // when the next conversion follows the release
  localparam int STOP_CLOCKS = 12;
  localparam int HELD_FROM = 4;

  // Record kinds
  localparam int DONE = 0, PD_STOP = 1, RESET_STOP = 2;

  logic clk = 1'b0;
  logic rst_n, pd, start, cmph, cmpl;
  logic [0:22] pins;

  adc_ctrl_cosim dut (
      .in ({clk, rst_n, pd, start, cmph, cmpl}),
      .out(pins)
  );

  // Macro pins behind the power-down clamps
  wire        cf_reset = pins[0];
  wire [0:6]  switches = pins[1:7];
  wire        rsd_ref = pins[8];
  wire        tie = pins[9];
  wire        drdy = pins[10];
  wire [11:0] dout = pins[11:22];

  always #100 clk = ~clk;

  // Stimulus records
  int         records = 0;
  logic       held[MAX_RECORDS];
  int         gap[MAX_RECORDS];
  int         stop[MAX_RECORDS];
  int         stop_clock[MAX_RECORDS];
  int         code[MAX_RECORDS];
  logic [0:LAST] high[MAX_RECORDS];
  logic [0:LAST] low[MAX_RECORDS];
  real        x[MAX_RECORDS];

  task automatic read_stimulus(input string path);
    int fd, found, clock_read, code_read, gap_read;
    string begin_word, stop_word;
    logic [0:LAST] high_read, low_read;
    real x_read;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s %d %s %d %d %b %b %f\n", begin_word, gap_read, stop_word, clock_read, code_read,
                      high_read, low_read, x_read);
      if (found != 8) $fatal(1, "%s: record %0d has %0d of 8 fields", path, records + 1, found);
      if (records == MAX_RECORDS) $fatal(1, "%s holds more than %0d records", path, MAX_RECORDS);
      if (begin_word == "pulse") held[records] = 1'b0;
      else if (begin_word == "held") held[records] = 1'b1;
      else $fatal(1, "%s: record %0d begins with '%s'", path, records + 1, begin_word);
      if (stop_word == "done") stop[records] = DONE;
      else if (stop_word == "pd") stop[records] = PD_STOP;
      else if (stop_word == "reset") stop[records] = RESET_STOP;
      else $fatal(1, "%s: record %0d stops with '%s'", path, records + 1, stop_word);
      if (stop[records] != DONE && !(clock_read >= 0 && clock_read < DRDY_CLOCK))
        $fatal(1, "%s: record %0d stops in clock %0d, outside the conversion", path, records + 1, clock_read);
      if (^{high_read, low_read} === 1'bx) $fatal(1, "%s: record %0d has decisions that are not bits", path, records + 1);
      gap[records] = gap_read;
      stop_clock[records] = clock_read;
      code[records] = code_read;
      high[records] = high_read;
      low[records] = low_read;
      x[records] = x_read;
      records++;
    end
    $fclose(fd);
    if (records == 0) $fatal(1, "%s holds no record", path);
    if (held[0]) $fatal(1, "%s: the first record can't follow a held START", path);
  endtask

  // Reference sequencer: the clock of the running conversion, -1 when none runs
  int clock_index = -1;
  int edges = 0;
  int current = -1;
  int next_record = 0;
  logic [11:0] expected_dout = '0;

  task automatic stop_conversion;
    clock_index = -1;
    edges = 0;
    expected_dout = '0;
  endtask

  always @(posedge pd or negedge rst_n) stop_conversion();

  always @(posedge clk) begin
    if (!rst_n || pd) stop_conversion();
    else begin
      if (edges <= TIE_CLOCKS) edges++;
      if (clock_index >= 0 && clock_index < LAST) clock_index++;
      else if (start && edges > TIE_CLOCKS && next_record < records) begin
        clock_index = 0;
        current = next_record;
        next_record++;
      end else clock_index = -1;
      if (clock_index == DRDY_CLOCK) expected_dout = 12'(code[current]);
    end

    // Drive the decisions of the clock that begins here; idle comparators see -/+Vrc/4
    if (clock_index >= 0) begin
      cmph <= #DECISION_DELAY high[current][clock_index];
      cmpl <= #DECISION_DELAY low[current][clock_index];
    end else begin
      cmph <= #DECISION_DELAY 1'b0;
      cmpl <= #DECISION_DELAY 1'b1;
    end
  end

  // Checks in the middle of every clock
  int failures = 0;
  int codes = 0;

  task automatic fail(input string what, input logic [11:0] seen, input logic [11:0] expected);
    failures++;
    if (failures <= SHOWN) begin
      if (current < 0) $display("fail at %0d ns: %s is %0d, expected %0d (before the first record)", $time, what, seen, expected);
      else
        $display("fail at %0d ns: %s is %0d, expected %0d (record %0d, clock %0d)", $time, what, seen, expected, current + 1,
                 clock_index);
    end
  endtask

  task automatic expect_level(input string what, input logic seen, input logic expected);
    if (seen !== expected) fail(what, 12'(seen), 12'(expected));
  endtask

  always @(negedge clk) begin
    if (!rst_n || pd) begin
      expect_level("DRDY in reset", drdy, 1'b0);
      if (dout !== '0) fail("DOUT in reset", dout, '0);
      expect_level("RSTF clamp in reset", cf_reset, 1'b1);
      if (switches !== '0) fail("switch clamps in reset", 12'(switches), '0);
      expect_level("RF clamp in reset", rsd_ref, 1'b1);
      expect_level("TIE clamp in reset", tie, 1'b1);
      expect_level("controller TIE in reset", dut.ctrl.tie, 1'b1);
      expect_level("controller AWAKE in reset", dut.ctrl.awake, 1'b0);
      expect_level("controller DRDY in reset", dut.ctrl.drdy, 1'b0);
      if (dut.ctrl.dout !== '0) fail("controller DOUT in reset", dut.ctrl.dout, '0);
    end else begin
      expect_level("DRDY", drdy, clock_index == DRDY_CLOCK);
      if (dout !== expected_dout) fail("DOUT", dout, expected_dout);
      if (clock_index == DRDY_CLOCK) codes++;
      expect_level("RSTF", cf_reset, !(clock_index >= 0 && clock_index < DRDY_CLOCK));
      expect_level("TIE", tie, edges < TIE_CLOCKS);
      expect_level("controller AWAKE", dut.ctrl.awake, edges >= 2);
      if (!(clock_index >= 0 && clock_index < DRDY_CLOCK)) begin
        if (switches !== '0) fail("switches while idle", 12'(switches), '0);
        expect_level("RF while idle", rsd_ref, 1'b1);
      end
    end
  end

  // Sequences
  task automatic next_edge;
    @(posedge clk);
    #INPUT_DELAY;
  endtask

  task automatic wait_for_begin(input int record);
    int waited = 0;
    while (!(current == record && clock_index == 0)) begin
      next_edge();
      waited++;
      if (waited > 4 * (LAST + 1)) $fatal(1, "record %0d never began", record + 1);
    end
  endtask

  task automatic convert(input int record);
    logic next_held;
    next_held = record + 1 < records && held[record + 1];

    // Begin on a START pulse when idle and ready, or on START held from before
    if (!held[record]) begin
      while (!(clock_index == -1 && edges > TIE_CLOCKS)) next_edge();
      repeat (gap[record]) next_edge();
      start = 1'b1;
    end else if (!start) $fatal(1, "record %0d follows a START that was not held", record + 1);
    wait_for_begin(record);
    start = stop[record] == DONE && next_held;
    if (stop[record] == DONE)
      $display("record %0d of %0d: x %+.6f, code %0d", record + 1, records, x[record], code[record]);
    else begin
      $display("record %0d of %0d: x %+.6f, %s in clock %0d", record + 1, records, x[record],
               stop[record] == PD_STOP ? "PD" : "RST_N", stop_clock[record]);

      // Stop it mid-clock, and hold START through the release if the next one follows it
      while (clock_index != stop_clock[record]) next_edge();
      #(STOP_DELAY - INPUT_DELAY);
      if (stop[record] == PD_STOP) pd = 1'b1;
      else rst_n = 1'b0;
      for (int clock = 0; clock < STOP_CLOCKS; clock++) begin
        next_edge();
        if (next_held && clock == HELD_FROM) start = 1'b1;
      end
      @(posedge clk);
      #RELEASE_DELAY;
      pd = 1'b0;
      rst_n = 1'b1;
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    read_stimulus(path);

    // Power up in PD and reset, then release both
    rst_n = 1'b0;
    pd = 1'b1;
    start = 1'b0;
    repeat (3) next_edge();
    #(RELEASE_DELAY - INPUT_DELAY) rst_n = 1'b1;
    next_edge();
    #(RELEASE_DELAY - INPUT_DELAY) pd = 1'b0;

    for (int record = 0; record < records; record++) convert(record);
    while (clock_index != -1) next_edge();
    repeat (5) next_edge();
    $display("summary failures %0d records %0d codes %0d", failures, next_record, codes);
    $finish(0);
  end
endmodule
