* MODEL CONSTANTS
.param bhv_vs=0.052             $ tanh scale of a bipolar pair, 2 kT/q
.param bhv_logic_c=5f
.param bhv_ring_r=500 bhv_ring_i=0.7m bhv_ring_c=109.1f bhv_ring_kv=0.04 bhv_ring_step=0.016787

* BIAS
.subckt bias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac vdda vddd vss
bon on vss v = 0.5 * (1 + tanh((v(en, vss) - v(vddd, vss) / 2) / 0.05))
bring vdda ib_ring i = 100u * v(on, vss)
bbuf vdda ib_buf i = 100u * v(on, vss)
bpg vdda ib_pg i = 100u * v(on, vss)
bdiv vdda ib_div i = 100u * v(on, vss)
ben vdda ib_en i = 100u * v(on, vss)
bdac vdda ib_dac i = 100u * v(on, vss)
ron on vss 1meg
.ends bias

* BIAS PIN LOAD
* Stands in for the diode-connected mirror input, 1 V at 100 uA.
.subckt bhv_bias_pin ibias vss
rpin ibias vss 10k
.ends bhv_bias_pin

* REFERENCE RECEIVER
.subckt refrx ref refclk vddd vss
cin ref vss 20f
bcmp raw vss v = v(vddd, vss) * 0.5 * (1 + tanh((v(ref, vss) - v(vddd, vss) / 2) / 0.03))
rout raw refclk 1k
cout refclk vss 20f
.ends refrx

* RING
* Four tanh transconductor stages into RC loads. Band and vtune scale the load
* conductance and the tail current together, so the swing stays at 350 mV and
* the frequency follows the scale. The band law is that of a binary capacitor
* bank (1.75 to 3.6 GHz) and vtune gives 4% per volt (100 MHz/V at 2.5 GHz).
.subckt ring band0 band1 band2 band3 band4 band5 vtune inj_b ibias en s0p s0n s1p s1n s2p s2n s3p s3n vdda vddd vss
xpin ibias vss bhv_bias_pin

bband band vss v = u(v(band0, vss) - v(vddd, vss) / 2) + 2 * u(v(band1, vss) - v(vddd, vss) / 2)
+ + 4 * u(v(band2, vss) - v(vddd, vss) / 2) + 8 * u(v(band3, vss) - v(vddd, vss) / 2)
+ + 16 * u(v(band4, vss) - v(vddd, vss) / 2) + 32 * u(v(band5, vss) - v(vddd, vss) / 2)
bscale scale vss v = (1 + {bhv_ring_kv} * (v(vtune, vss) - 1.5)) / (1 + {bhv_ring_step} * (63 - v(band, vss)))
+ * 0.5 * (1 + tanh((v(en, vss) - v(vddd, vss) / 2) / 0.05))
rband band vss 1meg
rscale scale vss 1meg

* stage 0 closes the ring with one crossing
bl0p vdda s0p i = v(vdda, s0p) * v(scale, vss) / {bhv_ring_r}
bl0n vdda s0n i = v(vdda, s0n) * v(scale, vss) / {bhv_ring_r}
bt0p s0p vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 - tanh(v(s3n, s3p) / {bhv_vs}))
bt0n s0n vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 + tanh(v(s3n, s3p) / {bhv_vs}))
bl1p vdda s1p i = v(vdda, s1p) * v(scale, vss) / {bhv_ring_r}
bl1n vdda s1n i = v(vdda, s1n) * v(scale, vss) / {bhv_ring_r}
bt1p s1p vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 - tanh(v(s0p, s0n) / {bhv_vs}))
bt1n s1n vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 + tanh(v(s0p, s0n) / {bhv_vs}))
bl2p vdda s2p i = v(vdda, s2p) * v(scale, vss) / {bhv_ring_r}
bl2n vdda s2n i = v(vdda, s2n) * v(scale, vss) / {bhv_ring_r}
bt2p s2p vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 - tanh(v(s1p, s1n) / {bhv_vs}))
bt2n s2n vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 + tanh(v(s1p, s1n) / {bhv_vs}))
bl3p vdda s3p i = v(vdda, s3p) * v(scale, vss) / {bhv_ring_r}
bl3n vdda s3n i = v(vdda, s3n) * v(scale, vss) / {bhv_ring_r}
bt3p s3p vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 - tanh(v(s2p, s2n) / {bhv_vs}))
bt3n s3n vss i = {bhv_ring_i} * v(scale, vss) * 0.5 * (1 + tanh(v(s2p, s2n) / {bhv_vs}))
c0p s0p vss {bhv_ring_c}
c0n s0n vss {bhv_ring_c}
c1p s1p vss {bhv_ring_c}
c1n s1n vss {bhv_ring_c}
c2p s2p vss {bhv_ring_c}
c2n s2n vss {bhv_ring_c}
c3p s3p vss {bhv_ring_c}
c3n s3n vss {bhv_ring_c}
r0p vdda s0p 1meg
r0n vdda s0n 1meg
r1p vdda s1p 1meg
r1n vdda s1n 1meg
r2p vdda s2p 1meg
r2n vdda s2n 1meg
r3p vdda s3p 1meg
r3n vdda s3n 1meg

* shorting switch, 25 ohm with inj_b at vss
bsw s0p s0n i = v(s0p, s0n) / 25 / (1 + exp((v(inj_b, vss) - v(vdda, vss) / 2) / 0.1))

* A one-shot kick starts the oscillation, which would otherwise sit at its
* balanced operating point.
ikick s0p vss pulse(0 200u 10p 10p 10p 50p 1)
.ends ring

* PHASE BUFFERS
.subckt bhv_buffer inp inn outp outn vdda vss
bout outp vss i = 2m * 0.5 * (1 - tanh(v(inp, inn) / {bhv_vs}))
bouf outn vss i = 2m * 0.5 * (1 + tanh(v(inp, inn) / {bhv_vs}))
rp vdda outp 175
rn vdda outn 175
.ends bhv_buffer

.subckt phasebuf s0p s0n s1p s1n s2p s2n s3p s3n ibias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vddd vss
xpin ibias vss bhv_bias_pin
xb0 s0p s0n ph0 ph4 vdda vss bhv_buffer
xb1 s1p s1n ph1 ph5 vdda vss bhv_buffer
xb2 s2p s2n ph2 ph6 vdda vss bhv_buffer
xb3 s3p s3n ph3 ph7 vdda vss bhv_buffer
.ends phasebuf

* PULSE GENERATOR
* Ideal lines give exact delays of the refclk level. The pulse starts 250 ps
* after refclk and lasts 50, 75, 100 or 125 ps for pw = 0 to 3.
.subckt pulsegen refclk pw0 pw1 inj_en ibias en inj_b injrep vdda vddd vss
xpin ibias vss bhv_bias_pin
cin refclk vss 5f
blevel level vss v = 0.5 * (1 + tanh((v(refclk, vss) - v(vddd, vss) / 2) / 0.03))
tstart level vss start vss z0=50 td=250p
tw0 level vss w0 vss z0=50 td=300p
tw1 level vss w1 vss z0=50 td=325p
tw2 level vss w2 vss z0=50 td=350p
tw3 level vss w3 vss z0=50 td=375p
rstart start vss 50
rw0 w0 vss 50
rw1 w1 vss 50
rw2 w2 vss 50
rw3 w3 vss 50
bsel0 p0 vss v = 0.5 * (1 + tanh((v(pw0, vss) - v(vddd, vss) / 2) / 0.03))
bsel1 p1 vss v = 0.5 * (1 + tanh((v(pw1, vss) - v(vddd, vss) / 2) / 0.03))
bgate gate vss v = 0.5 * (1 + tanh((v(inj_en, vss) - v(vddd, vss) / 2) / 0.03))
+ * 0.5 * (1 + tanh((v(en, vss) - v(vddd, vss) / 2) / 0.03))
rsel0 p0 vss 1meg
rsel1 p1 vss 1meg
rgate gate vss 1meg
bend stop vss v = (1 - v(p0, vss)) * (1 - v(p1, vss)) * v(w0, vss) + v(p0, vss) * (1 - v(p1, vss)) * v(w1, vss)
+ + (1 - v(p0, vss)) * v(p1, vss) * v(w2, vss) + v(p0, vss) * v(p1, vss) * v(w3, vss)
bpulse pulse vss v = v(gate, vss) * v(start, vss) * (1 - v(stop, vss))
rpulse pulse edge 1k
cpulse edge vss 10f
bsw sw vss v = v(vdda, vss) * (1 - 0.5 * (1 + tanh((v(edge, vss) - 0.5) / 0.05)))
brep rep vss v = v(vddd, vss) * 0.5 * (1 + tanh((v(edge, vss) - 0.5) / 0.05))
rsw sw inj_b 100
rrep rep injrep 100
.ends pulsegen

* LOGIC LEVEL MODELS
* An adc_bridge adds up to one time step of jitter, so the ring, the pulse
* and the DAC stay analog. Only the divider, the enable decode and the TDC
* are XSPICE logic.
.model bhv_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model bhv_cmos dac_bridge(out_low=0 out_high={vddd} t_rise=20p t_fall=20p)
.model bhv_cml dac_bridge(out_low={vdd-0.35} out_high={vdd} t_rise=30p t_fall=30p)
.model bhv_dff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p)
.model bhv_gate d_and(rise_delay=5p fall_delay=5p)
.model bhv_or d_or(rise_delay=5p fall_delay=5p)
.model bhv_xnor d_xnor(rise_delay=5p fall_delay=5p)
.model bhv_inv d_inverter(rise_delay=1p fall_delay=1p)

* CML TO LOGIC
.subckt bhv_cml_in inp inn out vddd vss
bcmp out vss v = v(vddd, vss) * 0.5 * (1 + tanh(v(inp, inn) / 0.02))
cout out vss {bhv_logic_c}
.ends bhv_cml_in

* DIVIDER
* A rising swallow edge holds the first stage for one ring cycle. With arm
* high the reset is released by the first injrep edge after rst falls.
.subckt divider ckp ckn swallow rst arm injrep ibias en d2p d2n d4p d4n d8p d8n d16p d16n vdda vddd vss
xpin ibias vss bhv_bias_pin
xck ckp ckn ck vddd vss bhv_cml_in
vone one vss {vddd}
ain [ck swallow rst arm injrep en one] [dck dsw drst darm dinj den dhigh] bhv_in

* reset release
aarm drst dinj drst null held null bhv_dff
aheld [darm held] heldarm bhv_gate
aplain [~darm drst] plainrst bhv_gate
areset [heldarm plainrst ~den] clear bhv_or

* swallow request, cleared by the ring edge that uses it
areq dhigh dsw null ack req null bhv_dff
aack req dck null clear ack null bhv_dff

* four divide-by-2 stages
anext [q2 req] next2 bhv_xnor
a2 next2 dck null clear q2 q2b bhv_dff
a4 q4b q2b null clear q4 q4b bhv_dff
a8 q8b q4b null clear q8 q8b bhv_dff
a16 q16b q8b null clear q16 q16b bhv_dff

aout [q2 q2b q4 q4b q8 q8b q16 q16b] [d2p d2n d4p d4n d8p d8n d16p d16n] bhv_cml
.ends divider

* ENABLE
* The count c = d2 + 2 d4 + 4 d8 + 8 d16 is zero during the injection that
* released the divider. clk78 sampled at c = 12 marks the next injection as
* even. Window A covers counts 15 and 0, window B counts 7 and 8, each retimed
* on the rising ring edge.
.subckt enable d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep rst ibias en en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn vdda vddd vss
* The loop logic of the reference loop reads neither the divider state, the lock
* phase nor slip. With the select low the divider takes the ring clock as it is.
rstate0 divstate0 vss 1meg
rstate1 divstate1 vss 1meg
rstate2 divstate2 vss 1meg
rstate3 divstate3 vss 1meg
rphase lock_phase vss 1meg
rslip slip vss 1meg
edivp divckp vss ckp vss 1
edivn divckn vss ckn vss 1
xpin ibias vss bhv_bias_pin
xc2 d2p d2n c2 vddd vss bhv_cml_in
xc4 d4p d4n c4 vddd vss bhv_cml_in
xc8 d8p d8n c8 vddd vss bhv_cml_in
xc16 d16p d16n c16 vddd vss bhv_cml_in
xck ckp ckn ck vddd vss bhv_cml_in
cclk clk78 vss 5f
cinj injrep vss 5f
ain [c2 c4 c8 c16 ck clk78 injrep en] [b2 b4 b8 b16 dck dclk dinj den] bhv_in
aoff den off bhv_inv

* parity flag
ais12 [~b2 ~b4 b8 b16] is12 bhv_gate
asample [is12 dclk] take bhv_gate
akeep [~is12 flag] keep bhv_gate
anextflag [take keep] nextflag bhv_or
aflag nextflag dck null off flag null bhv_dff

* windows
ais14 [~b2 b4 b8 b16] is14 bhv_gate
ais15 [b2 b4 b8 b16] is15 bhv_gate
ais6 [~b2 b4 b8 ~b16] is6 bhv_gate
ais7 [b2 b4 b8 ~b16] is7 bhv_gate
aa [is14 is15] nearinj bhv_or
ab [is6 is7] later bhv_or
aqa [nearinj flag] nexta bhv_gate
aqb [later flag] nextb bhv_gate
awa nexta dck null off wina null bhv_dff
awb nextb dck null off winb null bhv_dff

* endet on even injections only
aeven [dinj flag] evenclk bhv_gate
adet wina evenclk null off det null bhv_dff

aout [wina winb b16 det] [en_a en_b divclk endet] bhv_cmos
.ends enable

* TDC
* Seven held inverting latches form the gated ring, 20 ps a stage. The ring
* starts in the state of phase index 0, and each capture is taken 100 ps after
* its window closes. A stage can still switch 25 ps after the window and
* the ripple counter then needs 50 ps more, so a shorter delay tears the count.
* The stages have no dither load, so dith0 to dith4 are left open.
.subckt tdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9 capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9
+ dith0 dith1 dith2 dith3 dith4 vddd vss
.model bhv_stage0 d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model bhv_stage1 d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p ic=1 rise_delay=1p fall_delay=1p)
.model bhv_capture d_inverter(rise_delay=100p fall_delay=100p)
cwa en_a vss 5f
cwb en_b vss 5f
ain [en_a en_b] [wa wb] bhv_in
arun [wa wb] run bhv_or

as0 ~s6 run null null s0 null bhv_stage1
as1 ~s0 run null null s1 null bhv_stage1
as2 ~s1 run null null s2 null bhv_stage0
as3 ~s2 run null null s3 null bhv_stage1
as4 ~s3 run null null s4 null bhv_stage0
as5 ~s4 run null null s5 null bhv_stage1
as6 ~s5 run null null s6 null bhv_stage0

ac0 c0b s0 null null c0 c0b bhv_dff
ac1 c1b c0b null null c1 c1b bhv_dff
ac2 c2b c1b null null c2 c2b bhv_dff

acka wa cka bhv_capture
ackb wb ckb bhv_capture
aa0 s0 cka null null qa0 null bhv_dff
aa1 s1 cka null null qa1 null bhv_dff
aa2 s2 cka null null qa2 null bhv_dff
aa3 s3 cka null null qa3 null bhv_dff
aa4 s4 cka null null qa4 null bhv_dff
aa5 s5 cka null null qa5 null bhv_dff
aa6 s6 cka null null qa6 null bhv_dff
aa7 c0 cka null null qa7 null bhv_dff
aa8 c1 cka null null qa8 null bhv_dff
aa9 c2 cka null null qa9 null bhv_dff
ab0 s0 ckb null null qb0 null bhv_dff
ab1 s1 ckb null null qb1 null bhv_dff
ab2 s2 ckb null null qb2 null bhv_dff
ab3 s3 ckb null null qb3 null bhv_dff
ab4 s4 ckb null null qb4 null bhv_dff
ab5 s5 ckb null null qb5 null bhv_dff
ab6 s6 ckb null null qb6 null bhv_dff
ab7 c0 ckb null null qb7 null bhv_dff
ab8 c1 ckb null null qb8 null bhv_dff
ab9 c2 ckb null null qb9 null bhv_dff

aout [qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9]
+ [capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9 capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9] bhv_cmos
.ends tdc

* DAC
* vtune = 1.0 V + code / 63 V through a 3.5 MHz RC. hold opens the resistor.
.subckt dac code0 code1 code2 code3 code4 code5 hold ibias en vtune vdda vddd vss
xpin ibias vss bhv_bias_pin
btarget target vss v = 1 + (0.5 * (1 + tanh((v(code0, vss) - v(vddd, vss) / 2) / 0.03))
+ + 2 * 0.5 * (1 + tanh((v(code1, vss) - v(vddd, vss) / 2) / 0.03))
+ + 4 * 0.5 * (1 + tanh((v(code2, vss) - v(vddd, vss) / 2) / 0.03))
+ + 8 * 0.5 * (1 + tanh((v(code3, vss) - v(vddd, vss) / 2) / 0.03))
+ + 16 * 0.5 * (1 + tanh((v(code4, vss) - v(vddd, vss) / 2) / 0.03))
+ + 32 * 0.5 * (1 + tanh((v(code5, vss) - v(vddd, vss) / 2) / 0.03))) / 63
bfilter target vtune i = v(target, vtune) / 45.5k * (1 - 0.5 * (1 + tanh((v(hold, vss) - v(vddd, vss) / 2) / 0.03)))
chold vtune vss 1p
.ends dac
