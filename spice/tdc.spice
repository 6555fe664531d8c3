* The kit MOS models compute junction areas and perimeters when as/ad are left 0.

* GATED RING STAGE
* The input pair sits at the output and the enable pair at the rails, so the
* enable devices stay static while the ring runs. The keeper is closed only
* while the ring is stopped, so it never fights a running edge.
.subckt tdc_stage in out hold en enb vddd vss
xpen   ptop enb vddd vddd sg13_lv_pmos w=8u l=0.13u      $ header, four times the input device
xpin   out  in  ptop vddd sg13_lv_pmos w=2u l=0.13u      $ twice the NMOS for equal edges
xnin   out  in  nbot vss  sg13_lv_nmos w=1u l=0.13u      $ 40 ps a stage at tt, wider only adds self-load
xnen   nbot en  vss  vss  sg13_lv_nmos w=4u l=0.13u      $ footer, four times the input device

* START BALANCE
* A stage stopped with its output low discharges ptop through its input
* device, and one stopped high charges nbot, so the header or footer must
* restore that node before the first edge of the next window. The capacitor
* on nbot makes a falling first edge wait as long as a rising one, so a
* window's count does not depend on the direction of the pending stage.
xcbot  nbot vss cap_cmim w=2.7u l=2.7u                 $ about 11 fF, first edges within 2 ps at ss

* KEEPER
* Driven from the tap, so a stage frozen mid-edge is settled to the level its
* tap has already reported, and the count and the stage pattern always agree.
xpkb   out  hold pkeep vddd sg13_lv_pmos w=0.3u l=0.13u  $ minimum, only holds a stopped node
xpks   pkeep en  vddd  vddd sg13_lv_pmos w=0.3u l=0.13u
xnkb   out  hold nkeep vss  sg13_lv_nmos w=0.15u l=0.13u
xnks   nkeep enb vss   vss  sg13_lv_nmos w=0.15u l=0.13u
.ends

* TAP
* A latch that is transparent while the ring runs and holds once it stops.
* The input inverter has its own header and footer, so it lets go of the
* hold node as the ring stops, and the latch decides a stage frozen mid-edge
* on its own, without the frozen input holding it at the trip point. The
* stage keeper then drives the ring node to the level the tap reports, so the
* stage pattern, the counter and the ring always agree.
.subckt tdc_tap in out hold en enb vddd vss
xph  ptap   enb vddd   vddd sg13_lv_pmos w=2.4u l=0.13u  $ four times the input device, as in the stage
xpi  hold   in  ptap   vddd sg13_lv_pmos w=0.6u l=0.13u  $ ring load of the plain tap
xni  hold   in  ntap   vss  sg13_lv_nmos w=0.3u l=0.13u
xnf  ntap   en  vss    vss  sg13_lv_nmos w=1.2u l=0.13u
xo   out    hold vddd vss sg13g2_inv_1                   $ drives the capture latch, the logic input and for tap 0 the counter clock
xpl1 platch en  vddd   vddd sg13_lv_pmos w=0.6u l=0.13u
xpl2 hold   out platch vddd sg13_lv_pmos w=0.6u l=0.13u  $ as strong as the input inverter, which is off while the latch holds
xnl2 hold   out nlatch vss  sg13_lv_nmos w=0.3u l=0.13u
xnl1 nlatch enb vss    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends

* COUNTER CLOCK
* Taken from the output of tap 0, so its hold node carries no more than the
* other taps' and decides as fast. An inverter held by a weak long one trips
* at 0.34 V and 0.80 V of its input (tt), so an output that wanders before
* the tap latch settles never clocks the counter.
.subckt tdc_clock in clock clockb vddd vss
xpi clock  in     vddd vddd sg13_lv_pmos w=1.2u l=0.13u  $ three flip-flop clocks and the clockb inverter
xni clock  in     vss  vss  sg13_lv_nmos w=0.6u l=0.13u
xph clock  clockb vddd vddd sg13_lv_pmos w=0.6u l=0.3u   $ a fifth of the input inverter sets the trip points
xnh clock  clockb vss  vss  sg13_lv_nmos w=0.3u l=0.3u
xo  clockb clock  vddd vss sg13g2_inv_2
.ends

* COUNTER FLIP-FLOP
* Master-slave with transmission gates and no reset. The clock pair comes
* from one inverter, and the path through both latches is four gates long,
* so the skew between them opens no race. The output and the counter logic
* have separate inverters to keep the logic off the capture load.
.subckt tdc_flop d q next clock clockb vddd vss
xpm  d      clock  master vddd sg13_lv_pmos w=0.3u l=0.13u
xnm  d      clockb master vss  sg13_lv_nmos w=0.3u l=0.13u
xpmi masterb master vddd  vddd sg13_lv_pmos w=0.6u l=0.13u
xnmi masterb master vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xpmf1 pm    masterb vddd  vddd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, holds between clock edges
xpmf2 master clockb pm    vddd sg13_lv_pmos w=0.3u l=0.13u
xnmf2 master clock  nm    vss  sg13_lv_nmos w=0.15u l=0.13u
xnmf1 nm    masterb vss   vss  sg13_lv_nmos w=0.15u l=0.13u
xps  masterb clockb slave vddd sg13_lv_pmos w=0.6u l=0.13u
xns  masterb clock  slave vss  sg13_lv_nmos w=0.6u l=0.13u
xpo  q      slave  vddd   vddd sg13_lv_pmos w=0.9u l=0.13u   $ capture latch, logic input and route
xno  q      slave  vss    vss  sg13_lv_nmos w=0.45u l=0.13u
xpn  next   slave  vddd   vddd sg13_lv_pmos w=0.9u l=0.13u   $ counter logic and the slave hold
xnn  next   slave  vss    vss  sg13_lv_nmos w=0.45u l=0.13u
xpsf1 ps    next   vddd   vddd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, holds between clock edges
xpsf2 slave clock  ps     vddd sg13_lv_pmos w=0.3u l=0.13u
xnsf2 slave clockb ns     vss  sg13_lv_nmos w=0.15u l=0.13u
xnsf1 ns    next   vss    vss  sg13_lv_nmos w=0.15u l=0.13u
.ends

* CAPTURE LATCH
* Transparent while gate is high.
.subckt tdc_latch d q gate gateb vddd vss
xpt  d     gateb store vddd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, takes a settled level
xnt  d     gate  store vss  sg13_lv_nmos w=0.3u l=0.13u
xpi  held  store vddd  vddd sg13_lv_pmos w=0.3u l=0.13u
xni  held  store vss   vss  sg13_lv_nmos w=0.15u l=0.13u
xpf1 pf    held  vddd  vddd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, holds one frame
xpf2 store gate  pf    vddd sg13_lv_pmos w=0.3u l=0.13u
xnf2 store gateb nf    vss  sg13_lv_nmos w=0.15u l=0.13u
xnf1 nf    held  vss   vss  sg13_lv_nmos w=0.15u l=0.13u
xpo  q     held  vddd  vddd sg13_lv_pmos w=0.6u l=0.13u   $ drives the logic input and route
xno  q     held  vss   vss  sg13_lv_nmos w=0.3u l=0.13u
.ends

* START GATE
* Takes the place of the first inverter of an enable chain. The pull-down
* follows stopped alone and the devices on stopped are those of the inverter
* it replaces, so the ring stops as fast as without a dither. The series
* pull-up also needs late low, so the ring starts only when late falls.
* late's device sits at the rail, so its drain and its gate coupling stay off
* the output. Its node is discharged while late is high, because a charged
* node would be shared onto the output as stopped falls and start the ring
* early.
.subckt tdc_start_gate y stopped late vddd vss wp=2.24u wn=1.48u ngs=2 wl=8.96u ngl=4
xpl mid late    vddd vddd sg13_lv_pmos w={wl} l=0.13u ng={ngl}   $ four times wp or more, so the stack keeps most of the inverter's pull-up
xps y   stopped mid  vddd sg13_lv_pmos w={wp} l=0.13u ng={ngs}   $ the replaced inverter's PMOS, fingered as in the kit cell
xns y   stopped vss  vss  sg13_lv_nmos w={wn} l=0.13u ng={ngs}   $ the replaced inverter's NMOS, the whole stop path
xnl y   late    vss  vss  sg13_lv_nmos w={wn/5} l=0.13u          $ a fifth, only holds the output low until late falls
xnm mid late    vss  vss  sg13_lv_nmos w={wn/5} l=0.13u          $ a fifth, only empties mid while late is high
.ends

* DITHER LOAD
* One unit of load on ramp. A transmission gate passes the full swing, so the
* unit loads the whole falling edge at every corner, and an NMOS gate in
* inversion is the capacitor. Larger units are parallel copies of one unit,
* so the binary weights stay close.
.subckt tdc_dither_load node bit bitb vddd vss units=1
xsn  node  bit   store vss  sg13_lv_nmos w=0.15u l=0.13u m={units}   $ minimum, the switches alone give most of a unit's load
xsp  node  bitb  store vddd sg13_lv_pmos w=0.15u l=0.13u m={units}   $ minimum, passes the top of the falling edge
xcap vss   store vss   vss  sg13_lv_nmos w=0.15u l=0.13u m={units}   $ minimum, brings a unit to 1/16 count on a nor2_1 at tt and ss
.ends

.subckt tdc_dithered en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 dith0 dith1 dith2 dith3 vddd vss

* ENABLE
* The footers (en) take three inversions after the NOR and the headers (enb)
* two, sized so that both edges arrive within 5 ps of each other at every
* corner. A skew between them shifts a window by the direction of the stage
* that is due to switch. The first stage of each chain is a start gate, and
* the width of its late device sets the skew at the start.
xstop  stopped en_a en_b  vddd vss sg13g2_nor2_2
xen1   enx1    stopped late vddd vss tdc_start_gate wp=2.24u wn=1.48u ngs=2 wl=8.96u ngl=4   $ inv_2 on stopped
xen2   enx2    enx1       vddd vss sg13g2_inv_4
xen3   en      enx2       vddd vss sg13g2_inv_8      $ 28 um of footers
xenb1  enbx1   stopped late vddd vss tdc_start_gate wp=3.36u wn=2.22u ngs=3 wl=14.28u ngl=7  $ inv_2 and inv_1 on stopped, the three-unit inverter that sets the skew
xenb2  enb     enbx1      vddd vss sg13g2_inv_16     $ 56 um of headers

* START DITHER
* ramp is a second NOR of the windows, loaded by 0 to 15 units of the dither
* word, and late is ramp restored by two inverters. The start of both windows
* of a frame waits for late, so both are shortened by the same step. late
* falls about 120 ps after stopped at code 0 (tt), because of the restoring
* inverters and the switches of the units that are off, so no fixed units
* are needed to keep the low codes clear of stopped's own edge. The restored
* edge is the same at every code, so the skew does not follow the code.
xlate  ramp    en_a en_b  vddd vss sg13g2_nor2_1      $ half the enable load of a nor2_2, and slow enough for units of minimum devices
xdi0   dithb0  dith0      vddd vss sg13g2_inv_1
xdi1   dithb1  dith1      vddd vss sg13g2_inv_1
xdi2   dithb2  dith2      vddd vss sg13g2_inv_1
xdi3   dithb3  dith3      vddd vss sg13g2_inv_1
xdl0   ramp dith0 dithb0 vddd vss tdc_dither_load units=1
xdl1   ramp dith1 dithb1 vddd vss tdc_dither_load units=2
xdl2   ramp dith2 dithb2 vddd vss tdc_dither_load units=4
xdl3   ramp dith3 dithb3 vddd vss tdc_dither_load units=8
xlr1   rampb   ramp       vddd vss sg13g2_inv_1
xlr2   late    rampb      vddd vss sg13g2_inv_4      $ drives the late devices of both start gates

* RING
xs0 r6 r0 h0 en enb vddd vss tdc_stage
xs1 r0 r1 h1 en enb vddd vss tdc_stage
xs2 r1 r2 h2 en enb vddd vss tdc_stage
xs3 r2 r3 h3 en enb vddd vss tdc_stage
xs4 r3 r4 h4 en enb vddd vss tdc_stage
xs5 r4 r5 h5 en enb vddd vss tdc_stage
xs6 r5 r6 h6 en enb vddd vss tdc_stage

* The ring holds window B's state until A opens in the next frame, so the
* taps and the counter flip-flops drive capb directly.
xt0 r0 capb0 h0 en enb vddd vss tdc_tap
xt1 r1 capb1 h1 en enb vddd vss tdc_tap
xt2 r2 capb2 h2 en enb vddd vss tdc_tap
xt3 r3 capb3 h3 en enb vddd vss tdc_tap
xt4 r4 capb4 h4 en enb vddd vss tdc_tap
xt5 r5 capb5 h5 en enb vddd vss tdc_tap
xt6 r6 capb6 h6 en enb vddd vss tdc_tap

* COUNTER
* Synchronous, clocked through tap 0 as stage 0 rises. Every bit settles one
* clock-to-output after the last edge. The clock cell inverts tap 0's output,
* so its two outputs are taken the other way round.
xclk   capb0 clockb clock vddd vss tdc_clock
xc0    d0 capb7 count0 clock clockb vddd vss tdc_flop
xinc0  d0 count0 vddd vss sg13g2_inv_1
xc1    d1 capb8 count1 clock clockb vddd vss tdc_flop
xsum1  d1 count1 count0 vddd vss sg13g2_xor2_1
xcarry carry count0 count1 vddd vss sg13g2_and2_1
xc2    d2 capb9 count2 clock clockb vddd vss tdc_flop
xsum2  d2 count2 carry vddd vss sg13g2_xor2_1

* CAPTURE GATE
* Set when A opens and cleared when B opens. The latches follow the ring
* through A and its stop, and close on B's opening edge while the ring is
* still at rest. The gate falls one NOR after en_b rises, and no tap moves
* before the enable chain, a stage and the tap have switched.
xgset  gate    en_b gatex vddd vss sg13g2_nor2_1
xgclr  gatex   en_a gate  vddd vss sg13g2_nor2_1
xgb    gateb   gate       vddd vss sg13g2_inv_2

* CAPTURE A
xa0 capb0 capa0 gate gateb vddd vss tdc_latch
xa1 capb1 capa1 gate gateb vddd vss tdc_latch
xa2 capb2 capa2 gate gateb vddd vss tdc_latch
xa3 capb3 capa3 gate gateb vddd vss tdc_latch
xa4 capb4 capa4 gate gateb vddd vss tdc_latch
xa5 capb5 capa5 gate gateb vddd vss tdc_latch
xa6 capb6 capa6 gate gateb vddd vss tdc_latch
xa7 capb7 capa7 gate gateb vddd vss tdc_latch
xa8 capb8 capa8 gate gateb vddd vss tdc_latch
xa9 capb9 capa9 gate gateb vddd vss tdc_latch
.ends

* The loop deck has no dither word yet, so this form holds it at code 0.
.subckt tdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 vddd vss

xtdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 vss vss vss vss vddd vss tdc_dithered
.ends
