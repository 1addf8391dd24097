// Self-checking testbench of cal_sar around a behavioural model of the analog side.

`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD = 100.0;
  localparam int  SETTLE_CYCLES = 8;
  localparam int  SEARCH_CYCLES = 80;
  localparam int  SEED = 20240611;

  logic       clk = 1'b0;
  logic       pg;
  logic       cmp;
  logic       iwok;
  logic       cal, hold, strobe, done, rail;
  logic [4:0] trim;

  int failures = 0;
  int reset_unknowns = 0;
  int seed = SEED;

  cal_sar dut (
    .clk(clk), .pg(pg), .cmp(cmp), .iwok(iwok),
    .cal(cal), .hold(hold), .strobe(strobe), .trim(trim), .done(done), .rail(rail)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // ANALOG SIDE MODEL
  // The comparator answers from a target code, and its SR latch keeps the last decision
  // until the next strobe, so an early or late read of cmp gets a stale answer.
  int  target = 16;
  bit  iw_present = 1'b1;
  int  stable_cycles = 0;   // cycles since cal or trim last moved
  int  open_cycles = 0;     // cycles since hold fell
  int  strobes = 0;
  logic       last_cal = 1'b0;
  logic [4:0] last_trim = 5'd16;

  always @(negedge clk) begin
    if (cal !== last_cal || trim !== last_trim) stable_cycles = 1;
    else stable_cycles++;
    last_cal = cal;
    last_trim = trim;
    open_cycles = (hold === 1'b0) ? open_cycles + 1 : 0;

    if (strobe === 1'b1) begin
      strobes++;
      if (cal !== 1'b1) fail("strobe outside calibration");
      if (open_cycles != 4) fail($sformatf("strobe after %0d open cycles, expected 4", open_cycles));
      if (stable_cycles < 16) fail($sformatf("strobe after %0d settled cycles", stable_cycles));
      cmp <= #20 iw_present ? (trim > target) : 1'b0;
    end
  end

  // EDGE COUNT FROM PG RISE
  int  edges = 0;
  int  settle_start = 2;   // cycle at which the 8 settling cycles begin
  bit  checking = 1'b0;

  always @(posedge clk or negedge pg) begin
    if (pg !== 1'b1) edges <= 0;
    else edges <= edges + 1;
  end

  // OUTPUTS CHANGE ONLY ON A CLOCK EDGE OR A RESET
  realtime last_edge = -1.0;
  always @(posedge clk) last_edge = $realtime;

  always @(cal, hold, strobe, trim, done, rail) begin
    if (pg === 1'b1 && $realtime != last_edge)
      fail("output moved away from a clock edge");
  end

  // EXPECTED SCHEDULE
  task automatic expect_outputs(input int cycle);
    logic       cal_expected, hold_expected, strobe_expected, done_expected, rail_expected;
    logic [4:0] trim_expected;
    int         window, place, bit_under_test;
    logic [4:0] above;

    cal_expected = 1'b0;
    hold_expected = 1'b1;
    strobe_expected = 1'b0;
    done_expected = 1'b0;
    rail_expected = 1'b0;
    trim_expected = 5'd16;

    if (cycle >= settle_start + SETTLE_CYCLES + SEARCH_CYCLES) begin
      done_expected = 1'b1;
      trim_expected = target[4:0];
      rail_expected = (target == 0 || target == 31);
    end else if (cycle >= settle_start + SETTLE_CYCLES) begin
      cal_expected = 1'b1;
      window = (cycle - settle_start - SETTLE_CYCLES) / 16;
      place = (cycle - settle_start - SETTLE_CYCLES) % 16;
      bit_under_test = 4 - window;
      above = target[4:0] & ~((5'd1 << (bit_under_test + 1)) - 5'd1);
      trim_expected = above | (5'd1 << bit_under_test);
      hold_expected = (place < 12);
      strobe_expected = (place == 15);
    end else if (cycle >= 2) begin
      cal_expected = 1'b1;
    end

    if ({cal, hold, strobe, trim, done, rail} !==
        {cal_expected, hold_expected, strobe_expected, trim_expected, done_expected, rail_expected})
      fail($sformatf("cycle %0d target %0d: cal %b hold %b strobe %b trim %0d done %b rail %b, expected %b %b %b %0d %b %b",
                     cycle, target, cal, hold, strobe, trim, done, rail, cal_expected, hold_expected,
                     strobe_expected, trim_expected, done_expected, rail_expected));
  endtask

  always @(negedge clk) begin
    if (checking && edges >= 1) expect_outputs(edges - 1);
  end

  // DONE TIMING
  realtime start_time;
  realtime done_time;
  int      done_rises = 0;

  always @(posedge done) begin
    done_time = $realtime;
    done_rises++;
  end

  // STIMULUS HELPERS
  task automatic check_reset_values(input string when);
    if ({cal, hold, strobe, trim, done, rail} !== {1'b0, 1'b1, 1'b0, 5'd16, 1'b0, 1'b0})
      fail($sformatf("%s: cal %b hold %b strobe %b trim %b done %b rail %b",
                     when, cal, hold, strobe, trim, done, rail));
  endtask

  task automatic power_down(input int cycles);
    checking = 1'b0;
    #(1.0 + $urandom(seed) % 40);
    pg = 1'b0;
    #1;
    check_reset_values("asynchronous reset");
    repeat (cycles) @(posedge clk);
    #1;
    check_reset_values("reset held");
  endtask

  // PG rises at a random phase, kept 1 ns clear of either clock edge.
  task automatic power_up();
    @(posedge clk);
    #(1.0 + ($urandom(seed) % 98));
    pg = 1'b1;
    start_time = $realtime;
    checking = 1'b1;
  endtask

  task automatic finish_calibration(input int expected_code, input realtime reference, input string name);
    int rises_before;
    rises_before = done_rises;
    repeat (SETTLE_CYCLES + SEARCH_CYCLES + 20) @(posedge clk);
    #1;
    if (done_rises != rises_before + 1) fail($sformatf("%s: DONE rose %0d times", name, done_rises - rises_before));
    if (trim !== expected_code[4:0]) fail($sformatf("%s: final code %0d, expected %0d", name, trim, expected_code));
    if (done_time - reference < 9000.0 || done_time - reference >= 9000.0 + PERIOD)
      fail($sformatf("%s: DONE %0.1f ns after the start", name, done_time - reference));
  endtask

  // TESTS
  int calibrations = 0;
  int code;
  int late_cycles;
  realtime iw_time;

  initial begin
    pg = 1'bx;
    cmp = 1'bx;
    iwok = 1'bx;

    // reset with every input unknown and no clock edge yet
    #5 pg = 1'b0;
    #5;
    for (int i = 0; i < 10; i++) begin
      logic value;
      value = {cal, hold, strobe, trim, done, rail} >> i;
      if (value !== 1'b0 && value !== 1'b1) reset_unknowns++;
    end
    check_reset_values("power-on reset");

    // every target code with Iw present from the start
    iwok = 1'b1;
    cmp = 1'b0;
    for (int t = 0; t < 32; t++) begin
      power_down(3);
      target = t;
      iw_present = 1'b1;
      settle_start = 2;
      power_up();
      finish_calibration(t, start_time, $sformatf("target %0d", t));
      if (rail !== (t == 0 || t == 31)) fail($sformatf("target %0d: rail %b", t, rail));
      calibrations++;
    end

    // trim held after DONE while the latch keeps answering
    repeat (40) begin
      @(negedge clk);
      cmp = $urandom(seed) % 2;
    end

    // Iw arriving late
    power_down(4);
    target = 11;
    iwok = 1'b0;
    iw_present = 1'b0;
    late_cycles = 37;
    settle_start = late_cycles + 2;
    power_up();
    repeat (late_cycles) @(posedge clk);
    #(1.0 + ($urandom(seed) % 98));
    iwok = 1'b1;
    iw_present = 1'b1;
    iw_time = $realtime;
    finish_calibration(11, iw_time, "late Iw");
    if (edges - 1 < settle_start) fail("late Iw: schedule not reached");
    calibrations++;

    // Iw never arriving
    power_down(4);
    target = 0;
    iwok = 1'b0;
    iw_present = 1'b0;
    settle_start = 100000;
    power_up();
    repeat (300) @(posedge clk);
    #1;
    if (done !== 1'b0 || cal !== 1'b1 || trim !== 5'd16)
      fail("no Iw: search started without the Iw copy");

    // PG falling in the middle of a search, then a second PG rise
    power_down(4);
    target = 26;
    iwok = 1'b1;
    iw_present = 1'b1;
    settle_start = 2;
    power_up();
    repeat (50) @(posedge clk);
    power_down(2);
    target = 5;
    power_up();
    finish_calibration(5, start_time, "second PG rise");
    if (rail !== 1'b0) fail("second PG rise: rail set");
    calibrations++;

    // a second PG rise after a finished calibration
    power_down(5);
    target = 31;
    power_up();
    finish_calibration(31, start_time, "recalibration");
    if (rail !== 1'b1) fail("recalibration: rail not set at 31");
    calibrations++;

    checking = 1'b0;
    if (calibrations != 35) fail($sformatf("%0d calibrations ran, expected 35", calibrations));
    if (strobes != 5 * 35 + 2) fail($sformatf("%0d strobes seen, expected %0d", strobes, 5 * 35 + 2));

    $display("calibrations = %0d", calibrations);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
