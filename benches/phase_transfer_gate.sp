phase transfer of the injection: ring, buffers and lane loads, switch gate from a rail-to-rail source
.include header.spice
.param band=35 vtune=1.48 tstop=30n tmax=8p iring=100u ibuf=100u
.include params.spice
.include cells.spice
.include lane_load.spice
.csparam tstop={tstop}
.csparam tmax={tmax}

* BAND BITS
.param bit0={floor(band/1)-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
.param bit5={floor(band/32)-2*floor(band/64)}

* SUPPLIES
Vring vdda_ring 0 {vdd}
Vdrive vdda 0 {vdd}
Vbuf vdda_buf 0 {vdd}
Vlane vdda_lane 0 {vdd}
Vdig vddd 0 {vddd}

* CONTROLS
Vb0 band0 0 {bit0*vddd}
Vb1 band1 0 {bit1*vddd}
Vb2 band2 0 {bit2*vddd}
Vb3 band3 0 {bit3*vddd}
Vb4 band4 0 {bit4*vddd}
Vb5 band5 0 {bit5*vddd}
Vtune vtune 0 {vtune}
Ven en 0 {vddd}
Iring vdda_ring ibring {iring}
Ibuf vdda_buf ibbuf {ibuf}

* SWITCH GATE
* gate.spice holds Vgate, which goes low for the set width at the seeded intervals that
* phase_transfer.sp uses for its reference. With the 50 ohm it stands in for a pulse
* generator whose driver swings inj_b from vdda to vss.
.include gate.spice
Rdriver gate_src inj_b 50
Xinjroute inj_b 0 cparasitic c=15f $ 150 um route to the ring

* DEVICES UNDER TEST
Xring band0 band1 band2 band3 band4 band5 vtune inj_b ibring en s0p s0n s1p s1n s2p s2n s3p s3n vdda_ring vddd 0 ring
Xbuf s0p s0n s1p s1n s2p s2n s3p s3n ibbuf en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda_buf vddd 0 phasebuf

* LOADS
Xl0 ph0 ph4 vdda_lane 0 lane_load
Xl1 ph1 ph5 vdda_lane 0 lane_load
Xl2 ph2 ph6 vdda_lane 0 lane_load
Xl3 ph3 ph7 vdda_lane 0 lane_load
Xdiv ph0 ph4 dtail vdda_lane 0 phasebuf_divin
XRdiv dtail 0 0 rppd w=2u l=28u

* A short kick starts the ring from its balanced operating point.
Ikick s0p 0 PULSE(0 0.5m 0 20p 20p 60p 1)

* solver settings, tried in a fixed order by the bench driver
.include options.spice

.control
option method=trap
tran $&tmax $&tstop 0 $&tmax
let dring = v(s0p)-v(s0n)
wrdata transfer.txt dring v(inj_b) v(vdda)
meas tran iring avg i(Vring) from=1n to=$&tstop
let ring_ma = -1000*iring
print ring_ma
.endc
.end
