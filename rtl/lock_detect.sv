// Flags lock from slip-free frames and the sliding 32-frame mean of D, and flags its loss.
module lock_detect #(
  parameter int CLEAN_FRAMES = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              clear,
  input  logic              frame,
  input  logic signed [6:0] d,
  input  logic              endet,
  input  logic              lock_phase,
  input  logic              phase_slip,
  input  logic              learned_phase,
  input  logic [6:0]        tdc_count,      // window B length in TDC counts, two ring periods
  output logic              slip,
  output logic              locked,
  output logic              mean_high,
  output logic signed [11:0] sum
);

  // SLIP
  // endet and the lock phase are registered on the edge that registers D, so a
  // slip marks exactly the frame whose D it spoils. phase_slip stays high from
  // a lock-phase change until the next alignment raises the divider reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      slip <= 1'b0;
    else
      slip <= enable && (!endet || lock_phase != learned_phase || phase_slip);

  // THRESHOLDS
  // One D count is 800 ps / tdc_count, so about 20 ps to enter and 40 ps to
  // exit are 0.81 and 1.62 tdc_count as sums over 32 frames.
  logic [11:0] enter_limit, exit_limit, magnitude;

  assign enter_limit = 12'((13 * tdc_count) >> 4);
  assign exit_limit  = 12'((26 * tdc_count) >> 4);
  assign magnitude   = sum < 0 ? 12'(-sum) : 12'(sum);

  // SLIDING SUM OF D
  logic [31:0][6:0] history;
  logic [5:0]       filled;
  logic [4:0]       clean;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      filled  <= '0;
      clean   <= '0;
      sum     <= '0;
    end else if (clear || !enable) begin
      history <= '0;
      filled  <= '0;
      clean   <= '0;
      sum     <= '0;
    end else if (frame) begin
      history <= {history[30:0], d};
      sum     <= sum + 12'(d) - 12'($signed(history[31]));
      if (filled != 6'd32)
        filled <= filled + 1'b1;
      if (slip)
        clean <= '0;
      else if (clean != 5'(CLEAN_FRAMES))
        clean <= clean + 1'b1;
    end else if (slip)
      clean <= '0;

  // FLAGS
  assign mean_high = filled == 6'd32 && magnitude > exit_limit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      locked <= 1'b0;
    else if (clear || !enable || slip || mean_high)
      locked <= 1'b0;
    else if (clean == 5'(CLEAN_FRAMES) && filled == 6'd32 && magnitude < enter_limit)
      locked <= 1'b1;

endmodule
