* refrx testbench: 156.25 MHz reference through 50 ohm and the pad
.include header.spice
.include params.spice
.include cells.spice

.param period=6.4n
Vdd vddd 0 {vddd}
Vref src 0 pulse(0 {vddd} 1n 50p 50p {period/2-50p} {period})
Rsource src pad 50
Xpad pad 0 cparasitic c=300f   $ bond pad and ESD
Xroute pad ref cparasitic c=20f $ 200 um route
Rroute pad ref 20

Xdut ref refclk vddd 0 refrx

* stand-in loads: pulse generator input, logic clock pin, 300 um route
Xn_load gate_out refclk 0 0 sg13_lv_nmos w=1u l=0.13u
Xp_load gate_out refclk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2
Xlogic refclk 0 cparasitic c=5f
Xwire refclk 0 cparasitic c=30f  $ 300 um route

.options method=trap
.tran 2p 22n 0

.control
run
meas tran t_in_rise when v(src)={vddd/2} rise=2
meas tran t_out_rise when v(refclk)={vddd/2} rise=2
meas tran t_in_fall when v(src)={vddd/2} fall=2
meas tran t_out_fall when v(refclk)={vddd/2} fall=2
meas tran t_out_rise3 when v(refclk)={vddd/2} rise=3
meas tran tr10 when v(refclk)={0.1*vddd} rise=2
meas tran tr90 when v(refclk)={0.9*vddd} rise=2
meas tran i_avg avg i(Vdd) from=7.4n to=20.2n
let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let duty_pct = 100*(t_out_fall - t_out_rise)/(t_out_rise3 - t_out_rise)
let rise_ps = (tr90 - tr10)*1e12
let power_uw = -i_avg*v(vddd)[0]*1e6
print delay_rise_ps
print delay_fall_ps
print duty_pct
print rise_ps
print power_uw
op
let leak_uw = -i(Vdd)*v(vddd)*1e6
print leak_uw
.endc
.end
