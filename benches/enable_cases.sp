enable testbench cases: Gray state sweep, lock phase and runt clock, stimulus from the driver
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

* STIMULUS
* Ring clock inputs (inp, inn), injrep and clk78.
.include stimulus.spice

* RING CLOCK
* A 2 mA pair on 170 ohm loads stands in for the ph0/ph4 buffer.
xqa ckn inp ckt 0 npn13G2 Nx=4
xqb ckp inn ckt 0 npn13G2 Nx=4
itail ckt 0 2m
xrla vdrive ckn 0 rppd w=4u l=2.3u
xrlb vdrive ckp 0 rppd w=4u l=2.3u
xwckp ckp 0 cparasitic c=20f   $ 150 um route and lane inputs
xwckn ckn 0 cparasitic c=20f

* CONTROL INPUTS
vrst rstsrc 0 pwl(0 {vddd} {trst} {vddd} {trst+40p} 0)
varm armsrc 0 {vddd}
vsw swsrc 0 0
vden den 0 {vddd}
xbrst rst rstsrc vddd 0 sg13g2_buf_2
xbarm arm armsrc vddd 0 sg13g2_buf_2
xbsw swallow swsrc vddd 0 sg13g2_buf_2
xbinj injrep injsrc vddd 0 sg13g2_buf_4
xbclk clk78 clksrc vddd 0 sg13g2_buf_4

* DIVIDER AND ENABLE
ibiasdiv vdrive ibiasdiv pwl(0 0 1n 0 1.5n 100u)
ibiasen vdrive ibiasen pwl(0 0 1n 0 1.5n 100u)
xdiv divckp divckn swallow rst arm injrep ibiasdiv den d2p d2n d4p d4n d8p d8n d16p d16n vdda vddd 0 divider
xdut d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep rst ibiasen den en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn vdden vddd 0 enable

* TDC AND LOGIC LOAD
xla1 tdca1 en_a vddd vddd 0 sg13g2_nand2_1
xla2 tdca2 en_a vddd vddd 0 sg13g2_nand2_1
xlb1 tdcb1 en_b vddd vddd 0 sg13g2_nand2_1
xlb2 tdcb2 en_b vddd vddd 0 sg13g2_nand2_1
xwa en_a 0 cparasitic c=10f
xwb en_b 0 cparasitic c=10f
xwd divclk 0 cparasitic c=10f
xlp lp lock_phase vddd vddd 0 sg13g2_nand2_1
xwp lock_phase 0 cparasitic c=10f
xlslip lslip slip vddd vddd 0 sg13g2_nand2_1
xwslip slip 0 cparasitic c=10f
xws0 divstate0 0 cparasitic c=10f
xws1 divstate1 0 cparasitic c=10f
xws2 divstate2 0 cparasitic c=10f
xws3 divstate3 0 cparasitic c=10f

* STATE SAMPLERS
* Two banks of four kit flops on the state bits, or 0 V sources on their
* nodes in the cases that take no samples.
.include samplers.spice

.option method=trap
.tran 2p {tstop} 0 8p uic

.control
run
let ring = v(ckp) - v(ckn)
wrdata waves.txt ring v(injrep) v(divclk) v(en_a) v(en_b) v(endet) v(lock_phase)
+ v(divstate0) v(divstate1) v(divstate2) v(divstate3)
+ v(smp0) v(smp1) v(q00) v(q01) v(q02) v(q03) v(q10) v(q11) v(q12) v(q13) i(vdden)
+ v(xdut.g0p)-v(xdut.g0n) v(xdut.g1p)-v(xdut.g1n) v(xdut.g2p)-v(xdut.g2n) v(xdut.d16pd)-v(xdut.d16nd)
+ v(xdut.wrp)-v(xdut.wrn) v(xdut.slotp)-v(xdut.slotn) v(xdut.injcpl)-v(xdut.injcnl)
+ v(xdut.detcpl)-v(xdut.detcnl) v(xdiv.runp)-v(xdiv.runn) v(divckp)-v(divckn) v(clk78)
+ v(xdiv.runsp)-v(xdiv.runsn) v(xdiv.gatep)-v(xdiv.gaten) v(d2p)-v(d2n) v(slip)
.endc
.end
