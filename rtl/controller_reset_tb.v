// ============================================================================
// controller_reset_tb.v    reset test of the gate-level controller
// ============================================================================

`timescale 1ns / 1ps

module controller_reset_tb;

  reg        clk;
  reg        rst_n;
  reg        dec;
  wire       sample, track, trim_search, valid, cal_done;
  wire [7:0] d, data;
  wire [4:0] trim;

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
  // Outputs and their reset levels
  // --------------------------------------------------------------------------

  wire [25:0] outputs = {cal_done, valid, data, trim_search, trim, d, track, sample};

  // sample is high in reset: the top switch holds the plates at vcm
  localparam [25:0] RESET_LEVEL = {1'b0, 1'b0, 8'h00, 1'b1, 5'b01111, 8'h80, 1'b0, 1'b1};

  // An output bit counts once, whether it was unknown or at the wrong level
  reg [25:0] bad;
  integer    count;
  integer    index;
  integer    edges;
  integer    done_clock;
  integer    release_clock;

  task check_reset_levels;
    begin
      for (index = 0; index < 26; index = index + 1)
        if (outputs[index] !== RESET_LEVEL[index]) bad[index] = 1'b1;
    end
  endtask

  task check_known;
    begin
      for (index = 0; index < 26; index = index + 1)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bad[index] = 1'b1;
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    bad           = 26'd0;
    done_clock    = -1;
    release_clock = -1;

    // reset asserted at power-up, clock and decision unknown
    clk   = 1'bx;
    dec   = 1'bx;
    rst_n = 1'b0;
    #20;
    check_reset_levels;

    // clock running under reset, decision still unknown
    clk = 1'b0;
    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      check_reset_levels;
    end

    // release between edges, then calibrate and convert
    dec = 1'b0;
    #2 rst_n = 1'b1;
    for (edges = 1; edges <= 100; edges = edges + 1) begin
      #3 clk = 1'b1;
      #2 check_known;
      if (cal_done === 1'b1 && done_clock < 0) done_clock = edges;
      if (sample === 1'b0 && release_clock < 0) release_clock = edges;
      #3 clk = 1'b0;
      #1 dec = ~dec;
      #1;
    end

    // asynchronous assertion in the middle of a conversion, checked before
    // the next edge and after the two unit delays of the synchronizer path
    #3 rst_n = 1'b0;
    #4 check_reset_levels;

    count = 0;
    for (index = 0; index < 26; index = index + 1) count = count + bad[index];
    $display("gate_cal_clocks = %0d", done_clock);
    $display("gate_first_release_clock = %0d", release_clock);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
