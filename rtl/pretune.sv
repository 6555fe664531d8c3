// Places the ring at the lock window's centre from 32-cycle ring counts before injection.
module pretune #(
  parameter int TARGET    = 512,    // ring cycles in 32 reference cycles at 16 fref
  parameter int SETTLE    = 24,     // logic cycles for the DAC filter, about seven time constants
  parameter int MAX_STEPS = 12,
  parameter int FRACTION  = 12,
  parameter int WIDTH     = 6 + FRACTION
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              single,        // one count, then the placement (wake-up and slip)
  input  logic              count_done,
  input  logic [12:0]       count,
  input  logic [WIDTH-1:0]  integrator,
  input  logic [7:0]        gain,          // DAC codes per count of error, 4 fraction bits
  input  logic signed [7:0] offset,        // DAC codes from the null to the window's centre
  output logic              count_start,
  output logic              load,
  output logic [WIDTH-1:0]  preset,
  output logic              clipped,
  output logic              done,
  output logic              fail
);

  localparam logic signed [31:0] TOP = 32'(63) <<< FRACTION;

  typedef enum logic [2:0] {IDLE, COUNTING, MOVE, SETTLING, CENTRE} phase_t;

  phase_t     phase;
  logic       one_shot;
  logic [3:0] steps;
  logic [4:0] wait_cycles;
  logic       last_move;

  // CORRECTION IN INTEGRATOR UNITS
  logic signed [13:0] error;
  logic signed [31:0] correction, centre, target, bounded;
  logic               converged, near;

  assign error     = $signed({1'b0, count}) - $signed(14'(TARGET));
  assign converged = error == 14'sd0;
  assign near      = error == 14'sd1 || error == -14'sd1;

  // A count one off moves the DAC by half the gain, because a full step of
  // about one count lets the quantisation flip the ring from side to side.
  assign correction = -((32'(error) * $signed({24'd0, gain})) <<< (FRACTION - 4 - (near && !one_shot ? 1 : 0)));
  assign centre     = 32'(offset) <<< FRACTION;

  always_comb begin
    if (phase == CENTRE)
      target = $signed({14'd0, integrator}) + centre;
    else if (one_shot)
      target = $signed({14'd0, integrator}) + correction + centre;
    else
      target = $signed({14'd0, integrator}) + correction;

    if (target < 0)
      bounded = '0;
    else if (target > TOP)
      bounded = TOP;
    else
      bounded = target;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      one_shot    <= 1'b0;
      steps       <= '0;
      wait_cycles <= '0;
      last_move   <= 1'b0;
      count_start <= 1'b0;
      load        <= 1'b0;
      preset      <= '0;
      clipped     <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      load        <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;

      if (start) begin
        phase       <= COUNTING;
        one_shot    <= single;
        steps       <= '0;
        clipped     <= 1'b0;
        last_move   <= 1'b0;
        count_start <= 1'b1;
      end else case (phase)
        COUNTING:
          if (count_done) begin
            if (!one_shot && converged)
              phase <= CENTRE;
            else if (!one_shot && steps == 4'(MAX_STEPS)) begin
              phase <= IDLE;
              fail  <= 1'b1;
            end else
              phase <= MOVE;
          end

        MOVE: begin
          preset      <= bounded[WIDTH-1:0];
          load        <= 1'b1;
          clipped     <= clipped | (target != bounded);
          last_move   <= one_shot;
          steps       <= steps + 1'b1;
          wait_cycles <= '0;
          phase       <= SETTLING;
        end

        CENTRE: begin
          preset      <= bounded[WIDTH-1:0];
          load        <= 1'b1;
          clipped     <= clipped | (target != bounded);
          last_move   <= 1'b1;
          wait_cycles <= '0;
          phase       <= SETTLING;
        end

        SETTLING:
          if (wait_cycles == 5'(SETTLE - 1)) begin
            if (last_move) begin
              phase <= IDLE;
              done  <= 1'b1;
            end else begin
              phase       <= COUNTING;
              count_start <= 1'b1;
            end
          end else
            wait_cycles <= wait_cycles + 1'b1;

        default: ;
      endcase
    end

endmodule
