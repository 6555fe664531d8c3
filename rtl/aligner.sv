// Releases the divider on an injection, applies the swallow offset and checks endet.
module aligner #(
  parameter int INJECT_CYCLES = 8,  // logic cycles, 16 injections before the release
  parameter int RELEASE_WAIT  = 4,
  parameter int SETTLE_FRAMES = 3,
  parameter int CHECK_FRAMES  = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       endet,
  input  logic       lock_phase,
  input  logic [3:0] swallow_offset,
  output logic       div_reset,
  output logic       swallow,
  output logic       done,
  output logic       fail,
  output logic       learned_phase,
  output logic [3:0] found_offset
);

  typedef enum logic [2:0] {IDLE, INJECT, RELEASE, SWALLOW, SETTLING, CHECK} phase_t;

  phase_t     phase;
  logic [3:0] wait_cycles;
  logic [3:0] swallows_left;
  logic [3:0] retries;
  logic       first_check;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= IDLE;
      wait_cycles   <= '0;
      swallows_left <= '0;
      retries       <= '0;
      first_check   <= 1'b0;
      div_reset     <= 1'b1;
      swallow       <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      learned_phase <= 1'b0;
      found_offset  <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (start) begin
        phase         <= INJECT;
        wait_cycles   <= '0;
        retries       <= '0;
        div_reset     <= 1'b1;
        swallow       <= 1'b0;
        found_offset  <= swallow_offset;
        swallows_left <= swallow_offset;
      end else case (phase)
        INJECT:
          if (wait_cycles == 4'(INJECT_CYCLES - 1)) begin
            phase       <= RELEASE;
            wait_cycles <= '0;
            div_reset   <= 1'b0;
          end else
            wait_cycles <= wait_cycles + 1'b1;

        RELEASE:
          if (wait_cycles == 4'(RELEASE_WAIT - 1)) begin
            phase       <= SWALLOW;
            wait_cycles <= '0;
          end else
            wait_cycles <= wait_cycles + 1'b1;

        // each swallow is one logic cycle high and one low
        SWALLOW:
          if (swallow)
            swallow <= 1'b0;
          else if (swallows_left != 0) begin
            swallow       <= 1'b1;
            swallows_left <= swallows_left - 1'b1;
          end else begin
            phase       <= SETTLING;
            wait_cycles <= '0;
          end

        SETTLING:
          if (wait_cycles == 4'(SETTLE_FRAMES - 1)) begin
            phase       <= CHECK;
            wait_cycles <= '0;
            first_check <= 1'b1;
          end else
            wait_cycles <= wait_cycles + 1'b1;

        CHECK: begin
          first_check <= 1'b0;
          if (first_check)
            learned_phase <= lock_phase;

          if (!endet || (!first_check && lock_phase != learned_phase)) begin
            // The injection is outside window A: step the windows one ring period and retry.
            if (retries == 4'd15) begin
              phase <= IDLE;
              fail  <= 1'b1;
            end else begin
              phase         <= SWALLOW;
              retries       <= retries + 1'b1;
              swallows_left <= 4'd1;
              found_offset  <= found_offset + 1'b1;
            end
          end else if (wait_cycles == 4'(CHECK_FRAMES - 1)) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else
            wait_cycles <= wait_cycles + 1'b1;
        end

        default: ;
      endcase
    end

endmodule
