// Six-step binary band search on 256-cycle ring counts, keeping the nearer bracketing band.
module band_search #(
  parameter int TARGET = 4096,      // ring cycles in 256 reference cycles at 16 fref
  parameter int SETTLE = 4          // logic cycles after a band change
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        count_done,
  input  logic [12:0] count,
  output logic        count_start,
  output logic [5:0]  band,
  output logic        done
);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DECIDE} phase_t;

  phase_t      phase;
  logic [2:0]  bit_index;
  logic [5:0]  best, trial;
  logic [12:0] low_count, high_count;
  logic        have_low, have_high;
  logic [2:0]  wait_cycles;

  // Distances to the target from either side, for the nearer-band choice
  logic [12:0] below, above;

  assign below = 13'(TARGET) - low_count;
  assign above = high_count - 13'(TARGET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      bit_index   <= '0;
      best        <= '0;
      trial       <= '0;
      low_count   <= '0;
      high_count  <= '0;
      have_low    <= 1'b0;
      have_high   <= 1'b0;
      wait_cycles <= '0;
      count_start <= 1'b0;
      band        <= 6'd32;
      done        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;

      if (start) begin
        phase       <= SETTLING;
        bit_index   <= 3'd5;
        best        <= '0;
        trial       <= 6'd32;
        band        <= 6'd32;
        have_low    <= 1'b0;
        have_high   <= 1'b0;
        wait_cycles <= '0;
      end else case (phase)
        SETTLING:
          if (wait_cycles == 3'(SETTLE - 1)) begin
            phase       <= COUNTING;
            count_start <= 1'b1;
          end else
            wait_cycles <= wait_cycles + 1'b1;

        COUNTING:
          if (count_done) begin
            // A count at or under the target is a band at or below 16 fref
            if (count <= 13'(TARGET)) begin
              best      <= trial;
              low_count <= count;
              have_low  <= 1'b1;
            end else begin
              high_count <= count;
              have_high  <= 1'b1;
            end

            wait_cycles <= '0;
            if (bit_index == 0)
              phase <= DECIDE;
            else begin
              phase     <= SETTLING;
              bit_index <= bit_index - 1'b1;
              trial     <= (count <= 13'(TARGET) ? trial : best) | (6'd1 << (bit_index - 1'b1));
              band      <= (count <= 13'(TARGET) ? trial : best) | (6'd1 << (bit_index - 1'b1));
            end
          end

        DECIDE: begin
          // The last rejected trial is always best + 1, so both neighbours were counted.
          if (have_low && have_high && above < below)
            band <= best + 1'b1;
          else
            band <= best;
          phase <= IDLE;
          done  <= 1'b1;
        end

        default: ;
      endcase
    end

endmodule
