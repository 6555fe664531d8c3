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
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 pwl(0 0 1u 0 1.01u {vddd})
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
* Stand-in for the ring's tune stage: gates of hv nmos pairs, about 60 fF.
xload1 0 vtune 0 0 sg13_hv_nmos w=10u l=0.5u m=4

.options method=trap reltol=1e-4
.control
* STATIC TRANSFER
op
let vd = v(vddd)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  foreach src vs0 vs1 vs2 vs3 vs4 vs5
    let level = (rest - 2*floor(rest/2)) * vd
    alter $src dc = $&level
    let rest = floor(rest/2)
  end
  op
  let vt = v(vtune)
  let iv = -i(vsupplya)
  let codeint = code
  echo "vtune_$&codeint = $&vt"
  if code = 32
    echo "dac_current_mid = $&iv"
  end
  let code = code + 1
end

* STEP 31 TO 32
alter vs0 dc = $&vd
alter vs1 dc = $&vd
alter vs2 dc = $&vd
alter vs3 dc = $&vd
alter vs4 dc = $&vd
alter vs5 dc = 0
alter vs5 pwl = [ 0 0 1u 0 1.001u $&vd ]
alter vs0 pwl = [ 0 $&vd 1u $&vd 1.001u 0 ]
alter vs1 pwl = [ 0 $&vd 1u $&vd 1.001u 0 ]
alter vs2 pwl = [ 0 $&vd 1u $&vd 1.001u 0 ]
alter vs3 pwl = [ 0 $&vd 1u $&vd 1.001u 0 ]
alter vs4 pwl = [ 0 $&vd 1u $&vd 1.001u 0 ]
tran 2n 3u
let vstart = v(vtune)[0]
meas tran vfinal find v(vtune) at=2.9u
let target = vstart + 0.632*(vfinal - vstart)
meas tran tcross when v(vtune)=target cross=1
let tau = tcross - 1.0005u
let pole = 1/(2*3.14159265*tau)
echo "step_start = $&vstart"
echo "step_final = $&vfinal"
echo "pole_hz = $&pole"
meas tran supply_avg avg i(vsupplya) from=2u to=3u
.endc
.end
