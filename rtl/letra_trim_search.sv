`timescale 1ns / 1ps

module letra_trim_search #(
    parameter int SLICES = 15,
    parameter int BITS = 5,
    parameter int VOTES = 3,
    parameter int SETTLE = 2
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          start,
    input  logic [SLICES:1]               q,
    output logic                          trim_mode,
    output logic                          busy,
    output logic                          done,
    output logic [SLICES:1]               trim_sign,
    output logic [SLICES:1][BITS-1:0]     trim_mag,
    input  logic                          shift,
    input  logic                          capture,
    input  logic                          load,
    input  logic                          sdi,
    output logic                          sdo
);

  localparam int FRAME = SLICES * (BITS + 1);
  localparam int COUNT = $clog2(VOTES + 1);
  localparam int STEP = $clog2(BITS + 1);
  localparam int WAIT = $clog2(SETTLE + 1);

  typedef enum logic [1:0] {IDLE, SETTLING, VOTING, FINISHING} state_t;

  state_t                   state;
  logic [STEP-1:0]          step;
  logic [WAIT-1:0]          wait_count;
  logic [COUNT-1:0]         vote_count;
  logic [SLICES:1][COUNT-1:0] ones;
  logic [SLICES:1]          q_sampled;
  logic [SLICES:1]          decision;
  logic                     start_seen;
  logic [FRAME-1:0]         frame;

  // keep or drop the bit on trial, and try the next one down
  function automatic logic [BITS-1:0] next_magnitude(logic [BITS-1:0] magnitude, logic [STEP-1:0] bit_index,
                                                     logic keep);
    logic [BITS-1:0] trial;
    trial = BITS'(1) << bit_index;
    next_magnitude = keep ? magnitude : magnitude & ~trial;
    if (bit_index != 0) next_magnitude = next_magnitude | (trial >> 1);
  endfunction

  assign busy = state != IDLE;
  assign sdo = frame[FRAME-1];

  // majority of this step's votes, the last one included
  always_comb begin
    for (int k = 1; k <= SLICES; k++) begin
      decision[k] = 2 * (int'(ones[k]) + int'(q_sampled[k])) > VOTES;
    end
  end

  // Q is valid 2.5 ns after the deciding edge, so the register takes it at the next edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_sampled <= '0;
      start_seen <= 1'b0;
    end else begin
      q_sampled <= q;
      start_seen <= start;
    end
  end

  // search: sign first, then magnitude from the top bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      wait_count <= '0;
      vote_count <= '0;
      ones <= '0;
      trim_mode <= 1'b0;
      done <= 1'b0;
      trim_sign <= '0;
      trim_mag <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start && !start_seen) begin
            trim_mode <= 1'b1;
            done <= 1'b0;
            trim_sign <= '0;
            trim_mag <= '0;
            step <= STEP'(BITS);
            wait_count <= WAIT'(SETTLE);
            state <= SETTLING;
          end else if (load) begin
            for (int k = 1; k <= SLICES; k++) begin
              {trim_sign[k], trim_mag[k]} <= frame[(k - 1) * (BITS + 1) +: BITS + 1];
            end
          end
        end

        // a new code or trim mode reaches the latch during the deciding phase, so the next
        // decision is taken under it and the register holds that one an edge later
        SETTLING: begin
          if (wait_count <= 1) begin
            vote_count <= '0;
            ones <= '0;
            state <= VOTING;
          end else begin
            wait_count <= wait_count - 1'b1;
          end
        end

        VOTING: begin
          if (vote_count == COUNT'(VOTES - 1)) begin
            for (int k = 1; k <= SLICES; k++) begin
              if (step == STEP'(BITS)) begin
                trim_sign[k] <= decision[k];
                trim_mag[k] <= BITS'(1) << (BITS - 1);
              end else begin
                trim_mag[k] <= next_magnitude(trim_mag[k], step, decision[k] == trim_sign[k]);
              end
            end
            if (step == 0) begin
              state <= FINISHING;
            end else begin
              step <= step - 1'b1;
              wait_count <= WAIT'(SETTLE);
              state <= SETTLING;
            end
          end else begin
            vote_count <= vote_count + 1'b1;
            for (int k = 1; k <= SLICES; k++) begin
              ones[k] <= ones[k] + COUNT'(q_sampled[k]);
            end
          end
        end

        FINISHING: begin
          trim_mode <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // readout and load frame, slice 15 first, each slice as sign then magnitude from bit 4
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame <= '0;
    end else if (state == FINISHING || (!busy && capture)) begin
      for (int k = 1; k <= SLICES; k++) begin
        frame[(k - 1) * (BITS + 1) +: BITS + 1] <= {trim_sign[k], trim_mag[k]};
      end
    end else if (!busy && shift) begin
      frame <= {frame[FRAME-2:0], sdi};
    end
  end

endmodule
