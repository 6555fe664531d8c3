* SUPPLIES
* One zero-volt ammeter a block on each supply gives the IP's power by block,
* and the lane loads hang on their own source.
vvdda vdda 0 pwl(0 {supply_start*vdd} {tramp} {vdd})
vvddd vddd 0 pwl(0 {supply_start*vddd} {tramp} {vddd})
vvlane vdda_lane 0 pwl(0 {supply_start*vdd} {tramp} {vdd})
ven en 0 pwl(0 {supply_start*vddd} {tramp} {vddd})
* The bias, the DAC and the pulse generator come up with the supplies, the
* pulse generator with inj_en low. The other blocks stay in standby until twake
* after the ramp, so that the bias lines, the DAC's mirror, vtune and the
* pulse generator's driver gates have settled when the ring starts (awake=1
* starts every block with the supplies).
vencore en_core 0 pwl(0 {awake*vddd} {tramp+twake} {awake*vddd} {tramp+twake+50p} {vddd})

va_bias vdda a_bias 0
va_ring vdda a_ring 0
va_buf vdda a_buf 0
va_pg vdda a_pg 0
va_div vdda a_div 0
va_en vdda a_en 0
va_dac vdda a_dac 0
vd_bias vddd d_bias 0
vd_refrx vddd d_refrx 0
vd_ring vddd d_ring 0
vd_buf vddd d_buf 0
vd_pg vddd d_pg 0
vd_div vddd d_div 0
vd_en vddd d_en 0
vd_tdc vddd d_tdc 0
vd_dac vddd d_dac 0

* REFERENCE
* 50 ohm source with 50 ps edges, tref sets the phase of the first edge.
* From step_at on, the two trains in series delay every edge by step_size, which
* is the waveform of a reference stepped late (no step with step_size=0).
vref refpulse 0 pulse(0 {vddd} {tref} 50p 50p 3.15n 6.4n)
vsteprise refrise refpulse pulse(0 {-vddd*min(step_size,50p)/50p} {step_at} {max(min(step_size,50p),1p)}
+ {max(min(step_size,50p),1p)} {max(abs(50p-step_size),1p)} 6.4n)
vstepfall refsource refrise pulse(0 {vddd*min(step_size,50p)/50p} {step_at+3.2n} {max(min(step_size,50p),1p)}
+ {max(min(step_size,50p),1p)} {max(abs(50p-step_size),1p)} 6.4n)
rref refsource ref 50

* LOGIC RESET
vlogicrst logic_rst_n 0 pwl(0 0 {trst} 0 {trst+50p} {vddd})

* ANALOG BLOCKS
xbias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac a_bias d_bias 0 bias
xrefrx ref refclk d_refrx 0 refrx
xring band0 band1 band2 band3 band4 band5 vtune inj_b ib_ring en_core s0p s0n s1p s1n s2p s2n s3p s3n a_ring d_ring 0 ring
xphasebuf s0p s0n s1p s1n s2p s2n s3p s3n ib_buf en_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a_buf d_buf 0 phasebuf
xpulsegen refclk pw0 pw1 inj_en ib_pg en inj_b injrep a_pg d_pg 0 pulsegen
xdivider divckp divckn swallow rst arm injrep ib_div en_core d2p d2n d4p d4n d8p d8n d16p d16n a_div d_div 0 divider
xenable d2p d2n d4p d4n d8p d8n d16p d16n ph0 ph4 clk78 injrep rst ib_en en_core en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn a_en d_en 0 enable
xtdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 dith0 dith1 dith2 dith3 dith4 d_tdc 0 tdc
xdac code0 code1 code2 code3 code4 code5 hold ib_dac en vtune a_dac d_dac 0 dac

* RING START
* A short kick starts the ring from its balanced state when it wakes.
ikick s0p 0 pulse(0 {kick} {tramp+twake+0.2n} 20p 20p 60p 1)

* LANE LOADS
* One lane_load stands for the four lane inputs and the route of a phase pair.
xlane0 ph0 ph4 vdda_lane 0 lane_load
xlane1 ph1 ph5 vdda_lane 0 lane_load
xlane2 ph2 ph6 vdda_lane 0 lane_load
xlane3 ph3 ph7 vdda_lane 0 lane_load
