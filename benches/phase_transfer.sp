phase transfer of the injection: ring, buffers and lane loads, pulse generator on a jittered reference
.include header.spice
.param band=35 vtune=1.48 pw0=0 pw1=0 tstop=30n tmax=8p iring=100u ibuf=100u ipg=100u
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
Vpg vdda 0 {vdd}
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
Vpw0 pw0 0 {pw0*vddd}
Vpw1 pw1 0 {pw1*vddd}
Ven en 0 {vddd}
Iring vdda_ring ibring {iring}
Ibuf vdda_buf ibbuf {ibuf}
Ipg vdda ibpg {ipg}

* REFERENCE
* The edge times come from reference.spice. Each interval is five ring periods less a
* seeded random part of up to half a ring period, so the phase error before each
* injection falls anywhere in the half period whatever the step of the injection before.
* The short intervals assume the ring settles within 0.5 ns of each release.
.include reference.spice
Rsource src pad 50
Xpad pad 0 cparasitic c=300f   $ bond pad and ESD
Xrefrx pad refclk vddd 0 refrx

* injection is enabled while refclk is low, just before the first edge
Vinj inj_en 0 pulse(0 {vddd} 1n 50p 50p 1 2)

* DEVICES UNDER TEST
Xpg refclk pw0 pw1 inj_en ibpg en inj_b injrep vdda vddd 0 pulsegen
Xinjroute inj_b 0 cparasitic c=15f $ 150 um route to the ring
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
