* bias testbench: output currents into diode loads, pushing, temperature, standby
.include header.spice
.include params.spice
.include cells.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}

Xdut en ib_ring ib_buf ib_pg ib_div ib_en ib_dac vdda vddd 0 bias

* BLOCK INPUT LOADS
* each ibias pin ends in a diode-connected npn13G2 with a 1.5 kohm rppd emitter resistor
.subckt ibias_load pin vss
Vsense pin sense 0
Xq sense sense emitter vss npn13G2 Nx=1
Xr emitter vss vss rppd w=0.5u l=2.9u
.ends ibias_load
Xl1 ib_ring 0 ibias_load
Xl2 ib_buf 0 ibias_load
Xl3 ib_pg 0 ibias_load
Xl4 ib_div 0 ibias_load
Xl5 ib_en 0 ibias_load
Xl6 ib_dac 0 ibias_load

.control
op
let ring_ua = i(v.xl1.vsense)*1e6
let dac_ua = i(v.xl6.vsense)*1e6
let pin_v = v(ib_ring)
let supply_ma = -i(Vdda)*1e3
print ring_ua
print dac_ua
print pin_v
print supply_ma

dc Vdda 2.375 2.625 0.125
let push = (i(v.xl1.vsense)[2] - i(v.xl1.vsense)[0])/(0.25*i(v.xl1.vsense)[1])*100
let pushing_pct_per_v = push
print pushing_pct_per_v

dc temp -40 125 82.5
let cold_ua = i(v.xl1.vsense)[0]*1e6
let hot_ua = i(v.xl1.vsense)[2]*1e6
print cold_ua
print hot_ua

alter Ven dc=0
op
let standby_uw = -i(Vdda)*v(vdda)*1e6 - i(Vddd)*v(vddd)*1e6
let standby_ring_na = i(v.xl1.vsense)*1e9
print standby_uw
print standby_ring_na
.endc
.end
