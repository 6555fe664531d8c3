// Turns a gated-ring TDC capture into a count from 0 to 111.
module tdc_decode (
    input  logic [9:0] raw,
    output logic [6:0] count
);

  logic       clock;  // counter clock, stage 0 through hysteresis
  logic [5:0] stages;
  logic [3:0] index;
  logic       carry;
  logic       valid;
  logic [2:0] counter;

  assign clock  = raw[0];
  assign stages = raw[6:1];

  // STAGES 1 TO 6 AND THE CLOCK TO PHASE INDEX
  // Stage 0 is high from index 0 to 6. A clock still low there means the
  // counter has not yet counted that rise, so the count carries one.
  always_comb begin
    valid = 1'b1;
    carry = 1'b0;
    case (stages)
      6'b010101: index = clock ? 4'd0 : 4'd13;
      6'b010100: begin index = 4'd1; carry = ~clock; end
      6'b010110: begin index = 4'd2; carry = ~clock; end
      6'b010010: begin index = 4'd3; carry = ~clock; end
      6'b011010: begin index = 4'd4; carry = ~clock; end
      6'b001010: begin index = 4'd5; carry = ~clock; end
      6'b101010: index = clock ? 4'd6 : 4'd7;
      6'b101011: index = 4'd8;
      6'b101001: index = 4'd9;
      6'b101101: index = 4'd10;
      6'b100101: index = 4'd11;
      6'b110101: index = 4'd12;
      default: begin
        index = 4'd0;
        valid = 1'b0;
      end
    endcase
  end

  // the counter wraps at 8, so 14 * counter + index never exceeds 111
  assign counter = raw[9:7] + {2'b00, carry};
  assign count   = valid ? {4'd0, counter} * 7'd14 + {3'd0, index}
                         : 7'd127;

endmodule
