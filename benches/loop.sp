closed loop on transistors with the loop logic in d_cosim
.include header.spice
.param tref=1.5n vtune0=1.5 tstop=0.2u tramp=1n trst=2n step_size=0 step_at=1 twake=0 awake=0 kick=0.5m tmax=8p supply_floor=0.7
.include params.spice
.param supply_start={max(supply_floor, (vtune0+0.25)/vdd)}
.include cells.spice
.include stdcell.spice
.include lane_load.spice
.include logic.spice
.include loop_top.spice
.include loop_logic_pins.spice

.csparam tstop={tstop}
.csparam vdddlevel={vddd}

* PRESETS
* The run starts from uic, because ngspice finds no operating point of the
* whole deck (start-up notes). The supplies step to supply_start of their value
* and ramp from there, so vdda stays above vtune and the DAC's PMOS junctions
* cannot discharge the filter. The filter is preset on the capacitor's inner
* node, because uic takes a capacitor's start from its own nodes. The bias and
* the DAC settle while the other blocks stay in standby until twake, with the
* hold switch open, so vtune keeps its preset until the logic closes the hold.
.ic v(vtune)={vtune0} v(xdac.vdac)={vtune0} v(xdac.xcf.1)={vtune0}
* The DAC's level shifters start in the state that the logic drives at reset
* (code 0, hold high), so that none starts mid-swing.
.ic v(xdac.c0)=0 v(xdac.c0b)={supply_start*vdd} v(xdac.c1)=0 v(xdac.c1b)={supply_start*vdd} v(xdac.c2)=0 v(xdac.c2b)={supply_start*vdd}
.ic v(xdac.c3)=0 v(xdac.c3b)={supply_start*vdd} v(xdac.c4)=0 v(xdac.c4b)={supply_start*vdd} v(xdac.c5)=0 v(xdac.c5b)={supply_start*vdd}
.ic v(xdac.h)={supply_start*vdd} v(xdac.hb)=0 v(xdac.en_hv)={supply_start*vdd} v(xdac.en_hvb)=0

* KLU solves this deck's matrix in about half the time of the default solver.
* The tran line's maximum step holds for the quiet lead-in as well, so it is
* left long (tmax) and the running ring's truncation error sets its steps
* (ngspice lowers trtol to 1 for a deck with XSPICE devices).
.options method=trap rshunt=1e12 klu
.tran 8p {tstop} 0 {tmax} uic

.control
run
let ring = v(ph0) - v(ph4)
let corr = (v(corr0) + 2*v(corr1) + 4*v(corr2) + 8*v(corr3) + 16*v(corr4) + 32*v(corr5) - 64*v(corr6)) / vdddlevel
let codeval = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / vdddlevel
wrdata loop.txt v(ref) v(refclk) ring v(vtune) codeval corr v(en_a) v(en_b) v(injrep) v(endet) v(clk78) v(hold)
+ i(vvdda) i(vvddd) i(vvlane)
+ i(va_bias) i(va_ring) i(va_buf) i(va_pg) i(va_div) i(va_en) i(va_dac)
+ i(vd_bias) i(vd_refrx) i(vd_ring) i(vd_buf) i(vd_pg) i(vd_div) i(vd_en) i(vd_tdc) i(vd_dac)
+ v(capa0) v(capa1) v(capa2) v(capa3) v(capa4) v(capa5) v(capa6) v(capa7) v(capa8) v(capa9)
+ v(capb0) v(capb1) v(capb2) v(capb3) v(capb4) v(capb5) v(capb6) v(capb7) v(capb8) v(capb9)
+ v(rst) v(slip) v(lock_phase)
.endc
.end
