// Always-on standby control: logic clock, standby synchroniser, clock gate and analog power order.
module always_on #(
  parameter int HOLD_CYCLES  = 4,   // reference cycles between the hold and the analog power
  parameter int BIAS_CYCLES  = 48   // reference cycles for the bias to settle within 0.5 %
) (
  input  logic refclk,
  input  logic rst_n,
  input  logic standby,
  input  logic wake_ack,
  output logic clk78_free,
  output logic clk78,
  output logic standby_active,
  output logic analog_en,
  output logic hold_force,
  output logic wake
);

  // LOGIC CLOCK
  clock_divider divide (.refclk(refclk), .rst_n(rst_n), .clk78(clk78_free));

  // STANDBY SYNCHRONISER
  logic [1:0] standby_sync;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)
      standby_sync <= '0;
    else
      standby_sync <= {standby_sync[0], standby};

  // POWER ORDER
  typedef enum logic [2:0] {RUN, HOLD, OFF, START, CLOSE} phase_t;

  phase_t     phase;
  logic [5:0] cycles;
  logic       clock_enable;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      phase        <= RUN;
      cycles       <= '0;
      clock_enable <= 1'b1;
      analog_en    <= 1'b1;
      hold_force   <= 1'b0;
      wake         <= 1'b0;
    end else begin
      if (wake_ack)
        wake <= 1'b0;

      case (phase)
        // The code freezes with the hold, so the DAC drives a steady level while the switch opens.
        RUN:
          if (standby_sync[1]) begin
            phase        <= HOLD;
            cycles       <= '0;
            hold_force   <= 1'b1;
            clock_enable <= 1'b0;
          end

        HOLD:
          if (cycles == 6'(HOLD_CYCLES - 1)) begin
            phase     <= OFF;
            analog_en <= 1'b0;
          end else
            cycles <= cycles + 1'b1;

        OFF:
          if (!standby_sync[1]) begin
            phase     <= START;
            cycles    <= '0;
            analog_en <= 1'b1;
          end

        START:
          if (standby_sync[1]) begin
            phase     <= OFF;
            analog_en <= 1'b0;
          end else if (cycles == 6'(BIAS_CYCLES - 1)) begin
            phase      <= CLOSE;
            cycles     <= '0;
            hold_force <= 1'b0;
          end else
            cycles <= cycles + 1'b1;

        CLOSE:
          if (standby_sync[1]) begin
            phase      <= OFF;
            analog_en  <= 1'b0;
            hold_force <= 1'b1;
          end else if (cycles == 6'(HOLD_CYCLES - 1)) begin
            phase        <= RUN;
            clock_enable <= 1'b1;
            wake         <= 1'b1;
          end else
            cycles <= cycles + 1'b1;

        default:
          phase <= RUN;
      endcase
    end

  // Standby counts as active until the logic has taken the wake-up, so a lock
  // flag frozen before standby never shows.
  assign standby_active = phase != RUN || wake;

  // CLOCK GATE
  clock_gate gate (.clk(clk78_free), .rst_n(rst_n), .enable(clock_enable), .gated(clk78));

endmodule
