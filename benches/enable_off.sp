enable generator alone with en low: supply currents after a supply ramp
.include header.spice
.include params.spice
.include cells.spice
.include stdcell.spice

* SUPPLIES
* The latch loops have no unique operating point, so the supplies ramp from zero.
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})

* INPUTS
* The divider sits in its reset state 5 (d4 and d16 low, d2 and d8 high) with 0.35 V a side.
vd2p d2p 0 {vdd-0.05}
vd2n d2n 0 {vdd-0.40}
vd4p d4p 0 {vdd-0.40}
vd4n d4n 0 {vdd-0.05}
vd8p d8p 0 {vdd-0.05}
vd8n d8n 0 {vdd-0.40}
vd16p d16p 0 {vdd-0.40}
vd16n d16n 0 {vdd-0.05}
vckp ckp 0 {vdd-0.05}
vckn ckn 0 {vdd-0.45}
vclk clksrc 0 0
vinj injsrc 0 0
vden den 0 0
xbclk clk78 clksrc vddd 0 sg13g2_buf_4
xbinj injrep injsrc vddd 0 sg13g2_buf_4
* rst holds the divider, so the select follows the lock phase.
vrst rstsrc 0 {vddd}
xbrst rst rstsrc vddd 0 sg13g2_buf_2
* The bias current comes from its own supply, so vdda carries the block alone.
vbias vbias 0 {vdd}
ibias vbias ibias pwl(0 0 1n 0 1.5n 100u)

xdut d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep rst ibias den en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn vdda vddd 0 enable

.option method=trap
* At 8 ps steps the endet converter's follower stopped the run at 8 ps with a time step too small.
.tran 2p 6n 0 4p uic
.meas tran idda avg i(vdda) from=5n to=6n
.meas tran iddd avg i(vddd) from=5n to=6n
.meas tran off_vdda_ua param='-idda*1e6'
.meas tran off_vddd_ua param='-iddd*1e6'
.meas tran off_ibias_v avg v(ibias) from=5n to=6n
.end
