* MOS junction areas and perimeters are left at 0, so the kit models compute them.

* LATCH
* Data pair on top, clock pair below, tail of nx units of 100 uA.
.subckt divider_latch dp dn cp cn qp qn nb vdda vss nx=1 lload=6u
xrp vdda qp vss rppd w=0.5u l={lload}   $ 6u is 3.5 kohm for 350 mV at 100 uA
xrn vdda qn vss rppd w=0.5u l={lload}
xq1 qn dp track vss npn13G2 Nx=1   $ single emitter, fT 96 to 153 GHz at 100 to 200 uA, table npn13g2
xq2 qp dn track vss npn13G2 Nx=1
xq3 qn qp hold vss npn13G2 Nx=1
xq4 qp qn hold vss npn13G2 Nx=1
xq5 track cp tail vss npn13G2 Nx=1
xq6 hold cn tail vss npn13G2 Nx=1
xqt tail nb emitter vss npn13G2 Nx={nx}   $ nx copies of the 100 uA reference
xre emitter vss vss rppd w={nx*0.5u} l=3.12u   $ 2 kohm over nx, 0.2 V drop
.ends divider_latch

* AND GATE
* q = a and b, with b on the lower level.
.subckt divider_and ap an bp bn qp qn nb vdda vss nx=1 lload=6u
xrp vdda qp vss rppd w=0.5u l={lload}
xrn vdda qn vss rppd w=0.5u l={lload}
xq1 qn ap pass vss npn13G2 Nx=1
xq2 qp an pass vss npn13G2 Nx=1
xq3 qp vdda block vss npn13G2 Nx=1
xq5 pass bp tail vss npn13G2 Nx=1
xq6 block bn tail vss npn13G2 Nx=1
xqt tail nb emitter vss npn13G2 Nx={nx}
xre emitter vss vss rppd w={nx*0.5u} l=3.12u
.ends divider_and

* LEVEL SHIFT
* Emitter followers, 50 uA a side with lsink=7.66u, 100 uA with 3.12u.
.subckt divider_follower ip in op on nb vdda vss lsink=7.66u
xqp vdda ip op vss npn13G2 Nx=1
xqn vdda in on vss npn13G2 Nx=1
xsp op nb ep vss npn13G2 Nx=1
xsn on nb en vss npn13G2 Nx=1
xrp ep vss vss rppd w=0.5u l={lsink}   $ 4.4 kohm for 50 uA
xrn en vss vss rppd w=0.5u l={lsink}
.ends divider_follower

* CMOS TO CML
* The pair switches between full-swing complementary inputs, so a resistor tail
* sets about 100 uA. The NMOS cuts the tail when the block is disabled.
.subckt divider_entry a ab qp qn en vdda vss
xrp vdda qp vss rppd w=0.5u l=6u
xrn vdda qn vss rppd w=0.5u l=6u
xq1 qn a tail vss npn13G2 Nx=1
xq2 qp ab tail vss npn13G2 Nx=1
xrt tail foot vss rppd w=0.5u l=7.16u   $ 4.1 kohm, 100 uA from a 1.2 V input
xmt foot en vss vss sg13_lv_nmos w=2u l=0.13u
.ends divider_entry

* RESET CLAMP
* Pulls one latch output about 1.5 latch currents below the rail while hold is high.
.subckt divider_clamp node hold vss lclamp=16.6u
xm node hold drain vss sg13_hv_nmos w=2u l=0.45u   $ thick oxide, its drain sits near 1.6 V
xr drain vss vss rppd w=0.5u l={lclamp}
.ends divider_clamp

.subckt divider ckp ckn swallow rst arm injrep ibias en d2p d2n d4p d4n d8p d8n d16p d16n vdda vddd vss

* BIAS
xqref ibias ibias eref vss npn13G2 Nx=1   $ 100 uA diode, pin near 1.0 V
xrref eref vss vss rppd w=0.5u l=3.12u
xinven enb en vddd vss sg13g2_inv_1
xmoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u   $ tails off when disabled

* RELEASE CONTROL
* A NOR latch catches the injrep pulse, because a 100 ps pulse is too short to
* clock a kit flop at the slow corner and a latch sets in two gate delays. With
* arm low the latch is held set, so the reset lets go as rst falls.
xinvarm armb arm vddd vss sg13g2_inv_1
xfired fired rst firedb vddd vss sg13g2_nor2_1
xfiredb firedb injrep armb fired vddd vss sg13g2_nor3_1
* The clamps are released with en low, so standby draws nothing through them from any state.
xnorhold hold fired enb vddd vss sg13g2_nor2_2
xinvsw swallowb swallow vddd vss sg13g2_inv_1

* RELEASE REQUEST
* injrep raises the request through one gate and the latch keeps it, so the
* request follows the injrep rise by one gate and the converter. Through the
* latch it came 140 ps later at ss and met the clock edge that takes it.
xinvrst rstb rst vddd vss sg13g2_inv_1
xrunq runq injrep rstb fired vddd vss sg13g2_a21o_1
xrunqb runqb injrep rstb fired vddd vss sg13g2_a21oi_1

* CMOS INPUTS
xrunin runq runqb runp runn en vdda vss divider_entry
xswin swallow swallowb swp swn en vdda vss divider_entry

* RING CLOCK TO LOWER LEVEL
xckl ckp ckn ckpl cknl ibias vdda vss divider_follower

* RUN SYNCHRONISER
* Sampled on the rising clock edge. The clock is the enable generator's select,
* which rises half a period after the crossing at the lock point, and the request
* arrives between that edge and the one before at every corner and width code.
xrunm runp runn cknl ckpl runmp runmn ibias vdda vss divider_latch
xruns runmp runmn ckpl cknl runsp runsn ibias vdda vss divider_latch

* SWALLOW EDGE
xs1m swp swn cknl ckpl s1mp s1mn ibias vdda vss divider_latch
xs1s s1mp s1mn ckpl cknl s1p s1n ibias vdda vss divider_latch
xs2m s1p s1n cknl ckpl s2mp s2mn ibias vdda vss divider_latch
xs2s s2mp s2mn ckpl cknl s2p s2n ibias vdda vss divider_latch
xs2l s2p s2n s2pl s2nl ibias vdda vss divider_follower
* keep is low for the one ring cycle in which s1 is high and s2 still low
xkeep s1p s1n s2nl s2pl keepn keepp ibias vdda vss divider_and
xkeepl keepp keepn keeppl keepnl ibias vdda vss divider_follower

* CLOCK GATE
xgo runsp runsn keeppl keepnl gop gon ibias vdda vss divider_and
* The gate enable changes only while the ring clock is low, so no runt pulse reaches stage 1.
xgate gop gon cknl ckpl gatep gaten ibias vdda vss divider_latch
xgatel gatep gaten gatepl gatenl ibias vdda vss divider_follower
xgck ckp ckn gatepl gatenl gckp gckn ibias vdda vss divider_and nx=2 lload=2.64u
xgckl gckp gckn gckpl gcknl ibias vdda vss divider_follower lsink=3.12u

* STAGE 1
xm1 d2n d2p gckpl gcknl m1p m1n ibias vdda vss divider_latch nx=2 lload=2.64u
xs1 m1p m1n gcknl gckpl d2p d2n ibias vdda vss divider_latch nx=2 lload=2.64u
xcm1 m1n hold vss divider_clamp lclamp=6.97u
xcs1 d2n hold vss divider_clamp lclamp=6.97u

* STAGE 2
xc2 d2p d2n c2pl c2nl ibias vdda vss divider_follower
xm2 d4n d4p c2pl c2nl m2p m2n ibias vdda vss divider_latch
xs2 m2p m2n c2nl c2pl d4p d4n ibias vdda vss divider_latch
xcm2 m2n hold vss divider_clamp
xcs2 d4p hold vss divider_clamp

* STAGE 3
xc3 d4p d4n c3pl c3nl ibias vdda vss divider_follower
xm3 d8n d8p c3pl c3nl m3p m3n ibias vdda vss divider_latch
xs3 m3p m3n c3nl c3pl d8p d8n ibias vdda vss divider_latch
xcm3 m3n hold vss divider_clamp
xcs3 d8n hold vss divider_clamp

* STAGE 4
xc4 d8p d8n c4pl c4nl ibias vdda vss divider_follower
xm4 d16n d16p c4pl c4nl m4p m4n ibias vdda vss divider_latch
xs4 m4p m4n c4nl c4pl d16p d16n ibias vdda vss divider_latch
xcm4 m4n hold vss divider_clamp
xcs4 d16p hold vss divider_clamp

* WIRE LOADS
xwgp gckpl vss cparasitic c=4f   $ 30 um to stage 1
xwgn gcknl vss cparasitic c=4f
.ends divider
