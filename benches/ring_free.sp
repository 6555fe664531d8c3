free-running ring with phase buffers and lane loads
.include header.spice
.param band=32 vtune=1.5 dvdd=0 tstop=4n tmeas=1.5n
.include params.spice
.include cells.spice
.include lane_load.spice
.csparam tstop={tstop}
.csparam tmeas={tmeas}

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
Vtune vtune 0 {vtune}
Vinj inj_b 0 {vdd+dvdd}
Ven en 0 {vddd}
Iring vdda_ring ibring 100u
Ibuf vdda_buf ibbuf 100u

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
* about 80 steps a cycle at 2.5 GHz
let tstep = 5p
tran $&tstep $&tstop
let dring = v(s0p)-v(s0n)
let dbuf = v(ph0)-v(ph4)
let dstage1 = v(s1p)-v(s1n)
let dphase1 = v(ph1)-v(ph5)
let dphase3 = v(ph3)-v(ph7)
let bcsig = v(s0p)-v(s1n)
let bccross = v(s0p)-v(s0n)
let vcetail = v(xring.sig0)-v(xring.ef0)
let vcecross = v(xring.crs0)-v(xring.ex0)
meas tran tring trig dring val=0 rise=1 td=$&tmeas targ dring val=0 rise=4 td=$&tmeas
meas tran tbuf trig dbuf val=0 rise=1 td=$&tmeas targ dbuf val=0 rise=4 td=$&tmeas
meas tran nodehi max v(s0p) from=$&tmeas to=$&tstop
meas tran nodelo min v(s0p) from=$&tmeas to=$&tstop
meas tran bufhi max v(ph0) from=$&tmeas to=$&tstop
meas tran buflo min v(ph0) from=$&tmeas to=$&tstop
meas tran iring avg i(Vring) from=$&tmeas to=$&tstop
meas tran ibuf avg i(Vbuf) from=$&tmeas to=$&tstop
meas tran tzero when dring=0 rise=1 td=$&tmeas
meas tran tone when dstage1=0 rise=1 td=$&tzero
meas tran tbufzero when dbuf=0 rise=1 td=$&tzero
meas tran tphase1 when dphase1=0 rise=1 td=$&tbufzero
meas tran tphase3 when dphase3=0 rise=1 td=$&tbufzero
meas tran vbcsig max bcsig from=$&tmeas to=$&tstop
meas tran vbccross max bccross from=$&tmeas to=$&tstop
meas tran tailvce min vcetail from=$&tmeas to=$&tstop
meas tran crossvce min vcecross from=$&tmeas to=$&tstop
let fring = 3/tring
let fbuf = 3/tbuf
let stage_ps = 1e12*(tone-tzero)
let buffer_ps = 1e12*(tbufzero-tzero)
let phase1_ps = 1e12*(tphase1-tbufzero)
let phase3_ps = 1e12*(tphase3-tbufzero)
let swing = nodehi-nodelo
let bufswing = bufhi-buflo
let ring_ma = -1000*iring
let buf_ma = -1000*ibuf
print fring fbuf swing nodehi bufswing bufhi buflo ring_ma buf_ma vbcsig vbccross tailvce crossvce stage_ps buffer_ps phase1_ps phase3_ps
.endc
.end
