ring band sweep with phase buffers and lane loads
.include header.spice
.param dvdd=0 band=32 vtune=1.5 iring=100u ibuf=100u
.include params.spice
.include cells.spice
.include lane_load.spice

* BAND BITS
.param bit0={floor(band/1)-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
.param bit5={floor(band/32)-2*floor(band/64)}

* SUPPLIES
Vring vdda_ring 0 {vdd+dvdd}
Vbuf vdda_buf 0 {vdd+dvdd}
Vlane vdda_lane 0 {vdd+dvdd}
Vdig vddd 0 {vddd}

* CONTROLS
Vb0 band0 0 {bit0*vddd}
Vb1 band1 0 {bit1*vddd}
Vb2 band2 0 {bit2*vddd}
Vb3 band3 0 {bit3*vddd}
Vb4 band4 0 {bit4*vddd}
Vb5 band5 0 {bit5*vddd}
Vtune vtune 0 PWL(0 {vtune} 1 {vtune})
Vinj inj_b 0 {vdd+dvdd}
Ven en 0 {vddd}
Iring vdda_ring ibring {iring}
Ibuf vdda_buf ibbuf {ibuf}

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

* A short kick starts the ring from its balanced operating point. It is used instead of .ic because a held
* operating point needs gmin stepping and costs more than the transient.
Ikick s0p 0 PULSE(0 0.5m 0 20p 20p 60p 1)

.control
option method=trap
* Each band gets its own operating point, so no charge is carried over from the band before.
.include measure.spice
.endc
.end
