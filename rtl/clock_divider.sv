// Divides the reference clock by two into the loop logic clock.
module clock_divider (
  input  logic refclk,
  input  logic rst_n,
  output logic clk78
);

  // The first reference edge after reset is the odd one, so clk78 rises on odd edges.
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)
      clk78 <= 1'b0;
    else
      clk78 <= ~clk78;

endmodule
