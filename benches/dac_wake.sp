* tuning DAC alone: wake-up of its own output with the hold switch open
.include header.spice
.param code=32 twake=20n tstop=0.6u
.include params.spice
.include cells.spice
.include stdcell.spice

* SUPPLIES
vsupplya vdda 0 {vdd}
vsupplyd vddd 0 {vddd}

* BIAS
* Stand-in for the bias block's output mirror, which starts with en. Its own
* settling is left out here, so the run shows the DAC's part of the wake-up.
ibias vdda ibias pwl(0 0 {twake} 0 {twake+1n} 100u)
rbias vdda ibias 10meg

* CODE AND CONTROL DRIVERS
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
vshold shold 0 {vddd}
vsen sen 0 pwl(0 0 {twake} 0 {twake+50p} {vddd})
xd0 s0 code0 vddd 0 driver
xd1 s1 code1 vddd 0 driver
xd2 s2 code2 vddd 0 driver
xd3 s3 code3 vddd 0 driver
xd4 s4 code4 vddd 0 driver
xd5 s5 code5 vddd 0 driver
xdh shold hold vddd 0 driver
xde sen en vddd 0 driver

* DAC AND TUNE STAGE
xdac code0 code1 code2 code3 code4 code5 hold ibias en vtune vdda vddd 0 dac
xload1 0 vtune 0 0 sg13_hv_nmos w=10u l=0.5u m=4
xwire vtune 0 cparasitic c=10f                          $ about 100 um of route to the ring

.options method=trap
.tran 0.2n {tstop} 0 0.2n

.control
run
wrdata dac_wake.txt v(xdac.vdac) v(xdac.pgate)
.endc
.end
