injection switch gate charge and on resistance
.include header.spice
.include params.spice
.include cells.spice
.csparam vsupply={vdd}

* SWITCH AT THE RING COMMON MODE
* The same instance as in the ring, with both sides held 0.17 V below vdda and 10 mV between them.
Vsup vdda 0 {vdd}
Vp sp 0 {vdd-0.17}
Vn sn 0 {vdd-0.18}
Vgate gate 0 PULSE({vdd} 0 100p 100p 100p 1n 2n)
XP sp gate sn vdda sg13_hv_pmos w=40u l=0.4u ng=8

.control
option method=trap
tran 1p 2.2n
meas tran qon integ i(Vgate) from=0 to=1n
meas tran qoff integ i(Vgate) from=1n to=2.2n
meas tran ion avg i(Vp) from=0.6n to=0.9n
let cgate_ff = 1e15*abs(qon)/vsupply
let ron_ohm = 0.01/abs(ion)
print cgate_ff ron_ohm
.endc
.end
