// Presets a loop deck through the register port in manual mode and reads the start values back.
module register_driver (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] read_data,
  output logic        write,
  output logic [4:0]  address,
  output logic [15:0] write_data,
  output logic        read_back       // every start value read back unchanged
);

  `include "presets.svh"

  // REGISTER MAP
  localparam logic [4:0] CONTROL     = 5'h00;
  localparam logic [4:0] STATUS      = 5'h01;
  localparam logic [4:0] BAND        = 5'h02;
  localparam logic [4:0] INTEGRATOR  = 5'h03;
  localparam logic [4:0] PULSE_WIDTH = 5'h0a;

  localparam logic [15:0] MANUAL        = 16'h0002;
  localparam logic [15:0] INJECTION     = 16'h0004;
  localparam logic [15:0] HOLD_OPEN     = 16'h0008;
  localparam logic [15:0] DIVIDER_RESET = 16'h0010;
  localparam logic [15:0] DIVIDER_ARM   = 16'h0020;
  localparam logic [15:0] TRACK_GEAR    = 16'h0040;
  localparam logic [15:0] CONTROL_RESET = 16'h0010;

  localparam int CODE_OUT = 4;          // an INTEGRATOR write in cycle 1 reaches the code on edge 4
  localparam int WRITES   = 3;
  localparam int READS    = 3;

  // CONTROL BY CYCLE
  // A CONTROL write presented in cycle n reaches the pins on edge n + 1, so
  // every pin moves on the same logic edge as a preset pin would.
  function automatic logic [15:0] control_at(input int cycle);
    return MANUAL
         | (INJ_EN && cycle >= INJECT_AFTER ? INJECTION : '0)
         | (HOLD || cycle < HOLD_CYCLES || cycle < CODE_OUT ? HOLD_OPEN : '0)
         | (cycle < RELEASE_CYCLES ? DIVIDER_RESET : '0)
         | (ARM ? DIVIDER_ARM : '0)
         | (TRACK_AFTER != 0 && cycle >= TRACK_AFTER ? TRACK_GEAR : '0);
  endfunction

  // START VALUES
  // The integrator goes first, so that its code is out before the hold
  // closes, and the band and the width follow before the first injection can
  // come.
  function automatic logic [4:0] value_address(input int index);
    case (index)
      0:       return INTEGRATOR;
      1:       return BAND;
      default: return PULSE_WIDTH;
    endcase
  endfunction

  function automatic logic [15:0] value_at(input int index);
    case (index)
      0:       return START_INTEGRATOR;
      1:       return {10'd0, START_BAND};
      default: return {12'd0, START_PW, START_PW};
    endcase
  endfunction

  // STATE
  logic [15:0] cycle;
  logic [15:0] control_written, control_wanted;
  logic [1:0]  writes_done, reads_done, asked_index;
  logic        asked, checked, mismatch;
  logic        control_change, writing, reading;

  assign control_wanted = control_at(int'(cycle));
  assign control_change = control_wanted != control_written;
  assign writing        = !control_change && writes_done < WRITES;
  assign reading        = !control_change && !writing && reads_done < READS;
  assign read_back      = checked && !mismatch;

  // PORT
  // A control step takes the port first, then the start values, then the reads.
  always_comb begin
    write      = 1'b0;
    address    = STATUS;
    write_data = '0;
    if (control_change) begin
      write      = 1'b1;
      address    = CONTROL;
      write_data = control_wanted;
    end else if (writing) begin
      write      = 1'b1;
      address    = value_address(int'(writes_done));
      write_data = value_at(int'(writes_done));
    end else if (reading)
      address = value_address(int'(reads_done));
  end

  // SEQUENCE AND READBACK
  // The port registers its read data one cycle after the address, so each read
  // is compared two cycles after it was asked.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle           <= '0;
      control_written <= CONTROL_RESET;
      writes_done     <= '0;
      reads_done      <= '0;
      asked           <= 1'b0;
      asked_index     <= '0;
      checked         <= 1'b0;
      mismatch        <= 1'b0;
    end else begin
      if (cycle != 16'hffff)
        cycle <= cycle + 1'b1;

      if (control_change)
        control_written <= control_wanted;
      if (writing)
        writes_done <= writes_done + 1'b1;

      asked <= reading;
      if (reading) begin
        asked_index <= reads_done;
        reads_done  <= reads_done + 1'b1;
      end

      if (asked) begin
        if (read_data != value_at(int'(asked_index)))
          mismatch <= 1'b1;
        if (asked_index == 2'(READS - 1))
          checked <= 1'b1;
      end
    end

endmodule
