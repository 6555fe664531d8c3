* MOS junction areas and perimeters are left at 0, so the kit models compute them.

* Each bias output sums a PTAT and a CTAT share, weighted for a flat current at 27 C
.subckt bias_out out core_g ctat_g en_off vdda
Xp_ptat src core_g vdda vdda sg13_hv_pmos w=31.4u l=4u ng=4
Xp_ctat src ctat_g vdda vdda sg13_hv_pmos w=107u l=2u ng=8
Xp_sw out en_off src vdda sg13_hv_pmos w=4u l=0.45u
.ends bias_out

.subckt bias en ib_ring ib_buf ib_pg ib_div ib_en ib_dac vdda vddd vss

* PTAT CORE
* 54 mV of delta-Vbe across 10.8 kohm sets 5 uA a branch. The cascode holds the
* eight-emitter collector near one Vbe, like the diode's, to keep vdda out of the ratio
Xq_core1 core_a core_a vss vss npn13G2 Nx=1
Xq_core8 core_c core_a core_e vss npn13G2 Nx=8
Xq_cas core_g vbe_c core_c vss npn13G2 Nx=8
Xr_core core_e vss vss rppd w=0.5u l=20.8u
Xp_core_a core_a core_g vdda vdda sg13_hv_pmos w=4u l=4u
Xp_core_b core_g core_g vdda vdda sg13_hv_pmos w=4u l=4u $ long for low channel-length modulation
Xc_core core_g vdda cap_cmim w=5u l=5u

* STARTUP
* about 0.5 uA into core_a and into vbe_c lifts the core out of its zero-current state
Xp_start core_a vss vdda vdda sg13_hv_pmos w=0.3u l=40u
Xp_start2 vbe_c vss vdda vdda sg13_hv_pmos w=0.3u l=40u

* FAST START
* The output mirror gates carry a few pF, which the 0.5 uA start current alone
* slews for about a microsecond. A small replica of the core, fed 20 % more than
* the mirror current, pulls sense low while the core is below its operating
* point, and kick then discharges both gate lines through rppd resistors. The
* resistors set the kick current rather than the hv NMOS, which keeps the
* release point alike at the three corners. en and en_off gate the replica and
* the kick, so standby current is unchanged.
Xp_feed_rep rep_f core_g vdda vdda sg13_hv_pmos w=4.8u l=4u $ 1.2 times p_core_a
Xp_rep_sw rep_a en_off rep_f vdda sg13_hv_pmos w=2u l=0.45u
Xq_rep1 rep_a rep_a vss vss npn13G2 Nx=1
Xq_rep8 sense rep_a rep_e vss npn13G2 Nx=8
Xr_rep rep_e rep_s vss rppd w=0.5u l=20.8u $ 10.8 kohm like r_core
Xn_rep rep_s en vss vss sg13_hv_nmos w=2u l=0.45u
Xp_sense sense core_g vdda vdda sg13_hv_pmos w=4u l=4u $ same as p_core_b
Xp_inv_en inv_s en_off vdda vdda sg13_hv_pmos w=1u l=0.45u
Xp_inv kick sense inv_s vdda sg13_hv_pmos w=0.5u l=0.45u
Xn_inv kick sense vss vss sg13_hv_nmos w=0.5u l=0.45u
Xn_hold kick en_off vss vss sg13_hv_nmos w=0.5u l=0.45u
Xn_kick_core kick_core kick vss vss sg13_hv_nmos w=4u l=0.45u
Xr_kick_core core_g kick_core vss rppd w=0.5u l=5u $ 2.6 kohm
Xn_kick_ctat kick_ctat kick vss vss sg13_hv_nmos w=4u l=0.45u
Xr_kick_ctat ctat_g kick_ctat vss rppd w=0.5u l=26u $ 13.5 kohm

* CTAT CELL
* q_vbe holds its own Vbe across r_vbe, and the follower's current comes back through p_ctat
Xp_feed vbe_c core_g vdda vdda sg13_hv_pmos w=4u l=4u
Xq_vbe vbe_c vbe_b vss vss npn13G2 Nx=8
Xq_fol ctat_g vbe_c vbe_b vss npn13G2 Nx=8
Xr_vbe vbe_b vss vss rppd w=0.5u l=144u $ 75 kohm, 10 uA at 27 C
Xp_ctat ctat_g ctat_g vdda vdda sg13_hv_pmos w=16u l=2u ng=4 $ gate above the follower's base
Xc_ctat ctat_g vdda cap_cmim w=5u l=5u
Xc_vbe vbe_c vss cap_cmim w=3u l=3u

* ENABLE LEVEL SHIFT
* en_off sits at vdda in standby and opens every output switch
Xn_en en_off en vss vss sg13_hv_nmos w=2u l=0.45u
Xp_en en_off vss vdda vdda sg13_hv_pmos w=0.3u l=40u

* LINE DRIVERS
* While en is high, a copy of the core and the CTAT cell at five times their
* current drives each gate line through a five-times diode, which cuts the
* lines' settling time about sixfold. The copy shares only gates with the
* core, so the core and the lines keep their standby operating point. Its
* emitters return through n_drv_g on en, and in standby it floats at zero
* current while both diode switches are open.
Xp_on en_on en_off vdda vdda sg13_hv_pmos w=1u l=0.45u
Xn_on en_on en_off vss vss sg13_hv_nmos w=1u l=0.45u
Xn_drv_g drv_g en vss vss sg13_hv_nmos w=20u l=0.45u $ every copy emitter returns here, so its drop cancels
Xp_drv_a drv_a core_g vdda vdda sg13_hv_pmos w=4u l=4u m=5
Xp_drv_start drv_a vss vdda vdda sg13_hv_pmos w=0.3u l=40u m=5 $ p_start is part of the core's balance
Xq_drv1 drv_a drv_a drv_g vss npn13G2 Nx=1 m=5
Xq_drv8 drv_c drv_a drv_e vss npn13G2 Nx=8 m=5
Xr_drv drv_e drv_g vss rppd w=0.5u l=20.8u m=5
Xq_drv_cas drv_d drv_vc drv_c vss npn13G2 Nx=8 m=5
Xp_drv_core drv_d core_g vdda vdda sg13_hv_pmos w=4u l=4u m=5
Xn_drv_dsw drv_d en_on core_g vss sg13_hv_nmos w=4u l=0.45u
Xp_drv_dsw drv_d en_off core_g vdda sg13_hv_pmos w=4u l=0.45u
Xp_drv_feed drv_vc core_g vdda vdda sg13_hv_pmos w=4u l=4u m=5
Xp_drv_start2 drv_vc vss vdda vdda sg13_hv_pmos w=0.3u l=40u m=5
Xq_drv_vbe drv_vc drv_vb drv_g vss npn13G2 Nx=8 m=5
Xq_drv_fol drv_t drv_vc drv_vb vss npn13G2 Nx=8 m=5
Xr_drv_vbe drv_vb drv_g vss rppd w=0.5u l=144u m=5
Xc_drv_vbe drv_vc vss cap_cmim w=3u l=3u m=5
Xp_drv_ctat drv_t ctat_g vdda vdda sg13_hv_pmos w=16u l=2u ng=4 m=5
Xn_drv_tsw drv_t en_on ctat_g vss sg13_hv_nmos w=4u l=0.45u
Xp_drv_tsw drv_t en_off ctat_g vdda sg13_hv_pmos w=4u l=0.45u

* OUTPUT MIRRORS
Xo1 ib_ring core_g ctat_g en_off vdda bias_out
Xo2 ib_buf core_g ctat_g en_off vdda bias_out
Xo3 ib_pg core_g ctat_g en_off vdda bias_out
Xo4 ib_div core_g ctat_g en_off vdda bias_out
Xo5 ib_en core_g ctat_g en_off vdda bias_out
Xo6 ib_dac core_g ctat_g en_off vdda bias_out

.ends bias
