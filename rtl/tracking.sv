// Integrates D into the fine-tune code with an acquire gear and a track gear.
module tracking #(
  parameter int FRACTION      = 12,
  parameter int ACQUIRE_SHIFT = 2,   // 2^-2 code per D LSB, every cycle
  parameter int TRACK_SHIFT   = 7,   // 2^-7 code per D LSB, per dumped sum
  parameter int SUM_WIDTH     = 11,
  parameter int WIDTH         = 6 + FRACTION
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        track,
  input  logic                        load,
  input  logic [WIDTH-1:0]            preset,
  input  logic signed [6:0]           d,
  input  logic                        d_valid,
  input  logic signed [SUM_WIDTH-1:0] sum,
  input  logic                        dump,
  output logic [WIDTH-1:0]            value,
  output logic                        out_of_range
);

  localparam logic [WIDTH-1:0] TOP = {6'd63, {FRACTION{1'b0}}};
  localparam int STEP_WIDTH = WIDTH + 2;

  // STEP FOR THE ACTIVE GEAR
  logic signed [STEP_WIDTH-1:0] step, next;
  logic                         update;

  always_comb begin
    if (track) begin
      step   = -(STEP_WIDTH'(sum) <<< (FRACTION - TRACK_SHIFT));
      update = dump;
    end else begin
      step   = -(STEP_WIDTH'(d) <<< (FRACTION - ACQUIRE_SHIFT));
      update = d_valid;
    end
    next = $signed({2'b00, value}) + step;
  end

  // SATURATING INTEGRATOR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      value        <= '0;
      out_of_range <= 1'b0;
    end else if (load) begin
      value        <= preset;
      out_of_range <= 1'b0;
    end else if (update) begin
      if (next < 0) begin
        value        <= '0;
        out_of_range <= 1'b1;
      end else if (next > $signed({2'b00, TOP})) begin
        value        <= TOP;
        out_of_range <= 1'b1;
      end else begin
        value        <= next[WIDTH-1:0];
        out_of_range <= 1'b0;
      end
    end

endmodule
