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

* LEVEL SHIFT
.subckt enable_follower ip in op on nb vdda vss lsink=7.66u
xqp vdda ip op vss npn13G2 Nx=1
xqn vdda in on vss npn13G2 Nx=1
xsp op nb ep vss npn13G2 Nx=1
xsn on nb en vss npn13G2 Nx=1
xrp ep vss vss rppd w=0.5u l={lsink}   $ 50 uA with 7.66u, 100 uA with 3.12u
xrn en vss vss rppd w=0.5u l={lsink}
.ends enable_follower

* CLOCK SELECT
* q = c xor s. The ring clock drives the upper quad and the held select, one
* follower down, picks the pair. The output drives the divider's clock input.
.subckt enable_select cp cn sp sn qp qn nb vdda vss
xrp vdda qp vss rppd w=0.5u l=2.64u   $ 1.75 kohm for 350 mV at 200 uA
xrn vdda qn vss rppd w=0.5u l=2.64u
xq1 qn cp keep vss npn13G2 Nx=1   $ 200 uA halves the charge that ph0/ph4 must move
xq2 qp cn keep vss npn13G2 Nx=1
xq3 qp cp invert vss npn13G2 Nx=1
xq4 qn cn invert vss npn13G2 Nx=1
xq5 keep sn tail vss npn13G2 Nx=1   $ static after the release, so its speed does not matter
xq6 invert sp tail vss npn13G2 Nx=1
xqt tail nb emitter vss npn13G2 Nx=2   $ two copies of the 100 uA reference
xre emitter vss vss rppd w=1u l=3.12u
.ends enable_select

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

.subckt enable d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep rst ibias en en_a en_b divclk endet
+ divstate0 divstate1 divstate2 divstate3 lock_phase slip divckp divckn vdda vddd vss

* BIAS
xqref ibias ibias eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=0.5u l=3.12u
xinven enb en vddd vss sg13g2_inv_1
xmoff ibias enb vss vss sg13_lv_nmos w=1u l=0.13u

* RING CLOCK SELECT
* The clock is inverted while the held select is high, so the divider and
* every retiming latch here meet the injection at the same clock phase at
* both lock points. The lock-phase sample itself takes the ring clock.
* The select follows lock_phase only while rst holds the divider and keeps
* the last sample once rst falls. A change on a running divider would put a
* runt on its clock and add half a count, so it is reported on slip instead.
* The select is cleared while rst is high until an injection has come in the
* same reset, so a reset that falls before any injection leaves it low instead
* of at the sample flop's power-up state, and a ring at the other phase then
* sets slip. The clear is released through rstb as rst falls, well before seen
* clears, and it stays off the data path, which must pass a lock phase sampled
* 0.8 ns before the release at ss.
xrstinv rstb rst vddd vss sg13g2_inv_1
xseenrst seenrst rst en vddd vss sg13g2_and2_1
xseen seen seenb detor vddd seenrst vddd vss sg13g2_dfrbp_1
xheldrst heldrstb rstb seen vddd vss sg13g2_or2_1
xheld held lock_phase rst heldrstb vddd vss sg13g2_dlhrq_1
xheldinv heldb held vddd vss sg13g2_inv_1
xheldin held heldb heldp heldn en vdda vss enable_entry
xheldl heldp heldn heldpl heldnl ibias vdda vss enable_follower
xsel ckp ckn heldpl heldnl divckp divckn ibias vdda vss enable_select
xwsp divckp vss cparasitic c=4f   $ 30 um to the divider
xwsn divckn vss cparasitic c=4f

* WINDOW DECODE
xckl divckp divckn ckpl cknl ibias vdda vss enable_follower
xd8l d8p d8n d8pl d8nl ibias vdda vss enable_follower
xwin d4p d4n d8nl d8pl winp winn ibias vdda vss enable_and

* RETIMING
* Sampled on the falling clock edge, 400 ps after the divider state changes.
xwm winp winn ckpl cknl wmp wmn ibias vdda vss enable_latch
xws wmp wmn cknl ckpl wsp wsn ibias vdda vss enable_latch
* A third latch delays both windows by half a ring period, which opens A's ring
* interval 200 ps before the lock crossing from the reset state 5.
xwd wsp wsn ckpl cknl wrp wrn ibias vdda vss enable_latch

* GRAY STATE
* Each Gray bit is a copy of the master latch of the next divider stage: the inverted
* upper output tracks while the lower output is high and holds as it falls, so the bit
* is d(k) xor d(k+1) and changes only on a rising d(k), with no pulse while the upper
* output ripples. d16 is the top bit.
xd2l d2p d2n d2pl d2nl ibias vdda vss enable_follower
xd4l d4p d4n d4pl d4nl ibias vdda vss enable_follower
xg0 d4n d4p d2pl d2nl g0p g0n ibias vdda vss enable_latch
xg1 d8n d8p d4pl d4nl g1p g1n ibias vdda vss enable_latch
xg2 d16n d16p d8pl d8nl g2p g2n ibias vdda vss enable_latch

* STATE RETIMING
* Bits 0 and 1 settle well within a ring period and are sampled on the falling edge.
* Bits 2 and 3 reach 385 and 402 ps after it at ss but only 216 and 228 ps at ff, so
* no edge of either sense meets both. An RC delays them by 50 to 130 ps and they are
* sampled on the rising edge one and a half periods after the edge that starts the
* ripple, and so leave 200 ps after the low bits.
xsm0 g0p g0n ckpl cknl s0mp s0mn ibias vdda vss enable_latch
xss0 s0mp s0mn cknl ckpl s0p s0n ibias vdda vss enable_latch
xsm1 g1p g1n ckpl cknl s1mp s1mn ibias vdda vss enable_latch
xss1 s1mp s1mn cknl ckpl s1p s1n ibias vdda vss enable_latch
xcg2 g2p g2n cap_cmim w=3.2u l=3.2u   $ 15 fF across the 3.5 kohm loads, 54 to 80 ps
xsm2 g2p g2n cknl ckpl s2mp s2mn ibias vdda vss enable_latch
xss2 s2mp s2mn ckpl cknl s2p s2n ibias vdda vss enable_latch
xr16p d16p d16pd vss rppd w=0.5u l=6u   $ 3.5 kohm in series with the divider's own load
xr16n d16n d16nd vss rppd w=0.5u l=6u
xc16 d16pd d16nd cap_cmim w=2.3u l=2.3u   $ 8 fF, 65 to 130 ps with both resistances
xsm3 d16pd d16nd cknl ckpl s3mp s3mn ibias vdda vss enable_latch
xss3 s3mp s3mn ckpl cknl s3p s3n ibias vdda vss enable_latch

* LOCK PHASE
* The ring clock is sampled by every injrep as it falls, between the ring crossing
* that follows the release at a lock point and the next crossing. In lock every
* injection sees the same ring phase, so no gate on the even cycle sits in the path.
* Each entry input is two stages from injrep, two inverters on one side and a pass
* gate and an inverter on the other, so both cross together and the pulse keeps its
* width at ss.
xinjb injb injrep vddd vss sg13g2_inv_1
xpassn injt vddd injrep vss sg13_lv_nmos w=0.5u l=0.13u   $ always on, in place of the first inverter
xpassp injt vss injrep vddd sg13_lv_pmos w=0.75u l=0.13u
xinjg injg injb vddd vss sg13g2_inv_1
xinjgb injgb injt vddd vss sg13g2_inv_1
xinjin injg injgb injcp injcn en vdda vss enable_entry
xcinj injcp injcn cap_cmim w=2.3u l=2.3u   $ 8 fF, moves the sample later at every corner
xinjl injcp injcn injcpl injcnl ibias vdda vss enable_follower lsink=3.12u   $ 100 uA, two flops on this clock
* The master tracks the ring clock while injrep is high and holds as it falls.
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
* clk78 is sampled where the retimed d16 rises, about halfway between two clk78
* edges, and carried to the fall of d16 that leads into window A.
xearly early earlyb d16 clk78 en vddd vss sg13g2_dfrbp_1
xeven even evenb d16b early en vddd vss sg13g2_dfrbp_1
xsela sela even d16b vddd vss sg13g2_and2_1
xselb selb even d16 vddd vss sg13g2_and2_1

* WINDOWS
* Both windows take their edges from the same window signal on the same pin of equal gates.
xena en_a window sela vddd vss sg13g2_and2_2
xenb en_b window selb vddd vss sg13g2_and2_2

* INJECTION DETECT
* The slot is the window half a ring period ahead of its delay latch, in the
* half of the divider cycle where d16 is low, so it reads A's ring interval
* 200 ps early. It is sampled 215 to 464 ps after the injrep fall, which
* reads A's interval near the end of the injection's step. The sample clock is
* injrep stretched by a buffer chain, so a narrow pulse keeps its full swing.
xs3l s3p s3n s3pl s3nl ibias vdda vss enable_follower
xslot wsp wsn s3nl s3pl slotp slotn ibias vdda vss enable_and
xdetb1 detb1 injrep vddd vss sg13g2_buf_1
xdetb2 detb2 detb1 vddd vss sg13g2_buf_1
xdetb3 detb3 detb2 vddd vss sg13g2_buf_1
xdetor detor detb1 detb3 vddd vss sg13g2_or2_1
xdetnor detnor detb1 detb3 vddd vss sg13g2_nor2_1
xdetin detor detnor detcp detcn en vdda vss enable_entry
xdetl detcp detcn detcpl detcnl ibias vdda vss enable_follower
xdm slotp slotn detcpl detcnl dmp dmn ibias vdda vss enable_latch
xds dmp dmn detcnl detcpl dsp dsn ibias vdda vss enable_latch
* The late sample alone also reads a window one ring period late as high. The
* window itself is sampled on the lock-phase clock too, 65 to 130 ps after the
* injrep fall, where A has been open for about 200 ps and a late A opens 200 ps
* later, and endet is high only where both read high.
xem wrp wrn injcpl injcnl emp emn ibias vdda vss enable_latch
xes emp emn injcnl injcpl esp esn ibias vdda vss enable_latch
xesl esp esn espl esnl ibias vdda vss enable_follower
xboth dsp dsn espl esnl bothp bothn ibias vdda vss enable_and
xdexit bothp bothn endet ibias en vdda vddd vss enable_exit

* SLIP
* Set at the next injrep by any lock-phase sample that differs from the held
* select, and kept until rst, so a phase that flips and flips back between two
* reads of the logic is still seen.
xslipx differs lock_phase held vddd vss sg13g2_xor2_1
xslipor slipnext differs slip vddd vss sg13g2_or2_1
xslipq slip slipb detor slipnext rstb vddd vss sg13g2_dfrbp_1
.ends enable
