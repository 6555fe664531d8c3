// Turns a gated-ring TDC capture into a count from 0 to 111.
module tdc_decode (
    input  logic [9:0] raw,
    output logic [6:0] count
);

  logic [6:0] stages;
  logic [3:0] index;
  logic       valid;

  assign stages = raw[6:0];

  // STAGE PATTERN TO PHASE INDEX
  always_comb begin
    valid = 1'b1;
    case (stages)
      7'b0101011: index = 4'd0;
      7'b0101001: index = 4'd1;
      7'b0101101: index = 4'd2;
      7'b0100101: index = 4'd3;
      7'b0110101: index = 4'd4;
      7'b0010101: index = 4'd5;
      7'b1010101: index = 4'd6;
      7'b1010100: index = 4'd7;
      7'b1010110: index = 4'd8;
      7'b1010010: index = 4'd9;
      7'b1011010: index = 4'd10;
      7'b1001010: index = 4'd11;
      7'b1101010: index = 4'd12;
      7'b0101010: index = 4'd13;
      default: begin
        index = 4'd0;
        valid = 1'b0;
      end
    endcase
  end

  // 14 * counter + index never exceeds 111, so no wrap is needed
  assign count = valid ? {4'd0, raw[9:7]} * 7'd14 + {3'd0, index}
                       : 7'd127;

endmodule
