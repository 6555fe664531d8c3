supply ramp of the transistor loop, for the latch states of its operating point
.include header.spice
.param tref=1.5n vtune0=1.5 tstop=6n tramp=1n supply_start=0
.include params.spice
.include cells.spice
.include stdcell.spice
.include lane_load.spice
.include logic.spice
.include loop_top.spice

.options method=trap
.tran 10p {tstop} 0 10p

.control
set filetype=ascii
run
write warm.raw
.endc
.end
