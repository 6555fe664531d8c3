* MOS junction areas and perimeters are left at 0, so the kit models compute them.

* CML BUFFER
.subckt pulsegen_buffer inp inn outp outn ibias vdda vss
XRp vdda outp vss rppd w=0.5u l=6.4u $ 3.5 kohm, 0.35 V swing at 100 uA
XRn vdda outn vss rppd w=0.5u l=6.4u
XQp outn inp tail vss npn13G2 Nx=1
XQn outp inn tail vss npn13G2 Nx=1
XQt tail ibias emitter vss npn13G2 Nx=1 $ 100 uA, same as the pin diode
XRe emitter vss vss rppd w=1u l=7.5u
.ends pulsegen_buffer

* EMITTER FOLLOWERS
.subckt pulsegen_follower inp inn outp outn ibias vdda vss
XQp vdda inp outp vss npn13G2 Nx=1
XQn vdda inn outn vss npn13G2 Nx=1
XQsp outp ibias emitter_p vss npn13G2 Nx=1 $ about 50 uA
XQsn outn ibias emitter_n vss npn13G2 Nx=1
XRp emitter_p vss vss rppd w=1u l=15u
XRn emitter_n vss vss rppd w=1u l=15u
.ends pulsegen_follower

.subckt pulsegen refclk pw0 pw1 inj_en ibias en inj_b injrep vdda vddd vss

* ENABLE
Xn_enb en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp_enb en_b en vddd vddd sg13_lv_pmos w=1u l=0.13u

* CLOCK GATING
Xn_ck1 clock_b refclk clock_x vss sg13_lv_nmos w=1u l=0.13u
Xn_ck2 clock_x en vss vss sg13_lv_nmos w=1u l=0.13u
Xp_ck1 clock_b refclk vddd vddd sg13_lv_pmos w=1u l=0.13u
Xp_ck2 clock_b en vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn_ck clock clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp_ck clock clock_b vddd vddd sg13_lv_pmos w=1u l=0.13u

* INJECTION ENABLE LATCH
* inj_en is latched while refclk is low, because the logic moves it while refclk is high
Xn_na1 gate_d inj_en gate_x vss sg13_lv_nmos w=1u l=0.13u
Xn_na2 gate_x en vss vss sg13_lv_nmos w=1u l=0.13u
Xp_na1 gate_d inj_en vddd vddd sg13_lv_pmos w=1u l=0.13u
Xp_na2 gate_d en vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn_tg1 gate_d clock_b latch_m vss sg13_lv_nmos w=0.5u l=0.13u
Xp_tg1 gate_d clock latch_m vddd sg13_lv_pmos w=0.5u l=0.13u
Xn_li latch_q latch_m vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp_li latch_q latch_m vddd vddd sg13_lv_pmos w=1u l=0.13u
Xn_lf latch_f latch_q vss vss sg13_lv_nmos w=0.3u l=0.5u
Xp_lf latch_f latch_q vddd vddd sg13_lv_pmos w=0.3u l=0.5u
Xn_tg2 latch_f clock latch_m vss sg13_lv_nmos w=0.3u l=0.13u
Xp_tg2 latch_f clock_b latch_m vddd sg13_lv_pmos w=0.3u l=0.13u

* GATED CLOCK
* latch_m is low while injection is enabled
Xn_t1 true clock_b vss vss sg13_lv_nmos w=1u l=0.13u
Xn_t2 true latch_m vss vss sg13_lv_nmos w=1u l=0.13u
Xp_t1 true_x clock_b vddd vddd sg13_lv_pmos w=4u ng=2 l=0.13u
Xp_t2 true latch_m true_x vddd sg13_lv_pmos w=4u ng=2 l=0.13u
Xn_tb true_b true vss vss sg13_lv_nmos w=1u l=0.13u
Xp_tb true_b true vddd vddd sg13_lv_pmos w=2u l=0.13u

* BIAS
Xq_ref ibias ibias ref_e vss npn13G2 Nx=1
Xr_ref ref_e vss vss rppd w=1u l=7.5u $ 2 kohm, pin near 0.97 V
Xn_off ibias en_b vss vss sg13_lv_nmos w=2u l=0.13u
Xq_nb pbias ibias nb_e vss npn13G2 Nx=1 $ about 50 uA
Xr_nb nb_e vss vss rppd w=1u l=15u
Xp_pb pbias pbias vdda vdda sg13_hv_pmos w=4u l=0.45u
Xp_nb nbias pbias vdda vdda sg13_hv_pmos w=4u l=0.45u
Xn_nb nbias nbias vss vss sg13_hv_nmos w=5u l=0.45u $ 10 uA/um, table hv_nmos

* LEVEL-UP
Xn_upp up_n true up_s vss sg13_hv_nmos w=10u l=0.45u
Xn_upn up_p true_b up_s vss sg13_hv_nmos w=10u l=0.45u
Xr_upp vdda up_p vss rppd w=0.5u l=6.4u
Xr_upn vdda up_n vss rppd w=0.5u l=6.4u
Xn_upt up_s nbias vss vss sg13_hv_nmos w=10u l=0.45u $ 100 uA

* WIDTH DELAY
Xd1 up_p up_n d1p d1n ibias vdda vss pulsegen_buffer
Xd2 d1p d1n d2p d2n ibias vdda vss pulsegen_buffer

* WIDTH CAPACITORS
Xc_1pf d1p vss cap_cmim w=3.37u l=3.37u $ 17 fF fixed
Xc_1nf d1n vss cap_cmim w=3.37u l=3.37u
Xc_2pf d2p vss cap_cmim w=3.37u l=3.37u
Xc_2nf d2n vss cap_cmim w=3.37u l=3.37u
Xc_1p0 d1p s_1p0 cap_cmim w=2.2u l=2.2u $ 7.3 fF, about 40 ps of conduction for both buffers
Xc_1n0 d1n s_1n0 cap_cmim w=2.2u l=2.2u
Xc_2p0 d2p s_2p0 cap_cmim w=2.2u l=2.2u
Xc_2n0 d2n s_2n0 cap_cmim w=2.2u l=2.2u
Xs_1p0 s_1p0 pw0 vss vss sg13_lv_nmos w=2u l=0.13u
Xs_1n0 s_1n0 pw0 vss vss sg13_lv_nmos w=2u l=0.13u
Xs_2p0 s_2p0 pw0 vss vss sg13_lv_nmos w=2u l=0.13u
Xs_2n0 s_2n0 pw0 vss vss sg13_lv_nmos w=2u l=0.13u
Xc_1p1 d1p s_1p1 cap_cmim w=3.2u l=3.2u $ 15.4 fF
Xc_1n1 d1n s_1n1 cap_cmim w=3.2u l=3.2u
Xc_2p1 d2p s_2p1 cap_cmim w=3.2u l=3.2u
Xc_2n1 d2n s_2n1 cap_cmim w=3.2u l=3.2u
Xs_1p1 s_1p1 pw1 vss vss sg13_lv_nmos w=4u l=0.13u
Xs_1n1 s_1n1 pw1 vss vss sg13_lv_nmos w=4u l=0.13u
Xs_2p1 s_2p1 pw1 vss vss sg13_lv_nmos w=4u l=0.13u
Xs_2n1 s_2n1 pw1 vss vss sg13_lv_nmos w=4u l=0.13u

* GATE
Xf_up up_p up_n low_p low_n ibias vdda vss pulsegen_follower
Xr_gp vdda gate_p vss rppd w=1u l=4.2u $ 1.17 kohm, 0.35 V swing at 300 uA
Xr_gn vdda gate_n vss rppd w=1u l=4.2u
Xq_g1 gate_n d2n pass vss npn13G2 Nx=1
Xq_g2 gate_p d2p pass vss npn13G2 Nx=1
Xq_g3 gate_p vdda block vss npn13G2 Nx=1
Xq_g5 pass low_p gate_s vss npn13G2 Nx=1
Xq_g6 block low_n gate_s vss npn13G2 Nx=1
Xn_gt gate_s nbias vss vss sg13_hv_nmos w=30u l=0.45u ng=2 $ 300 uA, so a narrow pulse reaches its full swing

* CML TO CMOS
* The gate output is coupled onto the sg13_lv pair, whose two inputs rest 0.2 V apart
* around a replica of the pair's own gate voltage. The pair then sees no vdda and no
* Vbe, and between pulses it leans 0.2 V to the idle side.
Xc_sp gate_p shift_p cap_cmim w=6u l=6u $ 54 fF against about 12 fF of gate
Xc_sn gate_n shift_n cap_cmim w=6u l=6u
Xr_sp shift_p ref_lo vss rppd w=0.5u l=96u $ 50 kohm, 3 ns
Xr_sn shift_n ref_hi vss rppd w=0.5u l=96u
Xp_rf ref_hi pbias vdda vdda sg13_hv_pmos w=2u l=0.45u $ 25 uA
Xr_rh ref_hi ref_lo vss rppd w=0.5u l=15.4u $ 8 kohm, 0.2 V
Xr_rl ref_lo ref_d vss rppd w=0.5u l=11.5u $ 6 kohm, 0.15 V
Xn_rd ref_d ref_d vss vss sg13_lv_nmos w=2u l=0.13u $ same current density as the pair
Xp_lb lv_bias pbias vdda vdda sg13_hv_pmos w=4u l=0.45u
Xn_lb lv_bias lv_bias vss vss sg13_lv_nmos w=2u l=0.5u
Xn_ct cmos_s lv_bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ 200 uA from vddd
Xn_cp load_p shift_p cmos_s vss sg13_lv_nmos w=8u l=0.13u ng=4
Xn_cn load_n shift_n cmos_s vss sg13_lv_nmos w=8u l=0.13u ng=4
Xp_lp load_p load_p vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
Xp_ln load_n load_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
Xn_kp load_p lv_bias vss vss sg13_lv_nmos w=2.4u l=0.5u $ 60 uA keeps the diode awake
Xn_kn load_n lv_bias vss vss sg13_lv_nmos w=2.4u l=0.5u
Xp_mp mirror load_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
Xn_mm mirror mirror vss vss sg13_lv_nmos w=2u l=0.13u
Xn_mo cmos_o mirror vss vss sg13_lv_nmos w=6u l=0.13u ng=3
Xp_mo cmos_o load_p vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6
Xn_co cmos_o en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* PULSE BUFFER
Xn_b1 pulse_a cmos_o vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ low trip point, so a narrow pulse still switches it
Xp_b1 pulse_a cmos_o vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xn_b2 pulse_b pulse_a vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2
Xp_b2 pulse_b pulse_a vddd vddd sg13_lv_pmos w=6.6u l=0.13u ng=3
Xn_b3 pulse_c pulse_b vss vss sg13_lv_nmos w=7.3u l=0.13u ng=4
Xp_b3 pulse_c pulse_b vddd vddd sg13_lv_pmos w=14.6u l=0.13u ng=7
Xn_b4 pulse_d pulse_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xp_b4 pulse_d pulse_c vddd vddd sg13_lv_pmos w=32u l=0.13u ng=16
Xn_b5 pulse_e pulse_d vss vss sg13_lv_nmos w=35u l=0.13u ng=18
Xp_b5 pulse_e pulse_d vddd vddd sg13_lv_pmos w=70u l=0.13u ng=35
Xn_b6 pulse pulse_e vss vss sg13_lv_nmos w=77u l=0.13u ng=38
Xp_b6 pulse pulse_e vddd vddd sg13_lv_pmos w=154u l=0.13u ng=77

* SWITCH-ON DELAY
* The NMOS gate gets the pulse ANDed with a copy two inverters late, so the switch
* turns on after the PMOS has let go and the narrowest code needs no narrower pulse
* through the buffers.
Xn_l1 late_a pulse_d vss vss sg13_lv_nmos w=3u l=0.13u ng=2
Xp_l1 late_a pulse_d vddd vddd sg13_lv_pmos w=6u l=0.13u ng=3
Xn_l2 late late_a vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xp_l2 late late_a vddd vddd sg13_lv_pmos w=16u l=0.13u ng=8
Xn_nd1 narrow_b pulse_d narrow_x vss sg13_lv_nmos w=24u l=0.13u ng=12
Xn_nd2 narrow_x late vss vss sg13_lv_nmos w=24u l=0.13u ng=12
Xp_nd1 narrow_b pulse_d vddd vddd sg13_lv_pmos w=16u l=0.13u ng=8
Xp_nd2 narrow_b late vddd vddd sg13_lv_pmos w=16u l=0.13u ng=8
Xn_pn pulse_n narrow_b vss vss sg13_lv_nmos w=32u l=0.13u ng=16
Xp_pn pulse_n narrow_b vddd vddd sg13_lv_pmos w=64u l=0.13u ng=32

* SWITCH DRIVER
* Both gates are coupled from the 1.2 V pulse. Between pulses each gate is held at
* its replica level by a follower near its threshold, which can only pull one way,
* so the rest level does not move with the pulse duty or after a gap. The PMOS rests
* about 1.45 V below vdda and is driven about 0.9 V towards vdda during the pulse,
* which leaves it off at every corner while the NMOS pulls inj_b down.
Xc_n pulse_n drive_n cap_cmim w=28u l=28u $ 1.2 pF against about 200 fF of gate
Xc_p pulse drive_p cap_cmim w=40u l=40u $ 2.4 pF against about 600 fF of gate
Xn_drv inj_b drive_n vss vss sg13_hv_nmos w=96u l=0.45u ng=16 $ 9.6 mA at 1.45 V, table hv_nmos
Xp_drv inj_b drive_p vdda vdda sg13_hv_pmos w=300u l=0.45u ng=48 $ 8.3 mA at 1.45 V, table hv_pmos

* NMOS GATE REST
* rest_n is a replica of the driver NMOS near its threshold, and clamp_n sits one
* follower gate-source voltage above it
Xp_rn clamp_n pbias vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ 6 uA
Xn_rfn clamp_n clamp_n rest_n vss sg13_hv_nmos w=12u l=0.45u ng=2 $ 0.5 uA/um, as the follower
Xn_rn rest_n rest_n vss vss sg13_hv_nmos w=12u l=0.45u ng=2 $ 0.5 uA/um, at the threshold, table hv_nmos
Xc_cn clamp_n vss cap_cmim w=10u l=10u $ 150 fF holds the follower gate against the pulse
Xn_fn vddd clamp_n drive_n vss sg13_hv_nmos w=120u l=0.45u ng=12 $ follower, 60 uA from vddd, wide for its gm
Xn_sn drive_n nbias vss vss sg13_hv_nmos w=6u l=0.45u $ 60 uA

* PMOS GATE REST
* rest_p is a replica of the driver PMOS at its rest current density, and clamp_p
* sits one follower gate-source voltage above it
Xp_rp rest_p rest_p vdda vdda sg13_hv_pmos w=0.4u l=0.45u $ 9 uA, vdda less 1.47 V at tt, table hv_pmos
Xp_fp clamp_p pbias vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ 6 uA
Xc_cp clamp_p vdda cap_cmim w=10u l=10u $ 150 fF holds the follower gate against the pulse
Xn_rfp clamp_p clamp_p rest_p vss sg13_hv_nmos w=12u l=0.45u ng=2 $ 0.5 uA/um, as the follower
Xn_rp rest_p nbias vss vss sg13_hv_nmos w=1.5u l=0.45u $ 15 uA, the replica and the follower leg
Xn_fp vdda clamp_p drive_p vss sg13_hv_nmos w=100u l=0.45u ng=10 $ follower, 50 uA, wide for its gm
Xn_sp drive_p nbias vss vss sg13_hv_nmos w=5u l=0.45u $ 50 uA

* STANDBY
* With en low both driver gates and both follower gates are pulled to vss, so the PMOS
* holds inj_b at vdda and no follower conducts
Xn_offp drive_p en_b vss vss sg13_hv_nmos w=1u l=0.45u
Xn_offn drive_n en_b vss vss sg13_hv_nmos w=1u l=0.45u
Xn_offcp clamp_p en_b vss vss sg13_hv_nmos w=1u l=0.45u
Xn_offcn clamp_n en_b vss vss sg13_hv_nmos w=1u l=0.45u

* REPLICA
Xn_rep injrep narrow_b vss vss sg13_lv_nmos w=2u l=0.13u
Xp_rep injrep narrow_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
Xc_rep injrep vss cap_cmim w=2.3u l=2.3u $ 8 fF on the weak pull-up, so injrep rises with the switch

.ends pulsegen
