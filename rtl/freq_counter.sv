// Counts ring cycles over 32 or 256 reference cycles from the divider's Gray-coded state.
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

  // GRAY DIVCLK COUNT
  logic [9:0] divclk_binary, divclk_gray;

  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) begin
      divclk_binary <= '0;
      divclk_gray   <= '0;
    end else begin
      divclk_binary <= divclk_binary + 1'b1;
      divclk_gray   <= (divclk_binary + 1'b1) ^ ((divclk_binary + 1'b1) >> 1);
    end

  // SAMPLE ON ONE REFCLK EDGE
  // Both Gray words go through the same two flops, so a sample taken during a
  // change reads the old or the new value of one bit and errs by one ring cycle.
  logic [13:0] sampled, settled;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      sampled <= '0;
      settled <= '0;
    end else begin
      sampled <= {divclk_gray, divstate};
      settled <= sampled;
    end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int k = 8; k >= 0; k--)
      binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  logic [9:0] cycles16;
  logic [3:0] state;

  assign cycles16 = gray_to_binary(settled[13:4]);
  assign state    = {settled[3], ^settled[3:2], ^settled[3:1], ^settled[3:0]};
  assign total    = {cycles16, 4'd0} + 14'(4'(state - 4'(DIVCLK_STATE)));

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
