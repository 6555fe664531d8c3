// Forms the period difference D from the TDC captures and dumps its sum in the slow gear.
module correlator #(
  parameter int DUMP_LOG2 = 4,
  parameter int SUM_WIDTH = 7 + DUMP_LOG2
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        slow,
  input  logic                        admit,
  input  logic [9:0]                  capa,
  input  logic [9:0]                  capb,
  output logic signed [6:0]           d,
  output logic                        d_valid,
  output logic [6:0]                  length,
  output logic signed [SUM_WIDTH-1:0] sum,
  output logic                        dump
);

  localparam int MODULUS = 112;

  logic [6:0] count_a, count_b, count_b_prev;
  logic       primed;

  tdc_decode decode_a (.raw(capa), .count(count_a));
  tdc_decode decode_b (.raw(capb), .count(count_b));

  // WINDOW LENGTHS MODULO 112
  logic signed [8:0] length_a, length_b, difference, wrapped;

  always_comb begin
    length_a = $signed({2'b00, count_a}) - $signed({2'b00, count_b_prev});
    if (length_a < 0)
      length_a = length_a + MODULUS;
    length_b = $signed({2'b00, count_b}) - $signed({2'b00, count_a});
    if (length_b < 0)
      length_b = length_b + MODULUS;

    difference = length_a - length_b;
    wrapped = difference;
    if (difference >= MODULUS / 2)
      wrapped = difference - MODULUS;
    else if (difference < -(MODULUS / 2))
      wrapped = difference + MODULUS;
  end

  assign length = length_b[6:0];

  // A capture the decode rejects (count 127) drops its frames instead of adding a false D.
  logic garbled;

  assign garbled = (count_a >= MODULUS) || (count_b >= MODULUS) || (count_b_prev >= MODULUS);

  // PER-CYCLE D
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_b_prev <= '0;
      primed       <= 1'b0;
      d            <= '0;
      d_valid      <= 1'b0;
    end else begin
      count_b_prev <= count_b;
      primed       <= 1'b1;
      d            <= primed && !garbled ? wrapped[6:0] : 7'sd0;
      d_valid      <= primed && !garbled;
    end

  // ACCUMULATE AND DUMP
  logic [DUMP_LOG2-1:0]        frame;
  logic signed [SUM_WIDTH-1:0] accumulator;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      frame       <= '0;
      accumulator <= '0;
      sum         <= '0;
      dump        <= 1'b0;
    end else if (!slow) begin
      frame       <= '0;
      accumulator <= '0;
      dump        <= 1'b0;
    end else if (d_valid && admit) begin
      frame <= frame + 1'b1;
      if (&frame) begin
        sum         <= accumulator + SUM_WIDTH'(d);
        accumulator <= '0;
        dump        <= 1'b1;
      end else begin
        accumulator <= accumulator + SUM_WIDTH'(d);
        dump        <= 1'b0;
      end
    end else
      dump <= 1'b0;

endmodule
