* MOS junction areas and perimeters are left at 0, so the kit models compute them.

* LATCH
.subckt enable_latch dp dn cp cn qp qn nb vdda vss nx=1 lload=6u
xrp vdda qp vss rppd w=0.5u l={lload}
xrn vdda qn vss rppd w=0.5u l={lload}
xq1 qn dp track vss npn13G2 Nx=1
xq2 qp dn track vss npn13G2 Nx=1
xq3 qn qp hold vss npn13G2 Nx=1
xq4 qp qn hold vss npn13G2 Nx=1
xq5 track cp tail vss npn13G2 Nx=1
xq6 hold cn tail vss npn13G2 Nx=1
xqt tail nb emitter vss npn13G2 Nx={nx}
xre emitter vss vss rppd w={nx*0.5u} l=3.12u
.ends enable_latch

* AND GATE
.subckt enable_and ap an bp bn qp qn nb vdda vss
xrp vdda qp vss rppd w=0.5u l=6u
xrn vdda qn vss rppd w=0.5u l=6u
xq1 qn ap pass vss npn13G2 Nx=1
xq2 qp an pass vss npn13G2 Nx=1
xq3 qp vdda block vss npn13G2 Nx=1
xq5 pass bp tail vss npn13G2 Nx=1
xq6 block bn tail vss npn13G2 Nx=1
xqt tail nb emitter vss npn13G2 Nx=1
xre emitter vss vss rppd w=0.5u l=3.12u
.ends enable_and

* EXCLUSIVE OR
* b high inverts a, with b on the lower level.
.subckt enable_xor ap an bp bn qp qn nb vdda vss
xrp vdda qp vss rppd w=0.5u l=6u
xrn vdda qn vss rppd w=0.5u l=6u
xq1 qp ap invert vss npn13G2 Nx=1
xq2 qn an invert vss npn13G2 Nx=1
xq3 qn ap pass vss npn13G2 Nx=1
xq4 qp an pass vss npn13G2 Nx=1
xq5 invert bp tail vss npn13G2 Nx=1
xq6 pass bn tail vss npn13G2 Nx=1
xqt tail nb emitter vss npn13G2 Nx=1
xre emitter vss vss rppd w=0.5u l=3.12u
.ends enable_xor

* LEVEL SHIFT
.subckt enable_follower ip in op on nb vdda vss
xqp vdda ip op vss npn13G2 Nx=1
xqn vdda in on vss npn13G2 Nx=1
xsp op nb ep vss npn13G2 Nx=1
xsn on nb en vss npn13G2 Nx=1
xrp ep vss vss rppd w=0.5u l=7.66u
xrn en vss vss rppd w=0.5u l=7.66u
.ends enable_follower

* CMOS TO CML
* The pair switches between full-swing complementary inputs, so a resistor tail
* sets about 100 uA. The NMOS cuts the tail when the block is disabled.
.subckt enable_entry a ab qp qn en vdda vss
xrp vdda qp vss rppd w=0.5u l=6u
xrn vdda qn vss rppd w=0.5u l=6u
xq1 qn a tail vss npn13G2 Nx=1
xq2 qp ab tail vss npn13G2 Nx=1
xrt tail foot vss rppd w=0.5u l=7.16u   $ 4.1 kohm, 100 uA from a 1.2 V input
xmt foot en vss vss sg13_lv_nmos w=2u l=0.13u
.ends enable_entry

* CML TO CMOS
* Followers with a 0.73 V resistor drop bring the CML pair to about 0.8 V for an
* NMOS pair on vddd. The MIM capacitors bypass the drop for the edges.
.subckt enable_exit ip in out nb en vdda vddd vss
xqp vdda ip fp vss npn13G2 Nx=1
xqn vdda in fn vss npn13G2 Nx=1
xrsp fp gp vss rppd w=0.5u l=27.5u   $ 14.7 kohm at 50 uA
xrsn fn gn vss rppd w=0.5u l=27.5u
xcsp fp gp cap_cmim w=4u l=4u   $ 24 fF, several times the pair gate
xcsn fn gn cap_cmim w=4u l=4u
xsp gp nb ep vss npn13G2 Nx=1
xsn gn nb esn vss npn13G2 Nx=1
xrep ep vss vss rppd w=0.5u l=7.66u
xren esn vss vss rppd w=0.5u l=7.66u
xmp mirror gp tail vss sg13_lv_nmos w=2u l=0.13u   $ switches fully with 350 mV a side
xmn amp gn tail vss sg13_lv_nmos w=2u l=0.13u
xlp mirror mirror vddd vddd sg13_lv_pmos w=2u l=0.13u
xln amp mirror vddd vddd sg13_lv_pmos w=2u l=0.13u
xrt tail foot vss rppd w=0.5u l=9u   $ about 100 uA from a 0.5 V source node
xmt foot en vss vss sg13_lv_nmos w=2u l=0.13u
xinv1 ampb amp vddd vss sg13g2_inv_1
xinv2 out ampb vddd vss sg13g2_inv_2
.ends enable_exit

.subckt enable d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep ibias en en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase vdda vddd vss

* BIAS
xqref ibias ibias eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=0.5u l=3.12u
xinven enb en vddd vss sg13g2_inv_1
xmoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u

* WINDOW DECODE
xckl ckp ckn ckpl cknl ibias vdda vss enable_follower
xd8l d8p d8n d8pl d8nl ibias vdda vss enable_follower
xwin d4p d4n d8nl d8pl winp winn ibias vdda vss enable_and

* RETIMING
* Sampled on the falling ring edge, 400 ps after the divider state changes.
xwm winp winn ckpl cknl wmp wmn ibias vdda vss enable_latch
xws wmp wmn cknl ckpl wsp wsn ibias vdda vss enable_latch
* A third latch delays both windows by half a ring period to centre the injection in A.
xwd wsp wsn ckpl cknl wrp wrn ibias vdda vss enable_latch

* GRAY STATE
* Each bit is the xor of two neighbouring divider outputs, with d16 as the top bit.
xd4l d4p d4n d4pl d4nl ibias vdda vss enable_follower
xd16l d16p d16n d16pl d16nl ibias vdda vss enable_follower
xg0 d2p d2n d4pl d4nl g0p g0n ibias vdda vss enable_xor
xg1 d4p d4n d8pl d8nl g1p g1n ibias vdda vss enable_xor
xg2 d8p d8n d16pl d16nl g2p g2n ibias vdda vss enable_xor

* STATE RETIMING
* Sampled on the falling ring edge like the window, so the ripple and the xor
* have a whole ring period to settle and all bits leave on one edge.
xsm0 g0p g0n ckpl cknl s0mp s0mn ibias vdda vss enable_latch
xss0 s0mp s0mn cknl ckpl s0p s0n ibias vdda vss enable_latch
xsm1 g1p g1n ckpl cknl s1mp s1mn ibias vdda vss enable_latch
xss1 s1mp s1mn cknl ckpl s1p s1n ibias vdda vss enable_latch
xsm2 g2p g2n ckpl cknl s2mp s2mn ibias vdda vss enable_latch
xss2 s2mp s2mn cknl ckpl s2p s2n ibias vdda vss enable_latch
xsm3 d16p d16n ckpl cknl s3mp s3mn ibias vdda vss enable_latch
xss3 s3mp s3mn cknl ckpl s3p s3n ibias vdda vss enable_latch

* LOCK PHASE
* The ring clock is sampled by the even injrep as it falls, between the ring
* crossing that follows the release at either lock point and the next crossing.
* The two entry inputs come from parallel gates so that they cross together.
xinjg injg injrep even vddd vss sg13g2_and2_1
xinjgb injgb injrep even vddd vss sg13g2_nand2_1
xinjin injg injgb injcp injcn en vdda vss enable_entry
xinjl injcp injcn injcpl injcnl ibias vdda vss enable_follower
* The master tracks the ring clock while injrep is high, and its lag sets where
* the sample falls. With a 2.1 kohm load it is about 70 ps after the crossing at tt.
xpm ckp ckn injcpl injcnl pmp pmn ibias vdda vss enable_latch lload=4u
xps pmp pmn injcnl injcpl psp psn ibias vdda vss enable_latch

* TO CMOS
xwexit wrp wrn window ibias en vdda vddd vss enable_exit
xs0exit s0p s0n divstate0 ibias en vdda vddd vss enable_exit
xs1exit s1p s1n divstate1 ibias en vdda vddd vss enable_exit
xs2exit s2p s2n divstate2 ibias en vdda vddd vss enable_exit
* The top Gray bit is the retimed d16, so divclk rises with the step into state 8.
xs3exit s3p s3n d16 ibias en vdda vddd vss enable_exit
xpexit psp psn lock_phase ibias en vdda vddd vss enable_exit
xdiv divclk d16 vddd vss sg13g2_buf_2
xst3 divstate3 d16 vddd vss sg13g2_buf_2
xd16b d16b d16 vddd vss sg13g2_inv_1

* EVEN CYCLE
* clk78 is sampled where the retimed d16 enters the level of window A, about 2.4 ring periods ahead of it.
xeven even evenb d16b clk78 en vddd vss sg13g2_dfrbp_1
xsela sela even d16b vddd vss sg13g2_and2_1
xselb selb even d16 vddd vss sg13g2_and2_1

* WINDOWS
* Both windows take their edges from the same window signal on the same pin of equal gates.
xena en_a window sela vddd vss sg13g2_and2_2
xenb en_b window selb vddd vss sg13g2_and2_2

* INJECTION DETECT
xdetmux detnext endet en_a even vddd vss sg13g2_mux2_1
* The injrep pulse is stretched before it clocks the flop, because a 100 ps
* clock pulse is too short for the kit flop at the slow corner.
xinjdly injdly injrep vddd vss sg13g2_dlygate4sd3_1
xinjclk injclk injrep injdly vddd vss sg13g2_or2_1
xdet endet detb injclk detnext en vddd vss sg13g2_dfrbp_1
.ends enable
