// Steps the TDC start dither once a frame in bit-reversed order.
module tdc_dither (
    input  logic       clk,       // the logic clock, once a frame
    input  logic       rst_n,
    input  logic       enable,
    output logic [3:0] dither     // to dith0 to dith3 of the TDC
);

  logic [3:0] frame;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) frame <= '0;
    else if (!enable) frame <= '0;
    else frame <= frame + 4'd1;

  // Read reversed, the counter's low bit moves the start by half a count, so
  // every run of frames spreads its starts evenly over the count.
  assign dither = {frame[0], frame[1], frame[2], frame[3]};

endmodule
