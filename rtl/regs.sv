// Register port with readback and the retained loop state.
module regs #(
  parameter int FRACTION = 12,
  parameter int WIDTH    = 6 + FRACTION
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              standby_active,
  input  logic              write,
  input  logic [4:0]        address,
  input  logic [15:0]       write_data,
  output logic [15:0]       read_data,

  // updates from the loop
  input  logic              band_load,
  input  logic [5:0]        band_value,
  input  logic              alignment_load,
  input  logic [3:0]        offset_value,
  input  logic              phase_value,
  input  logic              tdc_count_load,
  input  logic [6:0]        tdc_count_value,
  input  logic              valid_set,
  input  logic              valid_clear,

  // read-only inputs
  input  logic [15:0]       status,
  input  logic [WIDTH-1:0]  integrator,
  input  logic [FRACTION-1:0] residue,
  input  logic [12:0]       last_count,
  input  logic signed [11:0] d_sum,

  // register fields
  output logic              rerun,
  output logic              manual,
  output logic              manual_inj_en,
  output logic              manual_hold,
  output logic              manual_div_reset,
  output logic              manual_div_arm,
  output logic              manual_track,
  output logic              manual_freeze,
  output logic [5:0]        band,
  output logic              integrator_write,
  output logic [WIDTH-1:0]  integrator_value,
  output logic [3:0]        swallow_offset,
  output logic              lock_phase,
  output logic              codes_valid,
  output logic signed [7:0] window_offset,
  output logic [7:0]        count_gain,
  output logic [6:0]        tdc_count,
  output logic [1:0]        pw_acquire,
  output logic [1:0]        pw_track
);

  // ADDRESS MAP
  localparam logic [4:0] CONTROL        = 5'h00;
  localparam logic [4:0] STATUS         = 5'h01;
  localparam logic [4:0] BAND           = 5'h02;
  localparam logic [4:0] INTEGRATOR     = 5'h03;
  localparam logic [4:0] RESIDUE        = 5'h04;
  localparam logic [4:0] SWALLOW_OFFSET = 5'h05;
  localparam logic [4:0] LOCK_PHASE     = 5'h06;
  localparam logic [4:0] WINDOW_OFFSET  = 5'h07;
  localparam logic [4:0] COUNT_GAIN     = 5'h08;
  localparam logic [4:0] TDC_COUNT      = 5'h09;
  localparam logic [4:0] PULSE_WIDTH    = 5'h0a;
  localparam logic [4:0] LAST_COUNT     = 5'h0b;
  localparam logic [4:0] D_SUM          = 5'h0c;

  // Writes are dropped while standby is entered or left, so the retained state
  // never sees a half-powered port.
  logic accept;

  assign accept = write && !standby_active;

  // WRITABLE FIELDS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rerun            <= 1'b0;
      manual           <= 1'b0;
      manual_inj_en    <= 1'b0;
      manual_hold      <= 1'b0;
      manual_div_reset <= 1'b1;
      manual_div_arm   <= 1'b0;
      manual_track     <= 1'b0;
      manual_freeze    <= 1'b0;
      band             <= 6'd0;          // every bank switch closed through power-up
      integrator_write <= 1'b0;
      integrator_value <= '0;
      swallow_offset   <= '0;
      lock_phase       <= 1'b0;
      codes_valid      <= 1'b0;
      window_offset    <= '0;
      count_gain       <= 8'd48;
      tdc_count        <= 7'd27;
      pw_acquire       <= 2'd0;
      pw_track         <= 2'd0;
    end else begin
      rerun            <= 1'b0;
      integrator_write <= 1'b0;

      // loop updates
      if (band_load)
        band <= band_value;
      if (alignment_load) begin
        swallow_offset <= offset_value;
        lock_phase     <= phase_value;
      end
      if (tdc_count_load)
        tdc_count <= tdc_count_value;
      // A cold start clears the stored swallow offset with the codes, because
      // the release from reset state 5 needs none and a retry's offset puts A
      // a period late at the next alignment.
      if (valid_clear)
        codes_valid <= 1'b0;
      else if (valid_set)
        codes_valid <= 1'b1;

      // port writes
      if (accept)
        case (address)
          CONTROL: begin
            rerun            <= write_data[0];
            manual           <= write_data[1];
            manual_inj_en    <= write_data[2];
            manual_hold      <= write_data[3];
            manual_div_reset <= write_data[4];
            manual_div_arm   <= write_data[5];
            manual_track     <= write_data[6];
            manual_freeze    <= write_data[7];
          end
          BAND:           band <= write_data[5:0];
          INTEGRATOR: begin
            integrator_value <= {write_data, {(WIDTH - 16){1'b0}}};
            integrator_write <= 1'b1;
          end
          SWALLOW_OFFSET: swallow_offset <= write_data[3:0];
          LOCK_PHASE:     lock_phase <= write_data[0];
          WINDOW_OFFSET:  window_offset <= write_data[7:0];
          COUNT_GAIN:     count_gain <= write_data[7:0];
          TDC_COUNT:      tdc_count <= write_data[6:0];
          PULSE_WIDTH: begin
            pw_acquire <= write_data[1:0];
            pw_track   <= write_data[3:2];
          end
          default: ;
        endcase
    end

  // READBACK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      read_data <= '0;
    else
      case (address)
        CONTROL:        read_data <= {8'd0, manual_freeze, manual_track, manual_div_arm, manual_div_reset,
                                      manual_hold, manual_inj_en, manual, 1'b0};
        STATUS:         read_data <= status;
        BAND:           read_data <= {10'd0, band};
        INTEGRATOR:     read_data <= integrator[WIDTH-1:WIDTH-16];
        RESIDUE:        read_data <= 16'(residue);
        SWALLOW_OFFSET: read_data <= {12'd0, swallow_offset};
        LOCK_PHASE:     read_data <= {15'd0, lock_phase};
        WINDOW_OFFSET:  read_data <= {{8{window_offset[7]}}, window_offset};
        COUNT_GAIN:     read_data <= {8'd0, count_gain};
        TDC_COUNT:      read_data <= {9'd0, tdc_count};
        PULSE_WIDTH:    read_data <= {12'd0, pw_track, pw_acquire};
        LAST_COUNT:     read_data <= {3'd0, last_count};
        D_SUM:          read_data <= 16'(d_sum);
        default:        read_data <= '0;
      endcase

endmodule
