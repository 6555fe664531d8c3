* tuning DAC: static transfer over all codes, step response of the filter, supply current
.include header.spice
.include params.spice
.include cells.spice
.include stdcell.spice

* SUPPLIES
vsupplya vdda 0 {vdd}
vsupplyd vddd 0 {vddd}
vlogic vlogic 0 {vddd}

* BIAS
* Stand-in for the bias block's output mirror, 100 uA from vdda with 10 Mohm.
ibias vdda ibias 100u
rbias vdda ibias 10meg

* CODE AND CONTROL DRIVERS
* vcode is the code as a voltage for the static sweep. Bench-side sources
* split it into bits, and bit 5 also steps from 0 to 1 at 1 us for the pole.
vcode vcode 0 0
vstep vstep 0 pwl(0 0 1u 0 1.001u {vddd})
.func bit(k) {floor((v(vcode)+0.5)/2**k) - 2*floor((v(vcode)+0.5)/2**(k+1))}
bs0 s0 0 v = {vddd}*bit(0)
bs1 s1 0 v = {vddd}*bit(1)
bs2 s2 0 v = {vddd}*bit(2)
bs3 s3 0 v = {vddd}*bit(3)
bs4 s4 0 v = {vddd}*bit(4)
bs5 s5 0 v = {vddd}*bit(5) + v(vstep)
vshold shold 0 0
vsen sen 0 {vddd}
.subckt driver in out vlogic vss
xa mid in vlogic vss sg13g2_inv_1
xb out mid vlogic vss sg13g2_inv_1
.ends
xd0 s0 code0 vlogic 0 driver
xd1 s1 code1 vlogic 0 driver
xd2 s2 code2 vlogic 0 driver
xd3 s3 code3 vlogic 0 driver
xd4 s4 code4 vlogic 0 driver
xd5 s5 code5 vlogic 0 driver
xdh shold hold vlogic 0 driver
xde sen en vlogic 0 driver

* DAC
xdac code0 code1 code2 code3 code4 code5 hold ibias en vtune vdda vddd 0 dac

* TUNE STAGE LOAD
* Stand-in for the ring's tune stage: four sg13_hv_nmos gates of 10 um by 0.5 um.
xload1 0 vtune 0 0 sg13_hv_nmos w=10u l=0.5u m=4
xwire vtune 0 cparasitic c=10f                          $ about 100 um of route to the ring

.options method=trap reltol=1e-4
.control
* STATIC TRANSFER
dc vcode 0 63 1
let vt = v(vtune)
let steps = vt[1,63] - vt[0,62]
let lsb = (vt[63] - vt[0])/63
let dnl_max = vecmax(steps)/lsb - 1
let dnl_min = vecmin(steps)/lsb - 1
let vzero = vt[0]
let vfull = vt[63]
let imid = -i(vsupplya)[32]
echo "vtune_code0 = $&vzero"
echo "vtune_code63 = $&vfull"
echo "lsb_v = $&lsb"
echo "dnl_max_lsb = $&dnl_max"
echo "dnl_min_lsb = $&dnl_min"
echo "supply_code32 = $&imid"
let vbias = v(ibias)[32]
echo "ibias_pin_v = $&vbias"
wrdata dac_static.txt v(vtune)

* STEP 0 TO 32
tran 2n 3u
let vstart = v(vtune)[0]
meas tran vfinal find v(vtune) at=2.9u
let target = vstart + 0.632*(vfinal - vstart)
meas tran tcross when v(vtune)=$&target cross=1
let tau = tcross - 1.0005e-6
let pole = 1/(2*3.14159265*tau)
echo "step_start = $&vstart"
echo "step_final = $&vfinal"
echo "pole_hz = $&pole"
.endc
.end
