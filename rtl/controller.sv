// ============================================================================
// controller.sv    SAR sequencer and comparator offset search
// ============================================================================

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       sample,
    output logic       track,
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       trim_search,
    output logic [7:0] data,
    output logic       valid,
    output logic       cal_done
);

  // --------------------------------------------------------------------------
  // Reset synchronizer
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Sequencer state
  // --------------------------------------------------------------------------

  // step counts the clocks of a trim trial (0 to 6) or of a conversion (0 to
  // 9). START is only reached from reset and opens the first trial.
  localparam logic [3:0] START = 4'd15;

  logic [3:0] step;
  logic [2:0] trim_bit;
  logic [1:0] votes;

  logic [4:0] trial;
  logic       keep;
  logic [7:0] bit_mask;

  assign trial    = 5'b00001 << trim_bit;
  assign keep     = (votes == 2'd3) || (votes == 2'd2 && dec);
  assign bit_mask = 8'b1000_0000 >> (step - 4'd2);

  // sample is high in reset, so the top switch holds both plates at vcm and
  // clk_cmp stays low until the first trial releases them.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step        <= START;
      trim_bit    <= 3'd4;
      votes       <= 2'd0;
      sample      <= 1'b1;
      track       <= 1'b0;
      d           <= 8'b1000_0000;
      trim        <= 5'b00000;
      trim_search <= 1'b1;
      data        <= 8'h00;
      valid       <= 1'b0;
      cal_done    <= 1'b0;
    end else if (!cal_done) begin

      // offset search, seven clocks a trim bit
      case (step)
        4'd0: step <= 4'd1;

        4'd1: begin
          step   <= 4'd2;
          sample <= 1'b0;
        end

        4'd2, 4'd3, 4'd4, 4'd5: begin
          step <= step + 4'd1;
          if (dec && votes != 2'd3) votes <= votes + 2'd1;
        end

        // Fifth decision closes the vote. The last trim bit hands over to
        // conversion at the same edge, so sampling starts at once.
        4'd6: begin
          step   <= 4'd0;
          votes  <= 2'd0;
          sample <= 1'b1;
          trim   <= (keep ? trim : trim & ~trial) | (trial >> 1);
          if (trim_bit == 3'd0) begin
            track       <= 1'b1;
            trim_search <= 1'b0;
            cal_done    <= 1'b1;
          end else begin
            trim_bit <= trim_bit - 3'd1;
          end
        end

        default: begin
          step   <= 4'd0;
          sample <= 1'b1;
          trim   <= 5'b10000;
        end
      endcase

    end else begin

      // conversion, ten clocks
      valid <= 1'b0;
      case (step)
        4'd0: step <= 4'd1;

        4'd1: begin
          step   <= 4'd2;
          sample <= 1'b0;
          track  <= 1'b0;
        end

        // d already holds the MSB trial, so the next sample needs no reload
        // at its end and only the phases change at clock 2.
        4'd9: begin
          step   <= 4'd0;
          sample <= 1'b1;
          track  <= 1'b1;
          data   <= {d[7:1], ~dec};
          valid  <= 1'b1;
          d      <= 8'b1000_0000;
        end

        // dec = 1 means the trial level is above the input
        default: begin
          step <= step + 4'd1;
          d    <= (dec ? d & ~bit_mask : d) | (bit_mask >> 1);
        end
      endcase

    end
  end

endmodule
