// Self-checking testbench of cal_sar around a behavioural model of the analog side of each channel.

`timescale 1ns / 1ps

module cal_sar_tb #(
  parameter int CHANNELS = 1
);

  localparam real PERIOD = 100.0;
  localparam int  SETTLE_CYCLES = 8;
  localparam int  SEARCH_CYCLES = 80;
  localparam int  SEED = 20240611;
  localparam int  OUTPUT_BITS = 7 * CHANNELS + 3;

  logic                  clk = 1'b0;
  logic                  pg;
  logic [CHANNELS-1:0]   cmp;
  logic                  iwok;
  logic [CHANNELS-1:0]   cal, rail;
  logic                  hold, strobe, done;
  logic [5*CHANNELS-1:0] trim;

  int failures = 0;
  int reset_unknowns = 0;
  int seed = SEED;

  cal_sar #(.CHANNELS(CHANNELS)) dut (
    .clk(clk), .pg(pg), .cmp(cmp), .iwok(iwok),
    .cal(cal), .hold(hold), .strobe(strobe), .trim(trim), .done(done), .rail(rail)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic logic [4:0] code(input int k);
    return trim[5*k +: 5];
  endfunction

  // Channel k takes the code 11k above the base, so every base from 0 to 31 gives four
  // different codes at once and every channel meets every code over the sweep.
  function automatic int spread(input int base, input int k);
    return (base + 11 * k) % 32;
  endfunction

  // ANALOG SIDE MODEL
  // Each comparator answers from its own target code, and its SR latch keeps the last decision
  // until the next strobe, so an early or late read of cmp gets a stale answer. A channel in
  // normal mode latches noise, which the logic must ignore.
  int  target [CHANNELS];
  bit  iw_present = 1'b1;
  int  stable_cycles [CHANNELS];   // cycles since the channel's cal or code last moved
  int  open_cycles = 0;            // cycles since hold fell
  int  strobes = 0;
  logic [CHANNELS-1:0]   last_cal = '0;
  logic [5*CHANNELS-1:0] last_trim = {CHANNELS{5'd16}};

  always @(negedge clk) begin
    for (int k = 0; k < CHANNELS; k++) begin
      if (cal[k] !== last_cal[k] || code(k) !== last_trim[5*k +: 5]) stable_cycles[k] = 1;
      else stable_cycles[k]++;
    end
    last_cal = cal;
    last_trim = trim;
    open_cycles = (hold === 1'b0) ? open_cycles + 1 : 0;

    if (strobe === 1'b1) begin
      strobes++;
      if ((|cal) !== 1'b1) fail("strobe outside calibration");
      if (open_cycles != 4) fail($sformatf("strobe after %0d open cycles, expected 4", open_cycles));
      for (int k = 0; k < CHANNELS; k++) begin
        if (cal[k] === 1'b1) begin
          if (stable_cycles[k] < 16) fail($sformatf("channel %0d: strobe after %0d settled cycles", k, stable_cycles[k]));
          cmp[k] <= #20 iw_present ? (code(k) > target[k]) : 1'b0;
        end else begin
          cmp[k] <= #20 $urandom(seed) % 2;
        end
      end
    end
  end

  // CALIBRATED CHANNELS
  // No input can set a flag outside a search yet, so the bench sets one directly, while PG is
  // still low and after the last clock edge of the reset, to check that a search leaves the
  // channel alone.
  logic [CHANNELS-1:0] kept = '0;
  logic [4:0]          kept_code [CHANNELS];
  logic [CHANNELS-1:0] kept_rail = '0;

  task automatic keep_channel(input int k, input logic [4:0] value, input logic rail_value);
    kept[k] = 1'b1;
    kept_code[k] = value;
    kept_rail[k] = rail_value;
  endtask

  task automatic set_kept_channels();
    for (int k = 0; k < CHANNELS; k++) begin
      if (kept[k]) begin
        dut.calibrated[k] = 1'b1;
        dut.trim[5*k +: 5] = kept_code[k];
        dut.rail[k] = kept_rail[k];
      end
    end
  endtask

  always @(negedge clk) begin
    if (pg === 1'b1 && (cal & dut.calibrated) !== '0)
      fail($sformatf("cal %b on calibrated channels %b", cal, dut.calibrated));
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
    logic [CHANNELS-1:0]   cal_expected, rail_expected;
    logic                  hold_expected, strobe_expected, done_expected;
    logic [5*CHANNELS-1:0] trim_expected;
    logic                  searching;
    int                    window, place, bit_under_test;
    logic [4:0]            above;

    cal_expected = '0;
    hold_expected = 1'b1;
    strobe_expected = 1'b0;
    done_expected = 1'b0;
    rail_expected = '0;
    trim_expected = {CHANNELS{5'd16}};
    searching = 1'b0;

    if (cycle >= settle_start + SETTLE_CYCLES + SEARCH_CYCLES) begin
      done_expected = 1'b1;
      for (int k = 0; k < CHANNELS; k++) begin
        trim_expected[5*k +: 5] = target[k][4:0];
        rail_expected[k] = (target[k] == 0 || target[k] == 31);
      end
    end else if (cycle >= settle_start + SETTLE_CYCLES) begin
      cal_expected = '1;
      searching = 1'b1;
      window = (cycle - settle_start - SETTLE_CYCLES) / 16;
      place = (cycle - settle_start - SETTLE_CYCLES) % 16;
      bit_under_test = 4 - window;
      for (int k = 0; k < CHANNELS; k++) begin
        above = target[k][4:0] & ~((5'd1 << (bit_under_test + 1)) - 5'd1);
        trim_expected[5*k +: 5] = above | (5'd1 << bit_under_test);
      end
      hold_expected = (place < 12);
      strobe_expected = (place == 15);
    end else if (cycle >= 2) begin
      cal_expected = '1;
    end

    for (int k = 0; k < CHANNELS; k++) begin
      if (kept[k]) begin
        cal_expected[k] = 1'b0;
        trim_expected[5*k +: 5] = kept_code[k];
        rail_expected[k] = kept_rail[k];
      end
    end

    if ({cal, hold, strobe, trim, done, rail} !==
        {cal_expected, hold_expected, strobe_expected, trim_expected, done_expected, rail_expected})
      fail($sformatf("cycle %0d: cal %b hold %b strobe %b trim %h done %b rail %b, expected %b %b %b %h %b %b",
                     cycle, cal, hold, strobe, trim, done, rail, cal_expected, hold_expected,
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
    if ({cal, hold, strobe, trim, done, rail} !== {{CHANNELS{1'b0}}, 1'b1, 1'b0, {CHANNELS{5'd16}}, 1'b0, {CHANNELS{1'b0}}})
      fail($sformatf("%s: cal %b hold %b strobe %b trim %h done %b rail %b",
                     when, cal, hold, strobe, trim, done, rail));
    if (dut.calibrated !== '0) fail($sformatf("%s: calibrated %b", when, dut.calibrated));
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
    kept = '0;
  endtask

  // PG rises at a random phase, kept 1 ns clear of either clock edge.
  task automatic power_up();
    @(posedge clk);
    #0.5;
    set_kept_channels();
    #(0.5 + ($urandom(seed) % 98));
    pg = 1'b1;
    start_time = $realtime;
    checking = 1'b1;
  endtask

  task automatic set_targets(input int base);
    for (int k = 0; k < CHANNELS; k++) target[k] = spread(base, k);
  endtask

  task automatic finish_calibration(input realtime reference, input string name);
    int rises_before;
    rises_before = done_rises;
    repeat (SETTLE_CYCLES + SEARCH_CYCLES + 20) @(posedge clk);
    #1;
    if (done_rises != rises_before + 1) fail($sformatf("%s: DONE rose %0d times", name, done_rises - rises_before));
    for (int k = 0; k < CHANNELS; k++) begin
      if (!kept[k] && code(k) !== target[k][4:0])
        fail($sformatf("%s: channel %0d final code %0d, expected %0d", name, k, code(k), target[k]));
      if (!kept[k] && rail[k] !== (target[k] == 0 || target[k] == 31))
        fail($sformatf("%s: channel %0d at %0d rail %b", name, k, target[k], rail[k]));
      if (kept[k] && (code(k) !== kept_code[k] || rail[k] !== kept_rail[k]))
        fail($sformatf("%s: kept channel %0d moved to code %0d rail %b", name, k, code(k), rail[k]));
    end
    if (done_time - reference < 9000.0 || done_time - reference >= 9000.0 + PERIOD)
      fail($sformatf("%s: DONE %0.1f ns after the start", name, done_time - reference));
  endtask

  // TESTS
  int calibrations = 0;
  int late_cycles;
  realtime iw_time;
  logic [OUTPUT_BITS-1:0] outputs;

  initial begin
    pg = 1'bx;
    cmp = 'x;
    iwok = 1'bx;
    set_targets(16);
    for (int k = 0; k < CHANNELS; k++) stable_cycles[k] = 0;

    // reset with every input unknown and no clock edge yet
    #5 pg = 1'b0;
    #5;
    outputs = {cal, hold, strobe, trim, done, rail};
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknowns++;
    end
    check_reset_values("power-on reset");

    // every target code with Iw present from the start
    iwok = 1'b1;
    cmp = '0;
    for (int t = 0; t < 32; t++) begin
      power_down(3);
      set_targets(t);
      iw_present = 1'b1;
      settle_start = 2;
      power_up();
      finish_calibration(start_time, $sformatf("target %0d", t));
      calibrations++;
    end

    // trim held after DONE while the latches keep answering
    repeat (40) begin
      @(negedge clk);
      cmp = $urandom(seed);
    end

    // Iw arriving late
    power_down(4);
    set_targets(11);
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
    finish_calibration(iw_time, "late Iw");
    if (edges - 1 < settle_start) fail("late Iw: schedule not reached");
    calibrations++;

    // Iw never arriving
    power_down(4);
    set_targets(0);
    iwok = 1'b0;
    iw_present = 1'b0;
    settle_start = 100000;
    power_up();
    repeat (300) @(posedge clk);
    #1;
    if (done !== 1'b0 || cal !== '1 || trim !== {CHANNELS{5'd16}})
      fail("no Iw: search started without the Iw copy");

    // PG falling in the middle of a search, then a second PG rise
    power_down(4);
    set_targets(26);
    iwok = 1'b1;
    iw_present = 1'b1;
    settle_start = 2;
    power_up();
    repeat (50) @(posedge clk);
    power_down(2);
    set_targets(5);
    power_up();
    finish_calibration(start_time, "second PG rise");
    calibrations++;

    // a second PG rise after a finished calibration, with every channel at a rail
    power_down(5);
    for (int k = 0; k < CHANNELS; k++) target[k] = (k % 2 == 0) ? 31 : 0;
    power_up();
    finish_calibration(start_time, "recalibration");
    calibrations++;

    // searches that leave calibrated channels alone
    if (CHANNELS > 1) begin
      power_down(3);
      set_targets(3);
      keep_channel(1, 5'd7, 1'b0);
      power_up();
      finish_calibration(start_time, "channel 1 kept");
      calibrations++;

      power_down(3);
      set_targets(20);
      keep_channel(0, 5'd0, 1'b1);
      keep_channel(CHANNELS - 1, 5'd31, 1'b1);
      power_up();
      finish_calibration(start_time, "outer channels kept");
      calibrations++;
    end

    checking = 1'b0;
    if (calibrations != (CHANNELS > 1 ? 37 : 35)) fail($sformatf("%0d calibrations ran", calibrations));
    if (strobes != 5 * calibrations + 2) fail($sformatf("%0d strobes seen, expected %0d", strobes, 5 * calibrations + 2));

    $display("calibrations = %0d", calibrations);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
