* bias and DAC wake from standby: en rises at twake with the hold switch open
.include header.spice
.param code=0 vtune0=1.5 tstop=1u twake=20n
.include params.spice
.include cells.spice
.include stdcell.spice
.include bias_loads.sp

* SUPPLIES AND CONTROL
* The run starts from the standby operating point. vtune holds its value on
* the open switch while the DAC settles on its own output node.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vsen sen 0 pwl(0 0 {twake} 0 {twake+50p} {vddd})
vshold shold 0 {vddd}
.ic v(vtune)={vtune0}

.options method=trap
.tran 0.2n {tstop} 0 0.2n

.control
run
wrdata wake.txt i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense) i(v.xl5.vsense) i(vsense_dac)
+ v(vtune) v(xdac.vdac) v(xbias.core_g) v(xbias.ctat_g) v(xdac.pgate)
.endc
.end
