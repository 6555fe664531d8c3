* The kit MOS models compute junction areas and perimeters when as/ad are left 0.

* GATED RING STAGE
* The enable pair sits next to the output, so a stopped stage leaves its
* output on the gates alone and every node, the one in flight too, keeps its
* voltage until the next window. Nothing but the stage itself drives it.
* The enable edges kick ptop and nbot past the rails, and that charge leaks
* into a held output through the enable device, up to 67 mV over a hold
* of 8.8 ns at tt.
.subckt tdc_stage in out en enb vddd vss
xpin  ptop in   vddd vddd sg13_lv_pmos w=4u l=0.13u   $ twice the NMOS for equal edges
xpen  out  enb  ptop vddd sg13_lv_pmos w=4u l=0.13u ng=2   $ two fingers share the drain, the output's largest load
xnen  out  en   nbot vss  sg13_lv_nmos w=2u l=0.13u ng=2
xnin  nbot in   vss  vss  sg13_lv_nmos w=2u l=0.13u
.ends

* TAP
* One inverter, so the ring node sees gates only. A node held mid-swing
* leaves the tap between the rails until the capture latch closes on it.
.subckt tdc_tap in out vddd vss
xp out in vddd vddd sg13_lv_pmos w=0.6u l=0.13u   $ ring load of one tap, two capture latch inputs
xn out in vss  vss  sg13_lv_nmos w=0.3u l=0.13u
.ends

* COUNTER CLOCK
* Stage 0 through an inverter of tap size held by a weak long one, so the
* clock has hysteresis. A node held anywhere between the trip points leaves
* the clock where it was, so every rise of stage 0 clocks the counter once,
* however often the ring stops on it. A stage 0 held close to a trip point
* is decided slowly, as late as 1.3 ns after the stop at tt.
.subckt tdc_clock in clock clockb vddd vss
xpi sense in    vddd vddd sg13_lv_pmos w=0.6u l=0.13u   $ same ring load as a tap
xni sense in    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xph sense clock vddd vddd sg13_lv_pmos w=0.3u l=0.5u    $ about a tenth of the input inverter
xnh sense clock vss  vss  sg13_lv_nmos w=0.15u l=0.5u
xc  clock  sense  vddd vss sg13g2_inv_2                 $ three flip-flop clocks and the clockb inverter
xcb clockb clock  vddd vss sg13g2_inv_2
.ends

* COUNTER FLIP-FLOP
* Master-slave with transmission gates and no reset. The counter logic
* takes next, and the capture latches take q, its inverse, from an inverter
* of their own.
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
xpo  q      next   vddd   vddd sg13_lv_pmos w=0.9u l=0.13u   $ a capture latch and an output inverter
xno  q      next   vss    vss  sg13_lv_nmos w=0.45u l=0.13u
xpn  next   slave  vddd   vddd sg13_lv_pmos w=0.9u l=0.13u   $ counter logic and the slave hold
xnn  next   slave  vss    vss  sg13_lv_nmos w=0.45u l=0.13u
xpsf1 ps    next   vddd   vddd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, holds between clock edges
xpsf2 slave clock  ps     vddd sg13_lv_pmos w=0.3u l=0.13u
xnsf2 slave clockb ns     vss  sg13_lv_nmos w=0.15u l=0.13u
xnsf1 ns    next   vss    vss  sg13_lv_nmos w=0.15u l=0.13u
.ends

* CAPTURE LATCH
* Transparent while gate is high. The output is inverted.
.subckt tdc_latch d q gate gateb vddd vss
xpt  d     gateb store vddd sg13_lv_pmos w=0.3u l=0.13u   $ minimum, takes a settled level
xnt  d     gate  store vss  sg13_lv_nmos w=0.3u l=0.13u
xpi  q     store vddd  vddd sg13_lv_pmos w=0.6u l=0.13u   $ regenerates a tap left between the rails, drives the logic input
xni  q     store vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xpf1 pf    q     vddd  vddd sg13_lv_pmos w=0.6u l=0.13u
xpf2 store gate  pf    vddd sg13_lv_pmos w=0.6u l=0.13u
xnf2 store gateb nf    vss  sg13_lv_nmos w=0.3u l=0.13u
xnf1 nf    q     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
.ends

* CAPTURE GATES
* A pulse that opens the latches as the window closes and shuts them once
* the ring, the taps and the counter have settled on the held state. The
* latches stay shut through the other window and the hold, so a capture
* never races a running ring. A waits for a counter clocked at the stop,
* about 0.3 ns at ff and twice that at ss, and must shut before B starts
* the ring 2.4 ns later. B takes the taps alone and shuts sooner.
.subckt tdc_capture_a window gate gateb vddd vss
xd1 delayed1 window   vddd vss sg13g2_dlygate4sd3_1
xd2 delayed2 delayed1 vddd vss sg13g2_dlygate4sd3_1
xd3 late     delayed2 vddd vss sg13g2_inv_1
xg  gate     window late vddd vss sg13g2_nor2_2
xgb gateb    gate        vddd vss sg13g2_inv_4        $ ten latches
.ends

.subckt tdc_capture_b window gate gateb vddd vss
xd1 delayed window  vddd vss sg13g2_dlygate4sd2_1
xd2 late    delayed vddd vss sg13g2_inv_1
xg  gate    window late vddd vss sg13g2_nor2_2
xgb gateb   gate        vddd vss sg13g2_inv_2        $ six latches
.ends

.subckt tdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 vddd vss

* ENABLE
* The stage enables (en) take three inversions after the NOR and the PMOS
* enables (enb) two, sized so that both edges arrive together. A skew
* between them shifts a window by the direction of the stage in flight.
xstop  stopped en_a en_b  vddd vss sg13g2_nor2_2
xen1   enx1    stopped    vddd vss sg13g2_inv_2
xen2   enx2    enx1       vddd vss sg13g2_inv_4
xen3   en      enx2       vddd vss sg13g2_inv_8      $ 14 um of NMOS enables
xenb1  enbx1   stopped    vddd vss sg13g2_inv_2
xenb2  enb     enbx1      vddd vss sg13g2_inv_8      $ 28 um of PMOS enables

* RING
xs0 r6 r0 en enb vddd vss tdc_stage
xs1 r0 r1 en enb vddd vss tdc_stage
xs2 r1 r2 en enb vddd vss tdc_stage
xs3 r2 r3 en enb vddd vss tdc_stage
xs4 r3 r4 en enb vddd vss tdc_stage
xs5 r4 r5 en enb vddd vss tdc_stage
xs6 r5 r6 en enb vddd vss tdc_stage

* TAPS
xclk r0 clock clockb vddd vss tdc_clock
xt1  r1 t1 vddd vss tdc_tap
xt2  r2 t2 vddd vss tdc_tap
xt3  r3 t3 vddd vss tdc_tap
xt4  r4 t4 vddd vss tdc_tap
xt5  r5 t5 vddd vss tdc_tap
xt6  r6 t6 vddd vss tdc_tap

* COUNTER
* Synchronous, clocked as stage 0 rises through the clock cell's upper trip.
xc0    d0 count0b next0 clock clockb vddd vss tdc_flop
xinc0  d0 next0 vddd vss sg13g2_inv_1
xc1    d1 count1b next1 clock clockb vddd vss tdc_flop
xsum1  d1 next1 next0 vddd vss sg13g2_xor2_1
xcarry carry next0 next1 vddd vss sg13g2_and2_1
xc2    d2 count2b next2 clock clockb vddd vss tdc_flop
xsum2  d2 next2 carry vddd vss sg13g2_xor2_1

* CAPTURE A
* Every latch input is inverted and so is the latch. Bit 0 is the counter
* clock, not a plain tap, so that it and the counter always agree about the
* last rise of stage 0.
xga en_a open_a open_a_n vddd vss tdc_capture_a
xa0 clockb capa0 open_a open_a_n vddd vss tdc_latch
xa1 t1     capa1 open_a open_a_n vddd vss tdc_latch
xa2 t2     capa2 open_a open_a_n vddd vss tdc_latch
xa3 t3     capa3 open_a open_a_n vddd vss tdc_latch
xa4 t4     capa4 open_a open_a_n vddd vss tdc_latch
xa5 t5     capa5 open_a open_a_n vddd vss tdc_latch
xa6 t6     capa6 open_a open_a_n vddd vss tdc_latch
xa7 count0b capa7 open_a open_a_n vddd vss tdc_latch
xa8 count1b capa8 open_a open_a_n vddd vss tdc_latch
xa9 count2b capa9 open_a open_a_n vddd vss tdc_latch

* CAPTURE B
* The ring and the counter hold window B's state until A opens in the next
* frame, so only the taps need latches. The counter clock and the counter
* drive bits 0, 7, 8 and 9 directly, and a late clock moves them together.
xgb   en_b open_b open_b_n vddd vss tdc_capture_b
xob0  capb0 clockb  vddd vss sg13g2_inv_1
xb1   t1 capb1 open_b open_b_n vddd vss tdc_latch
xb2   t2 capb2 open_b open_b_n vddd vss tdc_latch
xb3   t3 capb3 open_b open_b_n vddd vss tdc_latch
xb4   t4 capb4 open_b open_b_n vddd vss tdc_latch
xb5   t5 capb5 open_b open_b_n vddd vss tdc_latch
xb6   t6 capb6 open_b open_b_n vddd vss tdc_latch
xob7  capb7 count0b vddd vss sg13g2_inv_1
xob8  capb8 count1b vddd vss sg13g2_inv_1
xob9  capb9 count2b vddd vss sg13g2_inv_1
.ends
