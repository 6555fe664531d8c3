tuning DAC noise on vtune at one code, fed by the bias block
.include header.spice
.param code=32
.include params.spice
.include cells.spice
.include stdcell.spice

* CODE BITS
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* SUPPLIES
vsupplya vdda 0 {vdd}
vsupplyd vddd 0 {vddd}

* BIAS
.subckt ibias_load pin vss
Xq pin pin emitter vss npn13G2 Nx=1
Xr emitter vss vss rppd w=0.5u l=2.9u $ 1.5 kohm, as the block inputs
.ends ibias_load
xbias en ibring ibbuf ibpg ibdiv iben ibias vdda vddd 0 bias
xlring ibring 0 ibias_load
xlbuf ibbuf 0 ibias_load
xlpg ibpg 0 ibias_load
xldiv ibdiv 0 ibias_load
xlen iben 0 ibias_load

* CODE AND CONTROL DRIVERS
vs0 s0 0 {bit0*vddd}
vs1 s1 0 {bit1*vddd}
vs2 s2 0 {bit2*vddd}
vs3 s3 0 {bit3*vddd}
vs4 s4 0 {bit4*vddd}
vs5 s5 0 {bit5*vddd}
vshold shold 0 0
vsen sen 0 dc {vddd} ac 1
.subckt driver in out vlogic vss
xa mid in vlogic vss sg13g2_inv_1
xb out mid vlogic vss sg13g2_inv_1
.ends
xd0 s0 code0 vddd 0 driver
xd1 s1 code1 vddd 0 driver
xd2 s2 code2 vddd 0 driver
xd3 s3 code3 vddd 0 driver
xd4 s4 code4 vddd 0 driver
xd5 s5 code5 vddd 0 driver
xdh shold hold vddd 0 driver
xde sen en vddd 0 driver

* DAC AND ITS LOAD
xdac code0 code1 code2 code3 code4 code5 hold ibias en vtune vdda vddd 0 dac
xload1 0 vtune 0 0 sg13_hv_nmos w=10u l=0.5u m=4  $ the ring's tune stage gates
xwire vtune 0 cparasitic c=10f                    $ about 100 um of route to the ring

* KLU breaks .noise, so the analysis uses the older solver.
.options sparse
.control
noise v(vtune) vsen dec 10 1e3 1e9
setplot noise1
wrdata dac_noise.txt onoise_spectrum
op
let vtune_v = v(vtune)
print vtune_v
.endc
.end
