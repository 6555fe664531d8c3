* One ammeter a block on each supply gives the bias and DAC power apart.
va_bias vdda a_bias 0
vd_bias vddd d_bias 0
va_dac vdda a_dac 0
vd_dac vddd d_dac 0

* CONTROL DRIVERS
* Two kit inverters on vddd give en, hold and the code bits real edges.
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32)}
.subckt driver in out vlogic vss
xa mid in vlogic vss sg13g2_inv_1
xb out mid vlogic vss sg13g2_inv_1
.ends
vs0 s0 0 {vddd*b0}
vs1 s1 0 {vddd*b1}
vs2 s2 0 {vddd*b2}
vs3 s3 0 {vddd*b3}
vs4 s4 0 {vddd*b4}
vs5 s5 0 {vddd*b5}
xd0 s0 code0 vddd 0 driver
xd1 s1 code1 vddd 0 driver
xd2 s2 code2 vddd 0 driver
xd3 s3 code3 vddd 0 driver
xd4 s4 code4 vddd 0 driver
xd5 s5 code5 vddd 0 driver
xdh shold hold vddd 0 driver
xde sen en vddd 0 driver

* BIAS
xbias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac a_bias d_bias 0 bias

* BLOCK INPUT LOADS
* Each ibias pin other than the DAC's ends in a diode-connected npn13G2 with
* a 1.5 kohm rppd emitter resistor, as in the bias testbench.
.subckt ibias_load pin vss
vsense pin sense 0
xq sense sense emitter vss npn13G2 Nx=1
xr emitter vss vss rppd w=0.5u l=2.9u
.ends ibias_load
xl1 ib_ring 0 ibias_load
xl2 ib_buf 0 ibias_load
xl3 ib_pg 0 ibias_load
xl4 ib_div 0 ibias_load
xl5 ib_en 0 ibias_load

* DAC AND TUNE STAGE
vsense_dac ib_dac dac_in 0
xdac code0 code1 code2 code3 code4 code5 hold dac_in en vtune a_dac d_dac 0 dac
xtune 0 vtune 0 0 sg13_hv_nmos w=10u l=0.5u m=4              $ the ring's tune stage gates
xwire vtune 0 cparasitic c=10f                                $ about 100 um of route to the ring
