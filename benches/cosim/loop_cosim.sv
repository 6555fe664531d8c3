// Flat-vector wrapper that runs relock_logic and its register driver inside ngspice through d_cosim.
module loop_cosim (
  input  logic [0:30] in,
  output logic [0:31] out
);

  `include "presets.svh"

  // INPUT VECTOR
  logic       refclk, rst_pin, standby, divclk, endet, lock_phase, phase_slip;
  logic [3:0] divstate;
  logic [9:0] capa, capb;

  assign refclk     = in[0];
  assign rst_pin    = in[1];
  assign standby    = in[2];
  assign divclk     = in[3];
  assign endet      = in[8];
  assign lock_phase = in[9];
  assign phase_slip = in[30];

  for (genvar k = 0; k < 4; k++) begin : unpack_state
    assign divstate[k] = in[4 + k];
  end

  for (genvar k = 0; k < 10; k++) begin : unpack_captures
    assign capa[k] = in[10 + k];
    assign capb[k] = in[20 + k];
  end

  // The reset is forced low at 1 ps so that every flop sees a falling edge
  // before the reset pin takes over.
  logic rst_n = 1'b1;

  initial #1 rst_n = 1'b0;

  always @(rst_pin)
    if ($time > 1)
      rst_n = rst_pin;

  // REGISTER DRIVER
  logic        clk78, reg_write, read_back;
  logic [4:0]  reg_address;
  logic [15:0] reg_write_data, reg_read_data;

  register_driver driver (
    .clk(clk78), .rst_n(rst_n), .read_data(reg_read_data), .write(reg_write), .address(reg_address),
    .write_data(reg_write_data), .read_back(read_back)
  );

  // LOGIC
  logic [5:0] band, code;
  logic [1:0] pw;
  logic       hold, inj_en, div_rst, div_arm, swallow, analog_en, lock, loss_of_lock, out_of_range;

  relock_logic #(
    .ACQUIRE_SHIFT(ACQUIRE_SHIFT), .TRACK_SHIFT(TRACK_SHIFT), .DUMP_LOG2(DUMP_LOG2)
  ) logic_top (
    .refclk(refclk), .rst_n(rst_n), .standby(standby),
    .divclk(divclk), .divstate(divstate), .capa(capa), .capb(capb), .endet(endet), .lock_phase(lock_phase),
    .phase_slip(phase_slip),
    .reg_write(reg_write), .reg_address(reg_address), .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data),
    .clk78(clk78), .band(band), .code(code), .hold(hold), .inj_en(inj_en), .pw(pw),
    .div_rst(div_rst), .div_arm(div_arm), .swallow(swallow), .analog_en(analog_en),
    .lock(lock), .loss_of_lock(loss_of_lock), .out_of_range(out_of_range)
  );

  // D and the gear are internal to the logic and are watched by reference.
  logic signed [6:0] d;
  logic              track;

  assign d     = logic_top.d;
  assign track = logic_top.manual ? logic_top.manual_track : logic_top.track_gear;

  // OUTPUT VECTOR
  // Icarus in d_cosim stops advancing with a vector of more than 32 bits, so
  // analog_en, which no loop run uses, stays inside.
  assign out[0] = clk78;
  for (genvar k = 0; k < 6; k++) begin : pack
    assign out[1 + k] = band[k];
    assign out[7 + k] = code[k];
  end
  assign out[13] = pw[0];
  assign out[14] = pw[1];
  assign out[15] = inj_en;
  assign out[16] = hold;
  assign out[17] = div_rst;
  assign out[18] = div_arm;
  assign out[19] = swallow;
  assign out[20] = out_of_range;
  for (genvar k = 0; k < 7; k++) begin : pack_d
    assign out[21 + k] = d[k];
  end
  assign out[28] = track;
  assign out[29] = lock;
  assign out[30] = loss_of_lock;
  assign out[31] = read_back;

endmodule
