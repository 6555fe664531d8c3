// First-order delta-sigma modulator from the integrator value to the DAC code.
module dsm #(
  parameter int FRACTION = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [5+FRACTION:0]   value,
  output logic [5:0]            code,
  output logic [FRACTION-1:0]   accumulator
);

  logic [FRACTION:0]   total;
  logic [5:0]          whole;

  assign total = {1'b0, accumulator} + {1'b0, value[FRACTION-1:0]};
  assign whole = value[5+FRACTION:FRACTION];

  // The integrator never exceeds 63.0, so a carry never meets a whole part of 63.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      code        <= '0;
    end else begin
      accumulator <= total[FRACTION-1:0];
      code        <= whole + {5'd0, total[FRACTION]};
    end

endmodule
