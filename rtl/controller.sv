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

  // step counts the clocks of a trim trial or of a conversion (0 to 9).
  // START is only reached from reset and opens the first trial.
  localparam logic [3:0] START = 4'd15;

  typedef struct packed {
    logic [3:0] step;
    logic [2:0] trim_bit;
    logic [1:0] votes;
    logic       sample;
    logic       track;
    logic [7:0] d;
    logic [4:0] trim;
    logic       trim_search;
    logic [7:0] data;
    logic       valid;
    logic       cal_done;
  } state_t;

  // sample is high in reset, so the top switch holds both plates at vcm and
  // clk_cmp stays low until the first trial releases them.
  //
  // Code 15 in reset switches on the bank units that code 16 leaves off. Each
  // unit is thus driven to vdd before the first trial, and none holds the
  // level that the supply ramp left on its node, which moved the first trial's
  // trip point by about 1 mV.
  localparam state_t RESET = '{
      step:        START,
      trim_bit:    3'd4,
      votes:       2'd0,
      sample:      1'b1,
      track:       1'b0,
      d:           8'b1000_0000,
      trim:        5'b01111,
      trim_search: 1'b1,
      data:        8'h00,
      valid:       1'b0,
      cal_done:    1'b0
  };

  // The outputs that reset high are stored inverted, because a set flip-flop
  // of the library takes about 0.6 ns longer from clock to output than a
  // reset one at ss.
  localparam state_t STORED_INVERTED = '{
      sample:      1'b1,
      d:           8'b1000_0000,
      trim:        5'b01111,
      trim_search: 1'b1,
      default:     '0
  };

  // --------------------------------------------------------------------------
  // Next state for a given decision
  // --------------------------------------------------------------------------

  function automatic state_t next_state(input state_t now, input logic decision);
    state_t     next;
    logic [4:0] trial;
    logic       keep;
    logic [7:0] bit_mask;

    next     = now;
    trial    = 5'b00001 << now.trim_bit;
    keep     = (now.votes == 2'd3) || (now.votes == 2'd2 && decision);
    bit_mask = 8'b1000_0000 >> (now.step - 4'd2);

    if (!now.cal_done) begin

      // Offset search, ten clocks a trim bit. The plates are sampled again
      // for one clock before each of the five decisions, so that every vote
      // starts from freshly released plates as a conversion's first decision
      // does. Held plates kept each vote's kickback, which lifted the next
      // four votes by 0.13 to 0.58 mV with the first one's outcome.
      case (now.step)
        4'd0, 4'd2, 4'd4, 4'd6, 4'd8: begin
          next.step   = now.step + 4'd1;
          next.sample = 1'b0;
        end

        4'd1, 4'd3, 4'd5, 4'd7: begin
          next.step   = now.step + 4'd1;
          next.sample = 1'b1;
          if (decision && now.votes != 2'd3) next.votes = now.votes + 2'd1;
        end

        // Fifth decision closes the vote. The last trim bit hands over to
        // conversion at the same edge, so sampling starts at once.
        4'd9: begin
          next.step   = 4'd0;
          next.votes  = 2'd0;
          next.sample = 1'b1;
          next.trim   = (keep ? now.trim : now.trim & ~trial) | (trial >> 1);
          if (now.trim_bit == 3'd0) begin
            next.track       = 1'b1;
            next.trim_search = 1'b0;
            next.cal_done    = 1'b1;
          end else begin
            next.trim_bit = now.trim_bit - 3'd1;
          end
        end

        default: begin
          next.step   = 4'd0;
          next.sample = 1'b1;
          next.trim   = 5'b10000;
        end
      endcase

    end else begin

      // conversion, ten clocks
      next.valid = 1'b0;
      case (now.step)
        4'd0: next.step = 4'd1;

        4'd1: begin
          next.step   = 4'd2;
          next.sample = 1'b0;
          next.track  = 1'b0;
        end

        // d already holds the MSB trial, so the next sample needs no reload
        // at its end and only the phases change at clock 2.
        4'd9: begin
          next.step   = 4'd0;
          next.sample = 1'b1;
          next.track  = 1'b1;
          next.data   = {now.d[7:1], ~decision};
          next.valid  = 1'b1;
          next.d      = 8'b1000_0000;
        end

        // decision = 1 means the trial level is above the input
        default: begin
          next.step = now.step + 4'd1;
          next.d    = (decision ? now.d & ~bit_mask : now.d) | (bit_mask >> 1);
        end
      endcase

    end
    return next;
  endfunction

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  // dec settles about 1 ns before the edge at ss, too late for the vote and
  // bit logic. Both next states are formed from the registers alone, and dec
  // only selects between them in front of the flip-flops it steers.
  localparam state_t STEERED = '{
      votes:   '1,
      d:       '1,
      trim:    '1,
      data:    8'h01,
      default: '0
  };

  state_t state, stored, stored_next, stored_low, stored_high;

  assign stored_low  = next_state(state, 1'b0) ^ STORED_INVERTED;
  assign stored_high = next_state(state, 1'b1) ^ STORED_INVERTED;

  for (genvar index = 0; index < $bits(state_t); index++) begin : next_bits
    if (STEERED[index]) begin : steered
      decision_select select (
          .decision(dec),
          .low_n   (~stored_low[index]),
          .high_n  (~stored_high[index]),
          .chosen  (stored_next[index])
      );
    end else begin : settled
      assign stored_next[index] = stored_low[index];
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) stored <= RESET ^ STORED_INVERTED;
    else          stored <= stored_next;
  end

  assign state = stored ^ STORED_INVERTED;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign sample      = state.sample;
  assign track       = state.track;
  assign d           = state.d;
  assign trim        = state.trim;
  assign trim_search = state.trim_search;
  assign data        = state.data;
  assign valid       = state.valid;
  assign cal_done    = state.cal_done;

endmodule

// ============================================================================
// Decision select
// ============================================================================

// The mux is kept as a module of its own. Flattened, synthesis would merge it
// into the logic ahead of it or turn it into a flip-flop enable, and either
// puts gates between dec and the flip-flop. Both inputs come in inverted
// because the library's inverting mux is about 0.3 ns faster from its select
// input at ss than the plain one.
(* keep_hierarchy *)
module decision_select (
    input  logic decision,
    input  logic low_n,
    input  logic high_n,
    output logic chosen
);

  assign chosen = ~(decision ? high_n : low_n);

endmodule
