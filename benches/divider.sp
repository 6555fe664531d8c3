divider testbench: division by 16, swallow and reset release
.include header.spice
.include params.spice
.include cells.spice
.include stdcell.spice

* SUPPLIES
* The supplies ramp from zero because the latch loops have no unique operating point.
vdda vdda 0 pwl(0 0 1n {vdd})
vdrive vdrive 0 pwl(0 0 1n {vdd})
vdden vdden 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})
ibias vdrive ibias pwl(0 0 1n 0 1.5n 100u)

* RING CLOCK
* A 2 mA pair on 170 ohm loads stands in for the ph0/ph4 buffer, with 30 ps input edges.
vinp inp 0 pulse({vdd-0.45} {vdd-0.05} 0 30p 30p 170p 400p)
vinn inn 0 pulse({vdd-0.05} {vdd-0.45} 0 30p 30p 170p 400p)
xqa ckn inp ckt 0 npn13G2 Nx=4
xqb ckp inn ckt 0 npn13G2 Nx=4
itail ckt 0 2m
xrla vdrive ckn 0 rppd w=4u l=2.3u
xrlb vdrive ckp 0 rppd w=4u l=2.3u
xwckp ckp 0 cparasitic c=20f   $ 150 um route and lane inputs
xwckn ckn 0 cparasitic c=20f

* CONTROL INPUTS
vrst rstsrc 0 pwl(0 {vddd} {trst} {vddd} {trst+40p} 0)
varm armsrc 0 {arm*vddd}
vsw swsrc 0 pwl(0 0 {tswallow} 0 {tswallow+40p} {vddd})
vinj injsrc 0 pulse(0 {vddd} {tinj} 30p 30p 120p 6.4n)
* en_level 0 puts the divider and its enable load in standby.
vden den 0 {en_level*vddd}
xbrst rst rstsrc vddd 0 sg13g2_buf_2
xbarm arm armsrc vddd 0 sg13g2_buf_2
xbsw swallow swsrc vddd 0 sg13g2_buf_2
xbinj injrep injsrc vddd 0 sg13g2_buf_4

* DEVICE UNDER TEST
* The divider takes its clock from the enable generator's clock select. Zero-volt
* sources give the ring clock's load on the enable generator and the select's
* load on the divider.
vsep ckp ckpen 0
vsen ckn cknen 0
vsdp divckp ckpdiv 0
vsdn divckn ckndiv 0
xdut ckpdiv ckndiv swallow rst arm injrep ibias den d2p d2n d4p d4n d8p d8n d16p d16n vdda vddd 0 divider
xload d2p d2n d4p d4n d8p d8n d16p d16n ckpen cknen clk78 injrep rst ibiasen den en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn vdden vddd 0 enable
ibiasen vdrive ibiasen pwl(0 0 1n 0 1.5n 100u)
vclk78 clk78 0 0
xtdca en_a 0 cparasitic c=10f
xtdcb en_b 0 cparasitic c=10f

.option method=trap
.tran 2p {tstop} 0 8p uic

* MEASUREMENTS
.meas tran idda avg i(vdda) from={tstop-12.8n} to={tstop}
.meas tran r1 when v(d16p)=v(d16n) rise=1 from={trst}
.meas tran r2 when v(d16p)=v(d16n) rise=2 from={trst}
.meas tran r3 when v(d16p)=v(d16n) rise=3 from={trst}
.meas tran r4 when v(d16p)=v(d16n) rise=4 from={trst}
.meas tran r5 when v(d16p)=v(d16n) rise=5 from={trst}
.meas tran r6 when v(d16p)=v(d16n) rise=6 from={trst}
.meas tran injfirst when v(injrep)={vddd/2} rise=1 from={trst}
.meas tran d2first when v(d2p)=v(d2n) cross=1 from={trst}
.meas tran period1 param='(r2-r1)/400p'
.meas tran period2 param='(r3-r2)/400p'
.meas tran period3 param='(r4-r3)/400p'
.meas tran period4 param='(r5-r4)/400p'
.meas tran period5 param='(r6-r5)/400p'
.meas tran current_ma param='-idda*1000'
.meas tran release_d2_ps param='(d2first-injfirst)*1e12'
.meas tran release_d16_ps param='(r1-injfirst)*1e12'
.meas tran first_d16_ns param='r1*1e9'
.meas tran rstfall when v(rst)={vddd/2} fall=1
.meas tran release_rst_ps param='(d2first-rstfall)*1e12'
* The clock crosses upwards 22 ps after every multiple of 400 ps.
.meas tran vbefore find v(ckp) at={tstop-2n+22p-100p}
.meas tran vafter find v(ckp) at={tstop-2n+22p+100p}
.meas tran qen integ i(vsep) from={tstop-2n+22p-100p} to={tstop-2n+22p+100p}
.meas tran cin_enable_ff param='qen/(vafter-vbefore)*1e15'
* The select crosses a few tens of ps after the ring clock, in either sense.
.meas tran dbefore find v(divckp) at={tstop-2n+22p-100p}
.meas tran dafter find v(divckp) at={tstop-2n+22p+150p}
.meas tran qdiv integ i(vsdp) from={tstop-2n+22p-100p} to={tstop-2n+22p+150p}
.meas tran cin_divider_ff param='qdiv/(dafter-dbefore)*1e15'
.meas tran d2high max v(d2p) from={tstop-6.4n} to={tstop}
.meas tran d2low min v(d2p) from={tstop-6.4n} to={tstop}
.meas tran d16high max v(d16p) from={tstop-12.8n} to={tstop}
.meas tran d16low min v(d16p) from={tstop-12.8n} to={tstop}

.end
