// Glitch-free latch clock gate for the logic clock.
module clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  always_latch
    if (!rst_n)
      enable_latched = 1'b0;
    else if (!clk)
      enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
