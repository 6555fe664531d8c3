relock_logic and its register driver in d_cosim with still captures
.include header.spice
.include params.spice
.include logic.spice

.csparam half={vddd/2}
vddd vddd 0 {vddd}

* REFERENCE, RESET AND STANDBY
vref refclk 0 pulse(0 {vddd} 1n 50p 50p 3.15n 6.4n)
vrst rst_n 0 pwl(0 0 2n 0 2.05n {vddd})
vstandby standby 0 0

* RING SIDE
* endet high, a steady lock phase and no slip, with the divider state still.
vendet endet 0 {vddd}
vphase lock_phase 0 0
vdivclk divclk 0 0

* CAPTURES
* A and B both at count 17, so D is zero.
vhigh high 0 {vddd}
vlow low 0 0

* BRIDGES
aadc [refclk rst_n standby divclk low low low low endet lock_phase
+ high low high low low high low high low low
+ high low high low low high low high low low low]
+ [d_refclk d_rst_n d_standby d_divclk d_s0 d_s1 d_s2 d_s3 d_endet d_phase
+  d_a0 d_a1 d_a2 d_a3 d_a4 d_a5 d_a6 d_a7 d_a8 d_a9
+  d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_b8 d_b9 d_slip] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

alogic [d_refclk d_rst_n d_standby d_divclk d_s0 d_s1 d_s2 d_s3 d_endet d_phase
+ d_a0 d_a1 d_a2 d_a3 d_a4 d_a5 d_a6 d_a7 d_a8 d_a9
+ d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_b8 d_b9 d_slip]
+ [d_clk78 d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+  d_pw0 d_pw1 d_inj_en d_hold d_rst d_arm d_swallow d_range d_d0 d_d1 d_d2 d_d3 d_d4 d_d5 d_d6 d_track
+  d_lock d_loss d_read_back]
+ null logic_cosim

adac [d_clk78 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_rst d_band0 d_band1 d_band2 d_band3 d_band4 d_band5
+ d_pw0 d_pw1 d_inj_en d_hold d_track d_lock d_read_back]
+ [clk78 code0 code1 code2 code3 code4 code5 rst band0 band1 band2 band3 band4 band5
+ pw0 pw1 inj_en hold track lock read_back] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=20p t_fall=20p)
rclk clk78 0 1meg

* WORDS AS NUMBERS
bcode code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / {vddd}
bband band 0 v = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4) + 32*v(band5)) / {vddd}
bpw pw 0 v = (v(pw0) + 2*v(pw1)) / {vddd}

.tran 10p 1u
.control
run
meas tran clk_rise1 when v(clk78)=half rise=10
meas tran clk_rise2 when v(clk78)=half rise=20
let clk78_mhz = 10 / (clk_rise2 - clk_rise1) / 1e6
print clk78_mhz
meas tran code_mean avg v(code) from=100n to=300n
meas tran band_start find v(band) at=100n
meas tran pw_start find v(pw) at=100n
meas tran hold_close when v(hold)=half fall=1
meas tran inject_start when v(inj_en)=half rise=1
meas tran release when v(rst)=half fall=1
meas tran release_clk find v(clk78) at=release
meas tran read_back_level find v(read_back) at=300n
meas tran lock_level find v(lock) at=1u
meas tran track_level find v(track) at=1u
meas tran code_end avg v(code) from=900n to=1u
print code_mean band_start pw_start hold_close inject_start release release_clk
print read_back_level lock_level track_level code_end
.endc
.end
