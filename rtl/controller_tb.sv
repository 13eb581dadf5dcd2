// ============================================================================
// controller_tb.sv    self-checking controller bench with converter model
// ============================================================================

`timescale 1ns / 1ps

module controller_tb;

  // --------------------------------------------------------------------------
  // Clock, stimulus and device
  // --------------------------------------------------------------------------

  localparam real PERIOD = 10.0;
  localparam real LSB    = 1.2 / 256.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec   = 1'b0;
  logic       sample, track, trim_search, valid, cal_done;
  logic [7:0] d, data;
  logic [4:0] trim;

  always #(PERIOD / 2) clk = ~clk;

  controller dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .dec        (dec),
      .sample     (sample),
      .track      (track),
      .d          (d),
      .trim       (trim),
      .trim_search(trim_search),
      .data       (data),
      .valid      (valid),
      .cal_done   (cal_done)
  );

  // --------------------------------------------------------------------------
  // Converter model
  // --------------------------------------------------------------------------

  // The trip point is input-referred, in mV: raw_mv at code 16 with
  // trim_search on, and one step_mv per code. trim_search takes half a step
  // off, so after the search the trip is raw_mv + step_mv (code - 15.5).
  real vin      = 0.0;
  real held     = 0.0;
  real gain     = 1.0;
  real raw_mv   = 0.0;
  real step_mv  = 2.0;

  // forced votes replace the comparator during calibration, one row a trim bit
  bit         forced = 1'b0;
  logic [4:0] votes[5];
  int         trial  = 0;
  bit         firings[$];

  function automatic real dac(input logic [7:0] code);
    return code * LSB;
  endfunction

  function automatic real trip_volts(input logic [4:0] code, input logic search);
    return (raw_mv + step_mv * (real'(code) - 16.0 + (search ? 0.0 : 0.5))) * 1e-3;
  endfunction

  // The top plate follows vcm while sample is high, so the charge is set by
  // the bottom plates at the last instant of sampling: vin when the TGs are
  // on, the DAC code when track holds them off.
  always @(negedge clk) begin
    if (sample) begin
      held = track ? vin : dac(d);
    end else begin
      if (forced && !cal_done && trial < 5 && firings.size() < 5)
        dec <= votes[trial][4 - firings.size()];
      else
        dec <= gain * (dac(d) - held) > trip_volts(trim, trim_search);
      firings.push_back(gain * (dac(d) - held) > trip_volts(trim, trim_search));
    end
  end

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Calibration ends on the code whose trip after release lies nearest zero
  function automatic logic [4:0] nearest_code();
    logic [4:0] best = 5'd0;
    for (int code = 1; code < 32; code++)
      if (magnitude(trip_volts(code[4:0], 1'b0)) < magnitude(trip_volts(best, 1'b0))) best = code[4:0];
    return best;
  endfunction

  // Code k is returned while the trial at k does not lie above the input
  function automatic logic [7:0] expected_code(input real value, input logic [4:0] code_trim);
    logic [7:0] code = 8'd0;
    for (int k = 1; k < 256; k++)
      if (gain * (dac(k[7:0]) - value) <= trip_volts(code_trim, 1'b0)) code = k[7:0];
    return code;
  endfunction

  function automatic logic [4:0] majority_code();
    logic [4:0] code = 5'd0;
    for (int index = 0; index < 5; index++)
      if ($countones(votes[index]) >= 3) code[4 - index] = 1'b1;
    return code;
  endfunction

  // --------------------------------------------------------------------------
  // Check counting
  // --------------------------------------------------------------------------

  int checks         = 0;
  int failures       = 0;
  int case_checks    = 0;
  int case_failures  = 0;
  int empty_cases    = 0;
  logic [7:0] last_data = 8'd0;
  int clocks_since_release = 0;
  int done_clock = -1;

  task automatic check(input bit condition, input string message);
    checks++;
    case_checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      if (case_failures <= 5) $display("  fail at %0.1f ns: %s", $realtime, message);
    end
  endtask

  task automatic begin_case();
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case(input string name);
    if (case_checks == 0) empty_cases++;
    $display("case %-22s %5d checks, %0d failed", name, case_checks, case_failures);
  endtask

  // d must stay at the MSB trial whenever the top plate is held at vcm
  always @(d or sample)
    if (rst_n && sample) check(d == 8'h80, $sformatf("d = %b while sampling", d));

  always @(posedge clk) begin
    clocks_since_release++;
    #1;
    if (cal_done && done_clock < 0) done_clock = clocks_since_release;
  end

  // --------------------------------------------------------------------------
  // Expected sequence
  // --------------------------------------------------------------------------

  task automatic expect_clock(input string phase, input logic exp_sample, input logic exp_track,
                              input logic [7:0] exp_d, input logic [4:0] exp_trim,
                              input logic exp_search, input logic exp_valid, input logic exp_done);
    @(posedge clk);
    #1;
    check(sample == exp_sample, $sformatf("%s: sample = %b", phase, sample));
    check(track == exp_track, $sformatf("%s: track = %b", phase, track));
    check(d == exp_d, $sformatf("%s: d = %b, %b expected", phase, d, exp_d));
    check(trim == exp_trim, $sformatf("%s: trim = %b, %b expected", phase, trim, exp_trim));
    check(trim_search == exp_search, $sformatf("%s: trim_search = %b", phase, trim_search));
    check(valid == exp_valid, $sformatf("%s: valid = %b", phase, valid));
    check(cal_done == exp_done, $sformatf("%s: cal_done = %b", phase, cal_done));
    if (!exp_valid) check(data == last_data, $sformatf("%s: data = %0d moved off %0d", phase, data, last_data));
  endtask

  task automatic expect_reset_levels(input string phase);
    check(sample == 1'b1 && track == 1'b0 && d == 8'h80 && trim == 5'b01111 && trim_search == 1'b1
          && data == 8'd0 && valid == 1'b0 && cal_done == 1'b0,
          $sformatf("%s: outputs not at their reset levels", phase));
  endtask

  task automatic apply_reset();
    #3 rst_n = 1'b0;
    #0.5;
    expect_reset_levels("reset asserted");
    last_data = 8'd0;
    repeat (3) begin
      @(posedge clk);
      #1;
      expect_reset_levels("reset held");
    end
    @(negedge clk);
    #1 rst_n = 1'b1;
    clocks_since_release = 0;
    done_clock = -1;
  endtask

  // Two synchronizer clocks, one start clock, then ten clocks a trim bit:
  // five pairs of a sampling clock and a decision clock, track low. The
  // comparator fires in the low half of each decision clock, and the clock
  // that ends a bit's last decision opens the next bit's first sampling.
  task automatic calibrate(input logic [4:0] exp_code);
    logic [4:0] kept = 5'd0;
    logic [4:0] trial_code;
    int         ones;

    repeat (2) expect_clock("reset release", 1, 0, 8'h80, 5'b01111, 1, 0, 0);
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial      = 4 - bit_index;
      trial_code = kept | (5'd1 << bit_index);
      firings.delete();
      for (int vote = 0; vote < 5; vote++) begin

        // sampling clock
        expect_clock($sformatf("trim bit %0d sample %0d", bit_index, vote), 1, 0, 8'h80, trial_code, 1, 0, 0);
        @(negedge clk);
        #1;
        check(sample, $sformatf("trim bit %0d: sample low on sampling clock %0d", bit_index, vote));
        check(firings.size() == vote, $sformatf("trim bit %0d: %0d decisions before vote %0d",
                                                bit_index, firings.size(), vote));

        // decision clock
        expect_clock($sformatf("trim bit %0d vote %0d", bit_index, vote), 0, 0, 8'h80, trial_code, 1, 0, 0);
        @(negedge clk);
        #1;
        check(!sample, $sformatf("trim bit %0d: sample high on decision clock %0d", bit_index, vote));
        check(firings.size() == vote + 1, $sformatf("trim bit %0d: %0d decisions after vote %0d",
                                                    bit_index, firings.size(), vote));
        if (forced)
          check(dec == votes[trial][4 - vote], $sformatf("trim bit %0d: dec = %b on forced vote %0d",
                                                         bit_index, dec, vote));
      end
      check(firings.size() == 5, $sformatf("trim bit %0d: %0d decisions", bit_index, firings.size()));
      ones = forced ? $countones(votes[trial]) : 0;
      if (!forced) foreach (firings[index]) ones += int'(firings[index]);
      if (ones >= 3) kept = trial_code;
    end
    trial = 5;
    expect_clock("calibration end", 1, 1, 8'h80, kept, 0, 0, 1);
    check(kept == exp_code, $sformatf("search kept %0d, %0d expected", kept, exp_code));
    check(trim == exp_code, $sformatf("calibrated trim %0d, %0d expected", trim, exp_code));
    check(done_clock == 53, $sformatf("cal_done at clock %0d after release", done_clock));
  endtask

  // Enters after the clock that starts sampling, leaves after the clock that
  // registers data and starts the next sample.
  task automatic convert(input real value);
    logic [7:0] code;
    logic [7:0] prefix;
    logic [4:0] code_trim;

    vin       = value;
    code_trim = trim;
    code      = expected_code(value, code_trim);
    expect_clock("sample", 1, 1, 8'h80, code_trim, 0, 0, 1);
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      prefix = code & (8'hff << (bit_index + 1));
      if (bit_index == 7) firings.delete();
      expect_clock($sformatf("bit %0d", bit_index), 0, 0, prefix | (8'd1 << bit_index), code_trim, 0, 0, 1);
    end
    expect_clock("data", 1, 1, 8'h80, code_trim, 0, 1, 1);
    check(firings.size() == 8, $sformatf("%0d decisions in a conversion", firings.size()));
    check(data == code, $sformatf("vin %.6f V: data %0d, %0d expected", value, data, code));
    last_data = code;
  endtask

  // --------------------------------------------------------------------------
  // Random numbers
  // --------------------------------------------------------------------------

  logic [31:0] state = 32'h1d2c3b4a;

  function automatic real uniform(input real low, input real high);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return low + (high - low) * (real'(state) / 4294967296.0);
  endfunction

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  // raw_mv = -step_mv / 2 puts the trip at exactly zero after release
  task automatic ideal_comparator();
    gain    = 1.0;
    step_mv = 2.0;
    raw_mv  = -1.0;
    forced  = 1'b0;
  endtask

  initial begin
    real inputs[$];

    // The bench's own registers start at zero, not from a power-up reset, so
    // the controller runs a few clocks first and every reset below is a real
    // falling edge.
    repeat (3) @(posedge clk);

    // code k for vin in [k, k + 1) LSB
    begin_case();
    ideal_comparator();
    apply_reset();
    calibrate(5'd16);
    inputs = '{0.0, 0.4 * LSB, 1.0 * LSB, 2.0 * LSB - 1e-7, 127.0 * LSB, 128.0 * LSB - 1e-7,
               128.0 * LSB, 200.5 * LSB, 254.999 * LSB, 255.0 * LSB, 256.0 * LSB - 1e-7};
    foreach (inputs[index]) convert(inputs[index]);
    check(expected_code(128.0 * LSB - 1e-7, 5'd16) == 8'd127, "reference: 128 LSB less 0.1 uV gives 127");
    check(expected_code(128.0 * LSB, 5'd16) == 8'd128, "reference: 128 LSB gives 128");
    end_case("code_edges");

    // over-range inputs clip
    begin_case();
    apply_reset();
    calibrate(5'd16);
    inputs = '{-0.1, 1.35, 1.2, -1e-6, 1.19};
    foreach (inputs[index]) convert(inputs[index]);
    end_case("over_range");

    // trip just above zero at code 16: the half-step unit must keep 16
    begin_case();
    ideal_comparator();
    step_mv = 4.0;
    raw_mv  = 0.1 - step_mv / 2;
    check(nearest_code() == 5'd16, "reference: trip +0.1 mV at code 16 is nearest zero");
    apply_reset();
    calibrate(5'd16);
    convert(127.5 * LSB);
    end_case("r1_trip_above_zero");

    begin_case();
    raw_mv = -0.1 - step_mv / 2;
    apply_reset();
    calibrate(5'd16);
    convert(127.5 * LSB);
    end_case("r1_trip_below_zero");

    // just past half a step the search moves one code down
    begin_case();
    raw_mv = 2.1 - step_mv / 2;
    apply_reset();
    calibrate(5'd15);
    convert(127.5 * LSB);
    end_case("half_step_above");

    // reach ends saturate at codes 0 and 31
    begin_case();
    step_mv = 2.2;
    raw_mv  = 45.0;
    apply_reset();
    calibrate(5'd0);
    convert(64.5 * LSB);
    raw_mv = -45.0;
    apply_reset();
    calibrate(5'd31);
    convert(64.5 * LSB);
    end_case("reach_ends");

    // d holds the MSB trial through sampling, then 253 right after 2
    begin_case();
    ideal_comparator();
    apply_reset();
    calibrate(5'd16);
    inputs = '{2.5 * LSB, 253.5 * LSB, 2.5 * LSB, 253.5 * LSB, 0.5 * LSB, 255.5 * LSB};
    foreach (inputs[index]) begin
      fork
        convert(inputs[index]);
        begin
          repeat (2) begin
            @(negedge clk);
            check(sample && d == 8'h80, $sformatf("d = %b at the sampling clock's falling edge", d));
          end
        end
      join
    end
    end_case("d_during_sample");

    // majority of five, with the votes forced bit by bit
    begin_case();
    ideal_comparator();
    forced   = 1'b1;
    votes    = '{5'b11000, 5'b00111, 5'b10101, 5'b01010, 5'b11100};
    check(majority_code() == 5'b01101, "reference: majority code of the first vote set");
    apply_reset();
    calibrate(majority_code());
    convert(100.5 * LSB);
    votes = '{5'b11110, 5'b00001, 5'b01101, 5'b10011, 5'b00100};
    apply_reset();
    calibrate(majority_code());
    convert(100.5 * LSB);
    forced = 1'b0;
    end_case("majority_of_five");

    // random offsets, steps, gains and inputs
    begin_case();
    for (int run = 0; run < 24; run++) begin
      raw_mv  = uniform(-30.0, 30.0);
      step_mv = uniform(1.5, 3.6);
      gain    = uniform(0.7, 1.0);
      apply_reset();
      calibrate(nearest_code());
      repeat (6) convert(uniform(-0.02, 1.22));
    end
    end_case("random_seeded");

    // reset in the middle of a conversion, then a new calibration
    begin_case();
    ideal_comparator();
    raw_mv = 7.3;
    apply_reset();
    calibrate(nearest_code());
    convert(33.5 * LSB);
    convert(190.5 * LSB);
    vin = 90.5 * LSB;
    repeat (5) @(posedge clk);
    #1;
    check(!sample && !valid, "mid-conversion state reached");
    apply_reset();
    raw_mv = -11.6;
    calibrate(nearest_code());
    convert(90.5 * LSB);
    convert(12.5 * LSB);
    end_case("reset_mid_conversion");

    // reset in the middle of the search
    begin_case();
    raw_mv = 4.4;
    apply_reset();
    repeat (20) @(posedge clk);
    #1;
    check(!cal_done && trim_search, "mid-calibration state reached");
    apply_reset();
    raw_mv = -3.3;
    calibrate(nearest_code());
    convert(140.5 * LSB);
    end_case("reset_mid_calibration");

    if (empty_cases != 0) failures += empty_cases;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
