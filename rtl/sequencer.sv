// Start-up, calibration, lock and standby sequence of the loop.
module sequencer #(
  parameter int BIAS_CYCLES   = 24,   // logic cycles, 0.3 us for the bias after reset
  parameter int ACQUIRE_LIMIT = 255,  // logic cycles in the acquire gear before a recount
  parameter int PLACE_LIMIT   = 8     // placements without a lock before calibration fails
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       wake,
  output logic       wake_ack,
  input  logic       manual,
  input  logic       rerun,
  input  logic       codes_valid,
  input  logic       reference_lost,

  input  logic       search_done,
  input  logic       pretune_done,
  input  logic       pretune_fail,
  input  logic       pretune_clipped,
  input  logic       align_done,
  input  logic       align_fail,
  input  logic       slip,
  input  logic       locked,
  input  logic       mean_high,
  input  logic       range_hit,

  output logic [3:0] state,
  output logic       search_start,
  output logic       pretune_start,
  output logic       pretune_single,
  output logic       align_start,
  output logic       integrator_centre,
  output logic       alignment_load,
  output logic       valid_set,
  output logic       valid_clear,
  output logic       searching,
  output logic       injecting,
  output logic       aligning,
  output logic       running,
  output logic       track,
  output logic       detect_enable,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       out_of_range,
  output logic       calibration_failed
);

  // STATES
  localparam logic [3:0] BIAS    = 4'd0;
  localparam logic [3:0] SEARCH  = 4'd1;
  localparam logic [3:0] PRETUNE = 4'd2;
  localparam logic [3:0] PLACE   = 4'd3;
  localparam logic [3:0] ALIGN   = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] LOCKED  = 4'd6;
  localparam logic [3:0] RANGE   = 4'd7;
  localparam logic [3:0] FAILED  = 4'd8;
  localparam logic [3:0] MANUAL  = 4'd9;

  logic [7:0] cycles;
  logic [3:0] placements;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= BIAS;
      cycles             <= '0;
      placements         <= '0;
      wake_ack           <= 1'b0;
      search_start       <= 1'b0;
      pretune_start      <= 1'b0;
      pretune_single     <= 1'b0;
      align_start        <= 1'b0;
      integrator_centre  <= 1'b0;
      alignment_load     <= 1'b0;
      valid_set          <= 1'b0;
      valid_clear        <= 1'b0;
      lock               <= 1'b0;
      loss_of_lock       <= 1'b0;
      out_of_range       <= 1'b0;
      calibration_failed <= 1'b0;
    end else begin
      wake_ack          <= 1'b0;
      search_start      <= 1'b0;
      pretune_start     <= 1'b0;
      align_start       <= 1'b0;
      integrator_centre <= 1'b0;
      alignment_load    <= 1'b0;
      valid_set         <= 1'b0;
      valid_clear       <= 1'b0;

      if (manual) begin
        state <= MANUAL;
        lock  <= 1'b0;
        if (wake)
          wake_ack <= 1'b1;

      // Standby with the codes valid relocks from a count, otherwise it starts cold.
      end else if (wake || rerun || state == MANUAL) begin
        wake_ack <= wake;
        lock     <= 1'b0;
        cycles   <= '0;
        if (wake && codes_valid && state != MANUAL) begin
          state          <= PLACE;
          pretune_start  <= 1'b1;
          pretune_single <= 1'b1;
        end else begin
          state              <= SEARCH;
          search_start       <= 1'b1;
          integrator_centre  <= 1'b1;
          valid_clear        <= 1'b1;
          placements         <= '0;
          loss_of_lock       <= 1'b0;
          out_of_range       <= 1'b0;
          calibration_failed <= 1'b0;
        end

      end else case (state)
        BIAS:
          if (cycles == 8'(BIAS_CYCLES - 1)) begin
            state             <= SEARCH;
            search_start      <= 1'b1;
            integrator_centre <= 1'b1;
            valid_clear       <= 1'b1;
          end else
            cycles <= cycles + 1'b1;

        SEARCH:
          if (search_done) begin
            state          <= PRETUNE;
            pretune_start  <= 1'b1;
            pretune_single <= 1'b0;
          end

        PRETUNE:
          if (pretune_fail)
            state <= FAILED;
          else if (pretune_done) begin
            state       <= ALIGN;
            align_start <= 1'b1;
          end

        PLACE:
          if (pretune_done) begin
            if (pretune_clipped) begin
              state        <= RANGE;
              out_of_range <= 1'b1;
              loss_of_lock <= 1'b1;
            end else begin
              state       <= ALIGN;
              align_start <= 1'b1;
            end
          end

        ALIGN:
          if (align_fail)
            state <= FAILED;
          else if (align_done) begin
            state          <= ACQUIRE;
            alignment_load <= 1'b1;
            cycles         <= '0;
          end

        ACQUIRE:
          if (range_hit) begin
            state        <= RANGE;
            out_of_range <= 1'b1;
            loss_of_lock <= 1'b1;
          end else if (slip || reference_lost || cycles == 8'(ACQUIRE_LIMIT)) begin
            if (placements == 4'(PLACE_LIMIT - 1))
              state <= FAILED;
            else begin
              state          <= PLACE;
              placements     <= placements + 1'b1;
              pretune_start  <= 1'b1;
              pretune_single <= 1'b1;
            end
          end else if (locked) begin
            state        <= LOCKED;
            lock         <= 1'b1;
            loss_of_lock <= 1'b0;
            valid_set    <= 1'b1;
            placements   <= '0;
          end else
            cycles <= cycles + 1'b1;

        LOCKED:
          if (range_hit) begin
            state        <= RANGE;
            lock         <= 1'b0;
            out_of_range <= 1'b1;
            loss_of_lock <= 1'b1;
          end else if (slip || mean_high || reference_lost) begin
            state          <= PLACE;
            lock           <= 1'b0;
            loss_of_lock   <= 1'b1;
            pretune_start  <= 1'b1;
            pretune_single <= 1'b1;
          end

        FAILED:
          calibration_failed <= 1'b1;

        default: ;
      endcase
    end

  // CONTROLS BY STATE
  assign searching     = state == SEARCH;
  assign aligning      = state == ALIGN;
  assign injecting     = state == ALIGN || state == ACQUIRE || state == LOCKED || state == RANGE;
  assign running       = state == SEARCH || state == PRETUNE || state == PLACE || state == FAILED;
  assign track         = state == LOCKED || state == RANGE;
  assign detect_enable = state == ACQUIRE || state == LOCKED;

endmodule
