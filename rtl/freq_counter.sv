// Counts ring cycles over 32 or 256 reference cycles from two divclk counts and the divider state.
module freq_counter #(
  parameter int DIVCLK_STATE = 8    // divider state entered on the rising edge of divclk
) (
  input  logic        clk,
  input  logic        refclk,
  input  logic        divclk,
  input  logic        rst_n,
  input  logic [3:0]  divstate,
  input  logic        start,
  input  logic        long_window,
  output logic [12:0] count,
  output logic        done,
  output logic [13:0] total
);

  // DIVCLK EDGE COUNTS
  // divstate changes with divclk, but a count changes a flop delay later, so
  // a count is never read near its own edge. The rise count is read while the
  // divider is 4 to 11 states past the rise. The fall word, a copy of the rise
  // count taken on each fall, is read in the other half.
  logic [9:0] rise_binary, rise_gray, fall_gray;

  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray   <= (rise_binary + 1'b1) ^ ((rise_binary + 1'b1) >> 1);
    end

  always_ff @(negedge divclk or negedge rst_n)
    if (!rst_n)
      fall_gray <= '0;
    else
      fall_gray <= rise_gray;

  // SAMPLE ON ONE REFCLK EDGE
  logic [23:0] sampled, settled;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      sampled <= '0;
      settled <= '0;
    end else begin
      sampled <= {rise_gray, fall_gray, divstate};
      settled <= sampled;
    end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int k = 8; k >= 0; k--)
      binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  // COMBINE COUNT AND STATE
  // Before the rise (phase 12 to 15) the fall word equals the rise count, and
  // after it (phase 0 to 3) it is one behind.
  logic [3:0] state, phase;
  logic [9:0] cycles16;
  logic       read_rise;

  assign state     = {settled[3], ^settled[3:2], ^settled[3:1], ^settled[3:0]};
  assign phase     = state - 4'(DIVCLK_STATE);
  assign read_rise = phase[3] ^ phase[2];
  assign cycles16  = read_rise ? gray_to_binary(settled[23:14])
                               : gray_to_binary(settled[13:4]) + 10'(!phase[3]);
  assign total     = {cycles16, phase};

  // WINDOW
  logic [13:0] first;
  logic [6:0]  remaining;
  logic        busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first     <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      count     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        first     <= total;
        remaining <= long_window ? 7'd127 : 7'd15;
        busy      <= 1'b1;
      end else if (busy) begin
        if (remaining == 0) begin
          count <= 13'(total - first);
          done  <= 1'b1;
          busy  <= 1'b0;
        end else
          remaining <= remaining - 1'b1;
      end
    end

endmodule
