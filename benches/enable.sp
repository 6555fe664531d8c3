enable testbench: windows, endet and divclk behind the divider, TDC input load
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
* Reference edges at tinj-400p plus multiples of 6.4 ns; the even ones are at tinj-400p plus multiples of 12.8 ns.
vrst rstsrc 0 pwl(0 {vddd} {trst} {vddd} {trst+40p} 0)
varm armsrc 0 {vddd}
vsw swsrc 0 pulse(0 {vddd} {tswallow} 40p 40p 1.6n 3.2n)
* A pulse 2 ns ahead of the first sets the lock phase before the release, as the
* injections before the release do in the loop.
vinj injsrc injprime pulse(0 {vddd} {tinj} 30p 30p 120p 6.4n)
vprime injprime 0 pulse(0 {vddd} {tinj-2n} 30p 30p 120p 1)
vclk clksrc 0 pulse(0 {vddd} {tinj+6.0n+1n} 50p 50p 6.35n 12.8n)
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

* TDC INPUT LOAD
* Two gated-ring enable gates on each window and 80 um of route.
xla1 tdca1 en_a vddd vddd 0 sg13g2_nand2_1
xla2 tdca2 en_a vddd vddd 0 sg13g2_nand2_1
xlb1 tdcb1 en_b vddd vddd 0 sg13g2_nand2_1
xlb2 tdcb2 en_b vddd vddd 0 sg13g2_nand2_1
xwa en_a 0 cparasitic c=10f
xwb en_b 0 cparasitic c=10f
xwd divclk 0 cparasitic c=10f

* LOGIC INPUT LOAD
* One flop input and 80 um of route on each state bit and on the lock phase.
xls0 ls0 divstate0 vddd vddd 0 sg13g2_nand2_1
xls1 ls1 divstate1 vddd vddd 0 sg13g2_nand2_1
xls2 ls2 divstate2 vddd vddd 0 sg13g2_nand2_1
xls3 ls3 divstate3 vddd vddd 0 sg13g2_nand2_1
xlp lp lock_phase vddd vddd 0 sg13g2_nand2_1
xws0 divstate0 0 cparasitic c=10f
xws1 divstate1 0 cparasitic c=10f
xws2 divstate2 0 cparasitic c=10f
xws3 divstate3 0 cparasitic c=10f
xwp lock_phase 0 cparasitic c=10f
xlslip lslip slip vddd vddd 0 sg13g2_nand2_1
xwslip slip 0 cparasitic c=10f

.option method=trap
.tran 2p {tstop} 0 8p uic

* MEASUREMENTS
* The second even cycle after release is measured, so the windows have settled.
.meas tran idda avg i(vdden) from={tstop-12.8n} to={tstop}
.meas tran aopen when v(en_a)={vddd/2} rise=1 from={tmeas}
.meas tran aclose when v(en_a)={vddd/2} fall=1 from={tmeas}
.meas tran bopen when v(en_b)={vddd/2} rise=1 from={tmeas}
.meas tran bclose when v(en_b)={vddd/2} fall=1 from={tmeas}
.meas tran injrise when v(injrep)={vddd/2} rise=1 from={tmeas}
.meas tran aopen2 when v(en_a)={vddd/2} rise=2 from={tmeas}
.meas tran bopen2 when v(en_b)={vddd/2} rise=2 from={tmeas}
.meas tran a_repeat_ns param='(aopen2-aopen)*1e9'
.meas tran b_repeat_ns param='(bopen2-bopen)*1e9'
.meas tran window_a_ps param='(aclose-aopen)*1e12'
.meas tran window_b_ps param='(bclose-bopen)*1e12'
.meas tran mismatch_ps param='(aclose-aopen-bclose+bopen)*1e12'
.meas tran b_after_a_ps param='(bopen-aopen)*1e12'
.meas tran inj_in_a_ps param='(injrise-aopen)*1e12'
.meas tran a_open_ns param='aopen*1e9'
* The bench clock crosses upwards 22 ps after every multiple of 400 ps.
.meas tran clock_to_a_open_ps param='(aopen-22p-floor((aopen-22p)/400p)*400p)*1e12'
.meas tran clock_to_a_close_ps param='(aclose-22p-floor((aclose-22p)/400p)*400p)*1e12'
.meas tran clock_to_b_open_ps param='(bopen-22p-floor((bopen-22p)/400p)*400p)*1e12'
.meas tran clock_to_b_close_ps param='(bclose-22p-floor((bclose-22p)/400p)*400p)*1e12'
.meas tran current_ma param='-idda*1000'
.meas tran endet_level find v(endet) at={tstop-100p}
.meas tran ahigh max v(en_a) from={tmeas} to={tstop}
.meas tran divclk_high max v(divclk) from={tmeas} to={tstop}
.meas tran divclk_low min v(divclk) from={tmeas} to={tstop}
.meas tran lock_phase_level find v(lock_phase) at={tstop-100p}

.end
