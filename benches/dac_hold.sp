* tuning DAC: hold droop with the DAC powered down
.include header.spice
.include params.spice
.include cells.spice
.include stdcell.spice

* SUPPLIES
vsupplya vdda 0 {vdd}
vsupplyd vddd 0 {vddd}
vlogic vlogic 0 {vddd}

* BIAS
* The bias block's mirror stops with en, as it does in standby.
ibias vdda ibias pwl(0 100u 2.5u 100u 2.51u 0)
rbias vdda ibias 10meg

* CONTROL
* Standby order: hold opens at 2 us while the DAC drives, the DAC stops at 2.5 us.
.subckt driver in out vlogic vss
xa mid in vlogic vss sg13g2_inv_1
xb out mid vlogic vss sg13g2_inv_1
.ends
vcode scode 0 {vddd*holdcode}
vshold shold 0 pwl(0 0 2u 0 2.01u {vddd})
vsen sen 0 pwl(0 {vddd} 2.5u {vddd} 2.51u 0)
xdc scode code vlogic 0 driver
xdh shold hold vlogic 0 driver
xde sen en vlogic 0 driver

* DAC
xdac code code code code code code hold ibias en vtune vdda vddd 0 dac
xload1 0 vtune 0 0 sg13_hv_nmos w=10u l=0.5u m=4
xwire vtune 0 cparasitic c=10f                          $ about 100 um of route to the ring

.options method=trap
.tran 10n 103u 0 20n
.meas tran held_before find v(vtune) at=1.99u
.meas tran held_start find v(vtune) at=3u
.meas tran held_end find v(vtune) at=103u
.meas tran hold_step param='held_start-held_before'
.meas tran hold_droop param='held_start-held_end'
.meas tran standby_avg avg i(vsupplya) from=50u to=100u
.meas tran standby_current param='-standby_avg'
.end
