* bias and DAC start from a supply step, with the hold switch closed
.include header.spice
.param code=0 vtune0=1.5 tstop=1u tramp=1n
.include params.spice
.param supply_start={max(0.7, (vtune0+0.25)/vdd)}
.include cells.spice
.include stdcell.spice
.include bias_loads.sp

* SUPPLIES
* The supplies step to supply_start of their value and ramp to full value,
* as in the closed-loop deck, and the run starts from uic.
vvdda vdda 0 pwl(0 {supply_start*vdd} {tramp} {vdd})
vvddd vddd 0 pwl(0 {supply_start*vddd} {tramp} {vddd})
vsen sen 0 pwl(0 {supply_start*vddd} {tramp} {vddd})
vshold shold 0 0

* PRESETS
* vtune starts at its settled value on the filter capacitor's inner node as
* well. The control drivers and the DAC's level shifters start in the state
* that the logic drives from power-up, as in the closed-loop deck, where en
* comes straight from the supply ramp.
.ic v(vtune)={vtune0} v(xdac.vdac)={vtune0} v(xdac.xcf.1)={vtune0}
.ic v(xdac.c0)={b0*supply_start*vdd} v(xdac.c0b)={(1-b0)*supply_start*vdd}
.ic v(xdac.c1)={b1*supply_start*vdd} v(xdac.c1b)={(1-b1)*supply_start*vdd}
.ic v(xdac.c2)={b2*supply_start*vdd} v(xdac.c2b)={(1-b2)*supply_start*vdd}
.ic v(xdac.c3)={b3*supply_start*vdd} v(xdac.c3b)={(1-b3)*supply_start*vdd}
.ic v(xdac.c4)={b4*supply_start*vdd} v(xdac.c4b)={(1-b4)*supply_start*vdd}
.ic v(xdac.c5)={b5*supply_start*vdd} v(xdac.c5b)={(1-b5)*supply_start*vdd}
.ic v(xdac.h)=0 v(xdac.hb)={supply_start*vdd} v(xdac.en_hv)={supply_start*vdd} v(xdac.en_hvb)=0
.ic v(en)={supply_start*vddd} v(xde.mid)=0 v(hold)=0 v(xdh.mid)={supply_start*vddd}
.ic v(code0)={b0*supply_start*vddd} v(code1)={b1*supply_start*vddd} v(code2)={b2*supply_start*vddd}
.ic v(code3)={b3*supply_start*vddd} v(code4)={b4*supply_start*vddd} v(code5)={b5*supply_start*vddd}

.options method=trap rshunt=1e12
.tran 0.2n {tstop} 0 0.2n uic

.control
run
wrdata start.txt i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense) i(v.xl5.vsense) i(vsense_dac)
+ v(vtune) v(xdac.vdac) v(xbias.core_g) v(xbias.ctat_g) v(xdac.pgate)
.endc
.end
