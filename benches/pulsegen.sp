pulsegen testbench: switch conduction, gate and replica timing, vdda ripple, supply currents
.include header.spice
.param ripple=10m fripple=20meg ripple_phase=60 running=1 tstop=9n first_edge=0.3n
.include params.spice
.include cells.spice
.csparam tstop={tstop}

.param period=6.4n

* SUPPLIES
Vdda vdda 0 sin({vdd} {ripple} {fripple} 0 0 {ripple_phase})
Vddd vddd 0 {vddd}
Vsense_a vdda vdda_pg 0
Vsense_d vddd vddd_pg 0

* BIAS
* The pulse generator takes its current from the bias block, so the ripple reaches
* the tails as it will on the chip. The other outputs end in the usual pin diode.
Ven en 0 {running*vddd}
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
Vsense_b ib_pg ibias 0
* The bias block starts from its own operating point at the corner.
.include nodeset.spice

* REFERENCE
Vref src 0 pulse(0 {vddd} {first_edge} 50p 50p {period/2-50p} {period})
Rsource src pad 50
Xpad pad 0 cparasitic c=300f $ bond pad and ESD
Xrefrx pad refclk vddd 0 refrx
Xrefroute refclk 0 cparasitic c=30f $ 300 um route

* CONTROLS
* codes.spice and enable.spice hold the sources of pw0, pw1 and inj_en
.include codes.spice
.include enable.spice

Xdut refclk pw0 pw1 inj_en ibias en inj_b injrep vdda_pg vddd_pg 0 pulsegen

* SWITCH LOAD
* The ring's stage-0 switch with both sides held 0.17 V below vdda and 10 mV apart.
* Half the difference of the two side currents is the conduction current, because
* the gate's displacement current leaves through both sides alike. The tail-steering
* device feeds a resistor like the emitter resistor of stage 0's fixed tail.
Xroute inj_b 0 cparasitic c=15f $ 150 um route to the ring
Xswitch sw_d inj_b sw_s vdda sg13_hv_pmos w=120u l=0.4u ng=24
Vsw_p vdda sw_s 0.17
Vsw_n vdda sw_d 0.18
Xsteer steer inj_b vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
Xsteer_r steer 0 0 rppd w=4u l=1.5u

* REPLICA LOAD
* injrep goes to the divider and the enable block
Xn_rep rep_load injrep 0 0 sg13_lv_nmos w=1u l=0.13u
Xp_rep rep_load injrep vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2
Xrep_wire injrep 0 cparasitic c=20f $ 200 um route

* options.spice holds the solver set that the driver is trying
.include options.spice
.tran 2p {tstop} 0 8p

.control
option method=trap
run
let conduction = (i(Vsw_p) - i(Vsw_n))/2
wrdata pulsegen.txt v(inj_b) v(injrep) conduction v(vdda) i(Vsense_a) i(Vsense_b) i(Vsense_d) v(src)
.endc
.end
