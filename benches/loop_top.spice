* SUPPLIES
* The warm-up run ramps the supplies from zero (supply_start=0) to find the
* latch states that the loop run then takes as its operating-point guess.
vvdda vdda 0 pwl(0 {supply_start*vdd} {tramp} {vdd})
vvddd vddd 0 pwl(0 {supply_start*vddd} {tramp} {vddd})
ven en 0 pwl(0 {supply_start*vddd} {tramp} {vddd})

* REFERENCE
* 50 ohm source with 50 ps edges, tref sets the phase of the first edge.
vref refsource 0 pulse(0 {vddd} {tref} 50p 50p 3.15n 6.4n)
rref refsource ref 50

* LOGIC RESET
vlogicrst logic_rst_n 0 pwl(0 0 2n 0 2.05n {vddd})

* ANALOG BLOCKS
xbias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac vdda vddd 0 bias
xrefrx ref refclk vddd 0 refrx
xring band0 band1 band2 band3 band4 band5 vtune inj_b ib_ring en s0p s0n s1p s1n s2p s2n s3p s3n vdda vddd 0 ring
xphasebuf s0p s0n s1p s1n s2p s2n s3p s3n ib_buf en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vddd 0 phasebuf
xpulsegen refclk pw0 pw1 inj_en ib_pg en inj_b injrep vdda vddd 0 pulsegen
xdivider ph0 ph4 swallow rst arm injrep ib_div en d2p d2n d4p d4n d8p d8n d16p d16n vdda vddd 0 divider
xenable d2p d2n d4p d4n d8p d8n d16p d16n ph0 ph4 clk78 injrep ib_en en en_a en_b divclk endet vdda vddd 0 enable
xtdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 vddd 0 tdc
xdac code0 code1 code2 code3 code4 code5 hold ib_dac en vtune vdda vddd 0 dac

* LANE LOADS
* One lane_load stands for the four lane inputs and the route of a phase pair.
xlane0 ph0 ph4 vdda 0 lane_load
xlane1 ph1 ph5 vdda 0 lane_load
xlane2 ph2 ph6 vdda 0 lane_load
xlane3 ph3 ph7 vdda 0 lane_load

* LOGIC
* d_cosim needs the .model line that the logic build writes (logic_cosim).
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=20p t_fall=20p)
alogicin [refclk logic_rst_n endet capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8
+ capa9 capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9]
+ [l_refclk l_rst_n l_endet l_capa0 l_capa1 l_capa2 l_capa3 l_capa4 l_capa5 l_capa6 l_capa7 l_capa8
+ l_capa9 l_capb0 l_capb1 l_capb2 l_capb3 l_capb4 l_capb5 l_capb6 l_capb7 l_capb8 l_capb9] logic_in
alogic [l_refclk l_rst_n l_endet l_capa0 l_capa1 l_capa2 l_capa3 l_capa4 l_capa5 l_capa6 l_capa7 l_capa8
+ l_capa9 l_capb0 l_capb1 l_capb2 l_capb3 l_capb4 l_capb5 l_capb6 l_capb7 l_capb8 l_capb9]
+ [l_clk78 l_band0 l_band1 l_band2 l_band3 l_band4 l_band5 l_code0 l_code1 l_code2 l_code3 l_code4
+ l_code5 l_pw0 l_pw1 l_inj_en l_hold l_rst l_arm l_swallow l_out_of_range l_d0 l_d1 l_d2
+ l_d3 l_d4 l_d5 l_d6 l_track] null logic_cosim
alogicout [l_clk78 l_band0 l_band1 l_band2 l_band3 l_band4 l_band5 l_code0 l_code1 l_code2 l_code3 l_code4
+ l_code5 l_pw0 l_pw1 l_inj_en l_hold l_rst l_arm l_swallow l_out_of_range l_d0 l_d1 l_d2
+ l_d3 l_d4 l_d5 l_d6 l_track]
+ [clk78 band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4
+ code5 pw0 pw1 inj_en hold rst arm swallow out_of_range corr0 corr1 corr2
+ corr3 corr4 corr5 corr6 track] logic_out
