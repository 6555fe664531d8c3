* MOS junction areas and perimeters are left at 0, so the kit models compute them.

.subckt pulsegen refclk pw0 pw1 inj_en ibias en inj_b injrep vdda vddd vss

* ENABLE AND CLOCK GATING
Xn_na1 gate_d inj_en gate_x vss sg13_lv_nmos w=1u l=0.13u
Xn_na2 gate_x en vss vss sg13_lv_nmos w=1u l=0.13u
Xp_na1 gate_d inj_en vddd vddd sg13_lv_pmos w=1u l=0.13u
Xp_na2 gate_d en vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn_ckb ckb refclk vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp_ckb ckb refclk vddd vddd sg13_lv_pmos w=1u l=0.13u

* inj_en is latched while refclk is low, because the logic moves it while refclk is high
Xn_tg1 gate_d ckb latch_m vss sg13_lv_nmos w=0.5u l=0.13u
Xp_tg1 gate_d refclk latch_m vddd sg13_lv_pmos w=0.5u l=0.13u
Xn_li latch_q latch_m vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp_li latch_q latch_m vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn_lf latch_f latch_q vss vss sg13_lv_nmos w=0.3u l=0.5u
Xp_lf latch_f latch_q vddd vddd sg13_lv_pmos w=0.3u l=0.5u
Xn_tg2 latch_f refclk latch_m vss sg13_lv_nmos w=0.3u l=0.13u
Xp_tg2 latch_f ckb latch_m vddd sg13_lv_pmos w=0.3u l=0.13u

* latch_m is low while injection is enabled
Xn_t1 true ckb vss vss sg13_lv_nmos w=1u l=0.13u
Xn_t2 true latch_m vss vss sg13_lv_nmos w=1u l=0.13u
Xp_t1 true_x ckb vddd vddd sg13_lv_pmos w=4u ng=2 l=0.13u
Xp_t2 true latch_m true_x vddd sg13_lv_pmos w=4u ng=2 l=0.13u

* WIDTH DELAY
* The width is the delay of three small inverters, each loaded by switched cap_cmim
Xn_dl1 dl1 true vss vss sg13_lv_nmos w=1u l=0.13u $ about 13 ps a stage per 4.5 fF
Xp_dl1 dl1 true vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2
Xn_dl2 dl2 dl1 vss vss sg13_lv_nmos w=1u l=0.13u
Xp_dl2 dl2 dl1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2
Xn_dl3 dl3 dl2 vss vss sg13_lv_nmos w=1u l=0.13u
Xp_dl3 dl3 dl2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2

* WIDTH CAPACITORS
* 4.5 fF per node on pw0 and 9 fF on pw1
Xc_10 dl1 sw_10 cap_cmim w=1.73u l=1.73u
Xc_20 dl2 sw_20 cap_cmim w=1.73u l=1.73u
Xc_30 dl3 sw_30 cap_cmim w=1.73u l=1.73u
Xs_10 sw_10 pw0 vss vss sg13_lv_nmos w=1u l=0.13u
Xs_20 sw_20 pw0 vss vss sg13_lv_nmos w=1u l=0.13u
Xs_30 sw_30 pw0 vss vss sg13_lv_nmos w=1u l=0.13u
Xc_11 dl1 sw_11 cap_cmim w=2.45u l=2.45u
Xc_21 dl2 sw_21 cap_cmim w=2.45u l=2.45u
Xc_31 dl3 sw_31 cap_cmim w=2.45u l=2.45u
Xs_11 sw_11 pw1 vss vss sg13_lv_nmos w=2u l=0.13u
Xs_21 sw_21 pw1 vss vss sg13_lv_nmos w=2u l=0.13u
Xs_31 sw_31 pw1 vss vss sg13_lv_nmos w=2u l=0.13u

* AND GATE
Xn_and1 pulse_b true and_x vss sg13_lv_nmos w=4u ng=2 l=0.13u
Xn_and2 and_x dl3 vss vss sg13_lv_nmos w=4u ng=2 l=0.13u
Xp_and1 pulse_b true vddd vddd sg13_lv_pmos w=3u ng=2 l=0.13u
Xp_and2 pulse_b dl3 vddd vddd sg13_lv_pmos w=3u ng=2 l=0.13u

* DRIVER CHAIN
Xn_pd1 pulse_a pulse_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xp_pd1 pulse_a pulse_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4
Xn_pd2 pulse_c pulse_a vss vss sg13_lv_nmos w=6u l=0.13u ng=6
Xp_pd2 pulse_c pulse_a vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12
Xn_pd3 pulse pulse_c vss vss sg13_lv_nmos w=16u l=0.13u ng=16 $ about 200 fF of driver gate
Xp_pd3 pulse pulse_c vddd vddd sg13_lv_pmos w=32u l=0.13u ng=32

* SWITCH DRIVER
* The driver runs on vdda with a 1.2 V input. Its NMOS outruns the partly-on PMOS while
* pulse is high, and the PMOS pulls inj_b to vdda with its full gate drive otherwise.
Xp_drv inj_b pulse vdda vdda sg13_hv_pmos w=40u l=0.45u ng=16 $ 4.3 mA at 2.5 V, 0.8 mA at 1.3 V, table hv_pmos
Xn_drv inj_b pulse vss vss sg13_hv_nmos w=80u l=0.45u ng=32 $ 4.3 mA at 1.2 V, table hv_nmos

* BIAS TERMINATION
* The pulse path needs no tail current, so ibias only ends in the usual diode load
Xq_bd ibias ibias bias_e vss npn13G2 Nx=1 $ pin near 0.95 V at 100 uA
Xr_bd bias_e vss vss rppd w=0.5u l=2.9u

* REPLICA
* injrep is taken from the driver input through two inverters, which roughly match the
* driver's own delay, because an hv receiver on vddd trips only near 0.6 V of inj_b
Xn_rb rep_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp_rb rep_b pulse vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn_ro injrep rep_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xp_ro injrep rep_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4

.ends pulsegen
