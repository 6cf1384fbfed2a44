`timescale 1ns/1ps

module tb_trim_sar;

  localparam time PERIOD = 1000;
  localparam int TIMEOUT_CYCLES = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic range = 1'b0;
  logic cmp = 1'b0;

  logic [4:0] trim;
  logic range_sel;
  logic cal;
  logic strobe;
  logic equalize;
  logic busy;
  logic cal_fault;
  logic [4:0] code_low;
  logic [4:0] code_high;
  logic cal_range;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  trim_sar dut (
    .clk(clk),
    .rst_n(rst_n),
    .cal_start(cal_start),
    .range(range),
    .cmp(cmp),
    .trim(trim),
    .range_sel(range_sel),
    .cal(cal),
    .strobe(strobe),
    .equalize(equalize),
    .busy(busy),
    .cal_fault(cal_fault),
    .code_low(code_low),
    .code_high(code_high),
    .cal_range(cal_range)
  );

  always #(PERIOD / 2) clk = ~clk;

  // channel model in place of the transistors
  // the photocurrent follows cal_range while busy, as a user must drive it, and the range pin
  // afterwards; every case has an instance of its own with that case's untrimmed gains
  localparam int CASES = 16;
  localparam int DRAWN = 10;
  localparam real IREF_CAL = 1.0e-6;
  localparam real HIGH_INPUT = 50.0e-6;
  localparam real LSB = 2.0 / 405.0;

  // xorshift draw from a fixed seed, uniform in -1 to 1
  function automatic real draw(input int index);
    int unsigned state;
    state = 32'h1234_5678 ^ (index * 32'h9E37_79B9);
    for (int i = 0; i < 4; i++) begin
      state ^= state << 13;
      state ^= state >> 17;
      state ^= state << 5;
    end
    return real'(state) / 4294967296.0 * 2.0 - 1.0;
  endfunction

  // untrimmed gain errors: drawn cases inside the span (about -7 % to +8 %), then both end stops
  // in both ranges, then one range at an end stop with the other inside the span
  function automatic real untrimmed_error(input int index, input bit high);
    if (index < DRAWN) return 0.005 + 0.065 * draw(2 * index + high);
    case (index)
      DRAWN: return high ? -0.10 : 0.10;
      DRAWN + 1: return high ? 0.10 : -0.10;
      DRAWN + 2: return high ? 0.10 : 0.10;
      DRAWN + 3: return high ? -0.10 : -0.10;
      DRAWN + 4: return high ? 0.0 : 0.10;
      default: return high ? -0.10 : 0.0;
    endcase
  endfunction

  int selected = 0;
  real photocurrent;
  real channel_out;

  assign photocurrent = ((busy === 1'b1) ? cal_range : range) ? HIGH_INPUT : 1.0e-6;

  for (genvar k = 0; k < CASES; k++) begin : cases
    real iout;
    wacrssi_model #(
      .GAIN_LOW(1.0 + untrimmed_error(k, 1'b0)),
      .GAIN_HIGH((1.0 + untrimmed_error(k, 1'b1)) / 50.0),
      .TIME_STEP(100.0e-9)
    ) channel (
      .iin(photocurrent),
      .range(range_sel),
      .trim(trim),
      .cal(cal),
      .iout(iout)
    );
    always @(iout or selected) if (selected == k) channel_out = iout;
  end

  // the comparator decides on the strobe's rising edge and holds its decision until the next
  // one, and is unknown while unpowered, so a search that samples before its first strobe
  // carries x into its codes
  always @(posedge cal) cmp = 1'bx;

  always @(posedge strobe) begin
    logic decision;
    decision = channel_out > IREF_CAL;
    if (!cal || channel_out != channel_out) decision = 1'bx;
    cmp <= #(PERIOD / 10) decision;
  end

  // the model's own equation at the nominal weights: the largest code whose calibration
  // output is not above IREF_CAL, and the run-mode output that it gives
  function automatic real calibration_gain(input real error, input int code);
    return (1.0 + error) * (1.0 + (code - 16) * LSB - LSB / 2.0);
  endfunction

  function automatic int expected_code(input real error);
    int code = 0;
    for (int c = 0; c < 32; c++) if (calibration_gain(error, c) <= 1.0) code = c;
    return code;
  endfunction

  // checks
  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  function automatic int count_unknown();
    logic [27:0] outputs;
    int n = 0;
    outputs = {trim, range_sel, cal, strobe, equalize, busy, cal_fault,
               code_low, code_high, cal_range};
    foreach (outputs[i]) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  task automatic check_reset_values(input string when);
    int unknown;
    unknown = count_unknown();
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%0d unknown output bits %s", unknown, when));
    check(busy === 1'b0 && cal === 1'b0 && strobe === 1'b0 && equalize === 1'b0,
          $sformatf("control outputs not idle %s", when));
    check(cal_fault === 1'b0 && cal_range === 1'b0,
          $sformatf("cal_fault or cal_range set %s", when));
    check(code_low === 5'd16 && code_high === 5'd16,
          $sformatf("codes %0d and %0d, not 16, %s", code_low, code_high, when));
  endtask

  // event log, one entry a clock cycle, sampled at the falling edge
  int cycle = 0;
  logic previous_cal, previous_equalize, previous_strobe, previous_cal_range;
  int cal_rise, cal_fall, cal_range_rise;
  int equalize_rise[$], equalize_fall[$], strobe_rise[$], strobe_fall[$];
  logic [4:0] strobe_trim[$];
  logic [4:0] held_trim;
  bit holding;
  int follow_errors;
  int hold_errors;

  task automatic clear_log();
    cal_rise = -1;
    cal_fall = -1;
    cal_range_rise = -1;
    equalize_rise.delete();
    equalize_fall.delete();
    strobe_rise.delete();
    strobe_fall.delete();
    strobe_trim.delete();
    follow_errors = 0;
    hold_errors = 0;
    holding = 1'b0;
  endtask

  always @(negedge clk) begin
    cycle++;
    if (cal && !previous_cal) cal_rise = cycle;
    if (!cal && previous_cal) cal_fall = cycle;
    if (cal_range && !previous_cal_range) cal_range_rise = cycle;
    if (equalize && !previous_equalize) begin
      equalize_rise.push_back(cycle);
      held_trim = trim;
      holding = 1'b1;
    end

    // the trial code is set before the comparator is equalized and held until its decision
    if (holding && trim !== held_trim) hold_errors++;
    if (!strobe && previous_strobe) holding = 1'b0;

    if (!equalize && previous_equalize) equalize_fall.push_back(cycle);
    if (strobe && !previous_strobe) begin
      strobe_rise.push_back(cycle);
      strobe_trim.push_back(trim);
    end
    if (!strobe && previous_strobe) strobe_fall.push_back(cycle);
    if (busy !== cal) follow_errors++;
    if (busy && range_sel !== cal_range) follow_errors++;
    previous_cal = cal;
    previous_equalize = equalize;
    previous_strobe = strobe;
    previous_cal_range = cal_range;
  end

  task automatic pulse_start();
    @(negedge clk) cal_start = 1'b1;
    repeat (2) @(negedge clk);
    cal_start = 1'b0;
  endtask

  task automatic wait_done(output bit timed_out);
    int n = 0;
    timed_out = 1'b0;
    @(negedge clk);
    while (busy !== 1'b1 && n < 10) begin
      @(negedge clk);
      n++;
    end
    while (busy !== 1'b0 && n < TIMEOUT_CYCLES) begin
      @(negedge clk);
      n++;
    end
    timed_out = n >= TIMEOUT_CYCLES;
    @(negedge clk);
  endtask

  task automatic check_timing(input string name);
    logic [4:0] trial;

    check(equalize_rise.size() == 10 && equalize_fall.size() == 10 &&
          strobe_rise.size() == 10 && strobe_fall.size() == 10,
          $sformatf("%s: %0d equalize and %0d strobe pulses, not 10", name,
                    equalize_rise.size(), strobe_rise.size()));
    if (strobe_fall.size() != 10 || equalize_fall.size() != 10) return;

    check(equalize_rise[0] - cal_rise == 32,
          $sformatf("%s: low-range wait %0d cycles", name, equalize_rise[0] - cal_rise));
    check(equalize_rise[5] - cal_range_rise == 32,
          $sformatf("%s: high-range wait %0d cycles", name, equalize_rise[5] - cal_range_rise));
    check(cal_range_rise - strobe_fall[4] == 1,
          $sformatf("%s: range change %0d cycles after the last low strobe", name,
                    cal_range_rise - strobe_fall[4]));
    check(cal_fall - strobe_fall[9] == 1,
          $sformatf("%s: cal dropped %0d cycles after the last strobe", name,
                    cal_fall - strobe_fall[9]));

    for (int i = 0; i < 10; i++) begin
      check(equalize_fall[i] - equalize_rise[i] == 1,
            $sformatf("%s: equalize %0d lasts %0d cycles", name, i, equalize_fall[i] - equalize_rise[i]));
      check(strobe_rise[i] - equalize_fall[i] == 16,
            $sformatf("%s: bit wait %0d is %0d cycles", name, i, strobe_rise[i] - equalize_fall[i]));
      check(strobe_fall[i] - strobe_rise[i] == 1,
            $sformatf("%s: strobe %0d lasts %0d cycles", name, i, strobe_fall[i] - strobe_rise[i]));
      trial = strobe_trim[i];
      check(trial[4 - i % 5] === 1'b1,
            $sformatf("%s: trial bit %0d not set at strobe %0d (trim %b)", name, 4 - i % 5, i, trial));
      if (i % 5 != 4)
        check(equalize_rise[i + 1] - strobe_fall[i] == 1,
              $sformatf("%s: decision %0d takes %0d cycles", name, i, equalize_rise[i + 1] - strobe_fall[i]));
    end

    check(hold_errors == 0,
          $sformatf("%s: trim moved on %0d cycles between equalize and the end of strobe", name, hold_errors));
    check(follow_errors == 0,
          $sformatf("%s: busy, cal or range_sel disagreed on %0d cycles", name, follow_errors));
  endtask

  task automatic calibrate(input int index);
    string name;
    bit timed_out;
    int low, high;
    real error_low, error_high, trimmed;

    error_low = untrimmed_error(index, 1'b0);
    error_high = untrimmed_error(index, 1'b1);
    low = expected_code(error_low);
    high = expected_code(error_high);
    name = $sformatf("case %0d (untrimmed %.2f %% low, %.2f %% high)", index, 100 * error_low, 100 * error_high);
    selected = index;
    clear_log();
    pulse_start();
    wait_done(timed_out);
    check(!timed_out, {name, ": search did not finish"});

    check(code_low === 5'(low), $sformatf("%s: code_low %0d, expected %0d", name, code_low, low));
    check(code_high === 5'(high), $sformatf("%s: code_high %0d, expected %0d", name, code_high, high));
    check(cal_fault === (low == 0 || low == 31 || high == 0 || high == 31),
          $sformatf("%s: cal_fault %b", name, cal_fault));
    check_timing(name);

    // run mode: the multiplexer, and the model's output within half a step of the reference
    range = 1'b0;
    repeat (20) @(negedge clk);
    check(trim === code_low && range_sel === 1'b0, {name, ": run mode, low range"});
    trimmed = channel_out / 1.0e-6 - 1.0;
    if (low != 0 && low != 31)
      check(trimmed <= LSB / 2.0 * (1.0 + error_low) + 1e-9 && trimmed >= -LSB / 2.0 * (1.0 + error_low) - 1e-9,
            $sformatf("%s: trimmed low-range error %.3f %%", name, 100 * trimmed));
    range = 1'b1;
    repeat (20) @(negedge clk);
    check(trim === code_high && range_sel === 1'b1, {name, ": run mode, high range"});
    trimmed = channel_out / 1.0e-6 - 1.0;
    if (high != 0 && high != 31)
      check(trimmed <= LSB / 2.0 * (1.0 + error_high) + 1e-9 && trimmed >= -LSB / 2.0 * (1.0 + error_high) - 1e-9,
            $sformatf("%s: trimmed high-range error %.3f %%", name, 100 * trimmed));
    range = 1'b0;
    $display("%s: codes %0d and %0d", name, code_low, code_high);
  endtask

  initial begin
    bit timed_out;

    // reset with the clock running
    repeat (3) @(negedge clk);
    check_reset_values("in reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_reset_values("after reset");
    check(trim === 5'd16 && range_sel === 1'b0, "run-mode code after reset");

    // searches
    for (int index = 0; index < CASES; index++) calibrate(index);

    // a second start while busy is ignored
    selected = 3;
    clear_log();
    pulse_start();
    repeat (20) @(negedge clk);
    pulse_start();
    wait_done(timed_out);
    check(!timed_out && code_low === 5'(expected_code(untrimmed_error(3, 1'b0)))
          && code_high === 5'(expected_code(untrimmed_error(3, 1'b1))), "restart while busy");
    check_timing("restart while busy");

    // asynchronous reset in mid-search, away from the clock edge
    selected = 5;
    pulse_start();
    repeat (60) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    check_reset_values("on asynchronous reset");
    repeat (2) @(negedge clk);
    check_reset_values("in reset after a search");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_reset_values("after reset from a search");
    calibrate(7);

    if (failed > 0) $display("trim_sar testbench: %0d checks missed", failed);
    $finish;
  end

  initial begin
    #(PERIOD * 12000);
    failed++;
    $fatal(1, "testbench timed out");
  end

  final begin
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
  end

endmodule
