bias and DAC operating point, for the presets of the closed-loop deck
.include header.spice
.param code=0
.include params.spice
.include cells.spice
.include stdcell.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
ven en 0 {vddd}
vcode0 code0 0 {vddd*(code - 2*floor(code/2))}
vcode1 code1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vddd*floor(code/32)}
vhold hold 0 0

* BIAS AND ITS BLOCK LOADS
* Each output other than the DAC's ends in the diode and emitter resistor
* that every block puts on its ibias pin. The ring, buffer and pulse generator
* outputs are measured for the fits that stand for those blocks.
xbias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac vdda vddd 0 bias
vmring ib_ring ld_ring 0
xq1 ld_ring ld_ring e1 0 npn13G2
xr1 e1 0 0 rppd w=1u l=7.5u
vmbuf ib_buf ld_buf 0
xq2 ld_buf ld_buf e2 0 npn13G2
xr2 e2 0 0 rppd w=1u l=7.5u
vmpg ib_pg ld_pg 0
xq3 ld_pg ld_pg e3 0 npn13G2
xr3 e3 0 0 rppd w=1u l=7.5u
xq4 ib_div ib_div e4 0 npn13G2
xr4 e4 0 0 rppd w=1u l=7.5u
xq5 ib_en ib_en e5 0 npn13G2
xr5 e5 0 0 rppd w=1u l=7.5u

xdac code0 code1 code2 code3 code4 code5 hold ib_dac en vtune vdda vddd 0 dac

.control
op
echo "dac_gate = $&v(xdac.pgate)"
echo "dac_out = $&v(vtune)"
echo "bias_ring = $&i(vmring)"
echo "bias_buf = $&i(vmbuf)"
echo "bias_pg = $&i(vmpg)"
.endc
.end
