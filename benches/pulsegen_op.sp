pulsegen operating point with the bias block, plain solver options
.include header.spice
.include params.spice
.include cells.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Xbias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac vdda vddd 0 bias
Xq1 ib_ring ib_ring e1 0 npn13G2
Xr1 e1 0 0 rppd w=1u l=7.5u
Xq2 ib_buf ib_buf e2 0 npn13G2
Xr2 e2 0 0 rppd w=1u l=7.5u
Xq4 ib_div ib_div e4 0 npn13G2
Xr4 e4 0 0 rppd w=1u l=7.5u
Xq5 ib_en ib_en e5 0 npn13G2
Xr5 e5 0 0 rppd w=1u l=7.5u
Xq6 ib_dac ib_dac e6 0 npn13G2
Xr6 e6 0 0 rppd w=1u l=7.5u

Vref refclk 0 0
Vpw0 pw0 0 0
Vpw1 pw1 0 0
Vinj inj_en 0 {vddd}
Vsense_a vdda vdda_pg 0
Xdut refclk pw0 pw1 inj_en ib_pg en inj_b injrep vdda_pg vddd 0 pulsegen
Xroute inj_b 0 cparasitic c=15f
Xswitch vdda inj_b vdda vdda sg13_hv_pmos w=120u l=0.4u ng=24

.control
op
let op_idda_ma = 1000*i(Vsense_a)
print op_idda_ma
let op_inj_b_v = v(inj_b)
print op_inj_b_v
let op_ibias_v = v(ib_pg)
print op_ibias_v
.endc
.end
