enable generator alone: plain operating point with its inputs driven and the ring clock unbalanced
.include header.spice
.include params.spice
.include cells.spice
.include stdcell.spice
.include options.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* INPUTS
* The divider sits in its reset state 5 (d4 and d16 low, d2 and d8 high) with 0.35 V a side.
vd2p d2p 0 {vdd-0.05}
vd2n d2n 0 {vdd-0.40}
vd4p d4p 0 {vdd-0.40}
vd4n d4n 0 {vdd-0.05}
vd8p d8p 0 {vdd-0.05}
vd8n d8n 0 {vdd-0.40}
vd16p d16p 0 {vdd-0.40}
vd16n d16n 0 {vdd-0.05}
vckp ckp 0 {vdd-0.05}
vckn ckn 0 {vdd-0.45}
vclk clksrc 0 0
vinj injsrc 0 0
vden den 0 {vddd}
xbclk clk78 clksrc vddd 0 sg13g2_buf_4
xbinj injrep injsrc vddd 0 sg13g2_buf_4
* rst holds the divider, so the select follows the lock phase.
vrst rstsrc 0 {vddd}
xbrst rst rstsrc vddd 0 sg13g2_buf_2
vbias vbias 0 {vdd}
ibias vbias ibias 100u

xdut d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep rst ibias den en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn vdda vddd 0 enable

.control
op
let op_vdda_ma = -i(vdda)*1000
let op_en_a = v(en_a)
let op_divclk = v(divclk)
let op_divstate0 = v(divstate0)
let op_divstate1 = v(divstate1)
let op_divstate2 = v(divstate2)
let op_divstate3 = v(divstate3)
let op_lock_phase = v(lock_phase)
let op_endet = v(endet)
print op_vdda_ma op_en_a op_divclk op_divstate0 op_divstate1 op_divstate2 op_divstate3 op_lock_phase op_endet
.endc
.end
