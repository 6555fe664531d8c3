* The kit MOS models compute junction areas and perimeters when as/ad are left 0.

* GATED RING STAGE
* The input pair sits at the output and the enable pair at the rails, so the
* enable devices stay static while the ring runs. The keeper is a latch that
* is closed only while the ring is stopped, so it never fights a running edge.
.subckt tdc_stage in out en enb vddd vss
xpen   ptop enb vddd vddd sg13_lv_pmos w=8u l=0.13u      $ header, four times the input device
xpin   out  in  ptop vddd sg13_lv_pmos w=2u l=0.13u      $ twice the NMOS for equal edges
xnin   out  in  nbot vss  sg13_lv_nmos w=1u l=0.13u      $ 41 ps a stage at tt, wider only adds self-load
xnen   nbot en  vss  vss  sg13_lv_nmos w=4u l=0.13u      $ footer, four times the input device

* KEEPER
xpkf   fb   out vddd vddd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, only holds a stopped node
xnkf   fb   out vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xpkb   out  fb  pkeep vddd sg13_lv_pmos w=0.3u l=0.13u
xpks   pkeep en vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xnkb   out  fb  nkeep vss  sg13_lv_nmos w=0.15u l=0.13u
xnks   nkeep enb vss  vss  sg13_lv_nmos w=0.15u l=0.13u
.ends

* TAP
* Every stage carries one tap, so the counter and the captures load the ring evenly.
.subckt tdc_tap in out vddd vss
xp out in vddd vddd sg13_lv_pmos w=0.6u l=0.13u    $ drives two capture inputs and, on stage 0, the counter clock
xn out in vss  vss  sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt tdc en_a en_b capa0 capa1 capa2 capa3 capa4 capa5 capa6 capa7 capa8 capa9
+ capb0 capb1 capb2 capb3 capb4 capb5 capb6 capb7 capb8 capb9 vddd vss

* ENABLE
xrun   run     en_a en_b  vddd vss sg13g2_or2_2
xstop  stopped run        vddd vss sg13g2_inv_4
xen    en      stopped    vddd vss sg13g2_inv_16          $ 28 um of footers
xenb   enb     en         vddd vss sg13g2_inv_16          $ 56 um of headers

* RING
xs0 r6 r0 en enb vddd vss tdc_stage
xs1 r0 r1 en enb vddd vss tdc_stage
xs2 r1 r2 en enb vddd vss tdc_stage
xs3 r2 r3 en enb vddd vss tdc_stage
xs4 r3 r4 en enb vddd vss tdc_stage
xs5 r4 r5 en enb vddd vss tdc_stage
xs6 r5 r6 en enb vddd vss tdc_stage

xt0 r0 t0 vddd vss tdc_tap
xt1 r1 t1 vddd vss tdc_tap
xt2 r2 t2 vddd vss tdc_tap
xt3 r3 t3 vddd vss tdc_tap
xt4 r4 t4 vddd vss tdc_tap
xt5 r5 t5 vddd vss tdc_tap
xt6 r6 t6 vddd vss tdc_tap

* COUNTER
* Synchronous, so every bit settles one clock-to-output after the last edge
* of stage 0 and the capture delay does not grow with the bit count.
xclk   count_clock t0 vddd vss sg13g2_inv_1
xc0    q0 q0b count_clock q0b vddd vddd vss sg13g2_dfrbp_1
xsum1  d1 q1 q0 vddd vss sg13g2_xor2_1
xc1    q1 q1b count_clock d1 vddd vddd vss sg13g2_dfrbp_1
xcarry carry q0 q1 vddd vss sg13g2_and2_1
xsum2  d2 q2 carry vddd vss sg13g2_xor2_1
xc2    q2 q2b count_clock d2 vddd vddd vss sg13g2_dfrbp_1

* CAPTURE CLOCKS
* The delay covers the enable buffers, a keeper resolving a stage caught
* mid-edge, the tap and counter clock buffer, and the counter's
* clock-to-output (together about 0.85 ns at ss), with margin.
xda0   closea en_a   vddd vss sg13g2_inv_1
xda1   lata   closea vddd vss sg13g2_dlygate4sd3_1
xda2   latea  lata   vddd vss sg13g2_dlygate4sd2_1
xda3   lastea latea  vddd vss sg13g2_buf_1
xda4   clka   lastea vddd vss sg13g2_buf_4
xdb0   closeb en_b   vddd vss sg13g2_inv_1
xdb1   latb   closeb vddd vss sg13g2_dlygate4sd3_1
xdb2   lateb  latb   vddd vss sg13g2_dlygate4sd2_1
xdb3   lasteb lateb  vddd vss sg13g2_buf_1
xdb4   clkb   lasteb vddd vss sg13g2_buf_4

* CAPTURE A
* The taps are inverted, so the stage levels come from Q_N.
xa0 nca0 capa0 clka t0 vddd vddd vss sg13g2_dfrbp_1
xa1 nca1 capa1 clka t1 vddd vddd vss sg13g2_dfrbp_1
xa2 nca2 capa2 clka t2 vddd vddd vss sg13g2_dfrbp_1
xa3 nca3 capa3 clka t3 vddd vddd vss sg13g2_dfrbp_1
xa4 nca4 capa4 clka t4 vddd vddd vss sg13g2_dfrbp_1
xa5 nca5 capa5 clka t5 vddd vddd vss sg13g2_dfrbp_1
xa6 nca6 capa6 clka t6 vddd vddd vss sg13g2_dfrbp_1
xa7 capa7 nca7 clka q0 vddd vddd vss sg13g2_dfrbp_1
xa8 capa8 nca8 clka q1 vddd vddd vss sg13g2_dfrbp_1
xa9 capa9 nca9 clka q2 vddd vddd vss sg13g2_dfrbp_1

* CAPTURE B
xb0 ncb0 capb0 clkb t0 vddd vddd vss sg13g2_dfrbp_1
xb1 ncb1 capb1 clkb t1 vddd vddd vss sg13g2_dfrbp_1
xb2 ncb2 capb2 clkb t2 vddd vddd vss sg13g2_dfrbp_1
xb3 ncb3 capb3 clkb t3 vddd vddd vss sg13g2_dfrbp_1
xb4 ncb4 capb4 clkb t4 vddd vddd vss sg13g2_dfrbp_1
xb5 ncb5 capb5 clkb t5 vddd vddd vss sg13g2_dfrbp_1
xb6 ncb6 capb6 clkb t6 vddd vddd vss sg13g2_dfrbp_1
xb7 capb7 ncb7 clkb q0 vddd vddd vss sg13g2_dfrbp_1
xb8 capb8 ncb8 clkb q1 vddd vddd vss sg13g2_dfrbp_1
xb9 capb9 ncb9 clkb q2 vddd vddd vss sg13g2_dfrbp_1
.ends
