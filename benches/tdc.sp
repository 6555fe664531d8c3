* gated-ring TDC: windows of known length, captures, supply current, enable charge
.include header.spice
.include params.spice
.include cells.spice
.include stdcell.spice

* SUPPLY
vsupply vddd 0 {vddd}

* WINDOWS
* Frame k opens A at 1 ns + 12.8 ns * k for wa<k> and B 3.2 ns later for wb<k>.
.param frame=12.8n edge=30p
.func opena(k) {1n + frame*k}
.func openb(k) {1n + frame*k + 3.2n}
vsrca srca 0 pwl(0 0
+ {opena(0)} 0 {opena(0)+edge} {vddd} {opena(0)+wa0} {vddd} {opena(0)+wa0+edge} 0
+ {opena(1)} 0 {opena(1)+edge} {vddd} {opena(1)+wa1} {vddd} {opena(1)+wa1+edge} 0
+ {opena(2)} 0 {opena(2)+edge} {vddd} {opena(2)+wa2} {vddd} {opena(2)+wa2+edge} 0
+ {opena(3)} 0 {opena(3)+edge} {vddd} {opena(3)+wa3} {vddd} {opena(3)+wa3+edge} 0)
vsrcb srcb 0 pwl(0 0
+ {openb(0)} 0 {openb(0)+edge} {vddd} {openb(0)+wb0} {vddd} {openb(0)+wb0+edge} 0
+ {openb(1)} 0 {openb(1)+edge} {vddd} {openb(1)+wb1} {vddd} {openb(1)+wb1+edge} 0
+ {openb(2)} 0 {openb(2)+edge} {vddd} {openb(2)+wb2} {vddd} {openb(2)+wb2+edge} 0
+ {openb(3)} 0 {openb(3)+edge} {vddd} {openb(3)+wb3} {vddd} {openb(3)+wb3+edge} 0)

* DRIVERS
* The enable block's last stage is stood in for by two kit inverters per window.
xia1 na srca vdrv 0 sg13g2_inv_1
xia2 drva na vdrv 0 sg13g2_inv_2
xib1 nb srcb vdrv 0 sg13g2_inv_1
xib2 drvb nb vdrv 0 sg13g2_inv_2
vdrv vdrv 0 {vddd}
vsensea drva en_a 0
vsenseb drvb en_b 0
xwirea en_a 0 cparasitic c=2f                          $ about 20 um of route from the enable block
xwireb en_b 0 cparasitic c=2f

* TDC
xtdc en_a en_b a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vddd 0 tdc

* LOGIC LOAD
xla0 la0 a0 vddd 0 sg13g2_inv_1
xla1 la1 a1 vddd 0 sg13g2_inv_1
xla2 la2 a2 vddd 0 sg13g2_inv_1
xla3 la3 a3 vddd 0 sg13g2_inv_1
xla4 la4 a4 vddd 0 sg13g2_inv_1
xla5 la5 a5 vddd 0 sg13g2_inv_1
xla6 la6 a6 vddd 0 sg13g2_inv_1
xla7 la7 a7 vddd 0 sg13g2_inv_1
xla8 la8 a8 vddd 0 sg13g2_inv_1
xla9 la9 a9 vddd 0 sg13g2_inv_1
xlb0 lb0 b0 vddd 0 sg13g2_inv_1
xlb1 lb1 b1 vddd 0 sg13g2_inv_1
xlb2 lb2 b2 vddd 0 sg13g2_inv_1
xlb3 lb3 b3 vddd 0 sg13g2_inv_1
xlb4 lb4 b4 vddd 0 sg13g2_inv_1
xlb5 lb5 b5 vddd 0 sg13g2_inv_1
xlb6 lb6 b6 vddd 0 sg13g2_inv_1
xlb7 lb7 b7 vddd 0 sg13g2_inv_1
xlb8 lb8 b8 vddd 0 sg13g2_inv_1
xlb9 lb9 b9 vddd 0 sg13g2_inv_1

* CAPTURE WORDS
* Bench-side only: each word weights the thresholded bits, bit 0 first. A smooth
* threshold keeps the time step from collapsing where a bit changes.
.func bit(x) {0.5 + 0.5*tanh(40*(x - vddd/2))}
brawa rawa 0 v = bit(v(a0)) + 2*bit(v(a1)) + 4*bit(v(a2)) + 8*bit(v(a3))
+ + 16*bit(v(a4)) + 32*bit(v(a5)) + 64*bit(v(a6)) + 128*bit(v(a7))
+ + 256*bit(v(a8)) + 512*bit(v(a9))
brawb rawb 0 v = bit(v(b0)) + 2*bit(v(b1)) + 4*bit(v(b2)) + 8*bit(v(b3))
+ + 16*bit(v(b4)) + 32*bit(v(b5)) + 64*bit(v(b6)) + 128*bit(v(b7))
+ + 256*bit(v(b8)) + 512*bit(v(b9))

* SAMPLES
* The logic samples 6.4 ns after the even reference edge, taken here as 0.4 ns after A opens.
.meas tran rawa_0 find v(rawa) at={opena(0)+6.8n}
.meas tran rawa_1 find v(rawa) at={opena(1)+6.8n}
.meas tran rawa_2 find v(rawa) at={opena(2)+6.8n}
.meas tran rawa_3 find v(rawa) at={opena(3)+6.8n}
.meas tran rawb_0 find v(rawb) at={opena(0)+6.8n}
.meas tran rawb_1 find v(rawb) at={opena(1)+6.8n}
.meas tran rawb_2 find v(rawb) at={opena(2)+6.8n}
.meas tran rawb_3 find v(rawb) at={opena(3)+6.8n}

* SUPPLY AND ENABLE CHARGE
.meas tran supply_avg avg i(vsupply) from={opena(1)} to={opena(2)}
.meas tran supply_current param='-supply_avg'
.meas tran charge_a integ i(vsensea) from={opena(1)-0.2n} to={opena(1)+0.3n}
.meas tran charge_b integ i(vsenseb) from={openb(1)-0.2n} to={openb(1)+0.3n}
.meas tran enable_charge_a param='charge_a'
.meas tran enable_charge_b param='charge_b'

.options method=trap
.save v(en_a) v(en_b) v(rawa) v(rawb) i(vsupply) i(vsensea) i(vsenseb)
+ v(xtdc.r0) v(xtdc.r1) v(xtdc.r2) v(xtdc.r3) v(xtdc.r4) v(xtdc.r5) v(xtdc.r6)
+ v(xtdc.clka) v(xtdc.clkb) v(xtdc.en) v(xtdc.q0) v(xtdc.q1) v(xtdc.q2) v(xtdc.count_clock)

.control
* One run only: batch mode with a .tran card would run the transient twice.
* The maximum step of 5 ps is also what keeps the PWL breakpoints clear of a
* time-step collapse seen at 4 ps.
tran 1p 46.4n 0 5p
wrdata tdc_wave.txt v(en_a) v(en_b) v(xtdc.r0) v(xtdc.clka) v(xtdc.clkb) v(rawa) v(rawb) v(xtdc.en) v(xtdc.q0) v(xtdc.q1) v(xtdc.q2) v(xtdc.r1) v(xtdc.r2) v(xtdc.r3) v(xtdc.r4) v(xtdc.r5) v(xtdc.r6)
.endc
.end
