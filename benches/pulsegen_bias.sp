bias operating point, a starting guess for the pulse generator testbench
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
Xq3 ib_pg ib_pg e3 0 npn13G2
Xr3 e3 0 0 rppd w=1u l=7.5u
Xq4 ib_div ib_div e4 0 npn13G2
Xr4 e4 0 0 rppd w=1u l=7.5u
Xq5 ib_en ib_en e5 0 npn13G2
Xr5 e5 0 0 rppd w=1u l=7.5u
Xq6 ib_dac ib_dac e6 0 npn13G2
Xr6 e6 0 0 rppd w=1u l=7.5u

.control
op
print all
.endc
.end
