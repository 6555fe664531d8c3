* MOS junction areas and perimeters are left at 0, so the kit models compute them from w and ng.

* CML STAGE
.subckt ring_stage inp inn outp outn sig crs vdda vss
XRp vdda outp vss rppd w=2u l=2.1u $ 280 ohm, 0.34 V swing at 1.38 mA
XRn vdda outn vss rppd w=2u l=2.1u
XQ1 outn inp sig vss npn13G2 Nx=2 $ 0.7 mA an emitter, near peak fT
XQ2 outp inn sig vss npn13G2 Nx=2
XQ3 outn outp crs vss npn13G2 Nx=1 $ at most 80 uA, smallest device
XQ4 outp outn crs vss npn13G2 Nx=1
.ends ring_stage

* BAND BANK
* The off switch drains float. One left off through the supply step is coupled up to about 2 V and leaks down only a few mV in 300 ns, which is above the sg13_lv rating and moves the ring, so the band must reset to 0 (all switches on) until the supplies stand.
* After a band change their charge moves the frequency by under 0.1 % for the first few nanoseconds.
.subckt ring_bank node b0 b1 b2 b3 b4 b5 vss
XCfix node vss cap_cmim w=3.2u l=3.2u $ 15 fF, with the switch junctions places band 63 near 3.6 GHz
XC0 node m0 cap_cmim w=1.42u l=1.42u m=1 $ 3.25 fF unit, 1.7 % step at band 63
XC1 node m1 cap_cmim w=1.42u l=1.42u m=2
XC2 node m2 cap_cmim w=1.42u l=1.42u m=4
XC3 node m3 cap_cmim w=1.42u l=1.42u m=8
XC4 node m4 cap_cmim w=1.42u l=1.42u m=16
XC5 node m5 cap_cmim w=1.42u l=1.42u m=32
XS0 m0 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1 $ estimated 2 kohm on, 6 ps with its unit
XS1 m1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
XS2 m2 b2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
XS3 m3 b3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
XS4 m4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
XS5 m5 b5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=32
.ends ring_bank

* RING
.subckt ring band0 band1 band2 band3 band4 band5 vtune inj_b ibias en s0p s0n s1p s1n s2p s2n s3p s3n vdda vddd vss

* enable
XMeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMeninvp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u
XMoff ibias enb vss vss sg13_lv_nmos w=2u l=0.13u $ takes the 100 uA at under 40 mV

* reference mirror
XQref ibias ibias eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=1u l=7.5u $ 2 kohm, ibias pin at 0.97 V

* band inverters
* A set band bit switches its capacitors out, so a higher code gives a higher frequency.
XIn0 bb0 band0 vss vss sg13_lv_nmos w=1u l=0.13u
XIp0 bb0 band0 vddd vddd sg13_lv_pmos w=2u l=0.13u
XIn1 bb1 band1 vss vss sg13_lv_nmos w=1u l=0.13u
XIp1 bb1 band1 vddd vddd sg13_lv_pmos w=2u l=0.13u
XIn2 bb2 band2 vss vss sg13_lv_nmos w=1u l=0.13u
XIp2 bb2 band2 vddd vddd sg13_lv_pmos w=2u l=0.13u
XIn3 bb3 band3 vss vss sg13_lv_nmos w=1u l=0.13u
XIp3 bb3 band3 vddd vddd sg13_lv_pmos w=2u l=0.13u
XIn4 bb4 band4 vss vss sg13_lv_nmos w=1u l=0.13u
XIp4 bb4 band4 vddd vddd sg13_lv_pmos w=2u l=0.13u
XIn5 bb5 band5 vss vss sg13_lv_nmos w=1u l=0.13u
XIp5 bb5 band5 vddd vddd sg13_lv_pmos w=2u l=0.13u

* tune stage
XMtune ta vtune st vss sg13_hv_nmos w=4u l=1u $ the only device on vtune
XRtune st sn vss rppd w=0.5u l=38u $ 20 kohm, 8 to 38 uA over 1.0 to 2.0 V
XMtoff sn en vss vss sg13_lv_nmos w=4u l=0.13u
XPtd ta ta vdda vdda sg13_hv_pmos w=2u l=0.5u $ short, so a vtune step settles in 0.6 ns
XPta qa ta vdda vdda sg13_hv_pmos w=2u l=0.5u
XPtn nd ta vdda vdda sg13_hv_pmos w=2u l=0.5u
XMnd nd nd vss vss sg13_hv_nmos w=1u l=0.5u
XMsub x nd vss vss sg13_hv_nmos w=1u l=0.5u

* complement
XQc pc ibias ec vss npn13G2 Nx=1
XRc ec vss vss rppd w=1u l=10.5u $ fixed current above the largest tune current
XPcd pc pc vdda vdda sg13_hv_pmos w=2u l=0.5u
XPcx x pc vdda vdda sg13_hv_pmos w=2u l=0.5u

* steering diodes
XQa qa qa ea vss npn13G2 Nx=1
XRa ea vss vss rppd w=1u l=12.5u $ 3.3 kohm against 2.5 kohm in the tails, ratio 1.3
XQb x x eb vss npn13G2 Nx=1
XRb eb vss vss rppd w=1u l=12.5u

* tails
XQf0 sig0 ibias ef0 vss npn13G2 Nx=4 $ fixed 1.29 mA
XRf0 ef0 vss vss rppd w=4u l=1.5u
XQs0 sig0 qa es0 vss npn13G2 Nx=1 $ steered, 9 to 48 uA
XRs0 es0 vss vss rppd w=1u l=9.6u
XQx0 crs0 x ex0 vss npn13G2 Nx=1 $ steered, 77 to 41 uA
XRx0 ex0 vss vss rppd w=1u l=9.6u
XQf1 sig1 ibias ef1 vss npn13G2 Nx=4
XRf1 ef1 vss vss rppd w=4u l=1.5u
XQs1 sig1 qa es1 vss npn13G2 Nx=1
XRs1 es1 vss vss rppd w=1u l=9.6u
XQx1 crs1 x ex1 vss npn13G2 Nx=1
XRx1 ex1 vss vss rppd w=1u l=9.6u
XQf2 sig2 ibias ef2 vss npn13G2 Nx=4
XRf2 ef2 vss vss rppd w=4u l=1.5u
XQs2 sig2 qa es2 vss npn13G2 Nx=1
XRs2 es2 vss vss rppd w=1u l=9.6u
XQx2 crs2 x ex2 vss npn13G2 Nx=1
XRx2 ex2 vss vss rppd w=1u l=9.6u
XQf3 sig3 ibias ef3 vss npn13G2 Nx=4
XRf3 ef3 vss vss rppd w=4u l=1.5u
XQs3 sig3 qa es3 vss npn13G2 Nx=1
XRs3 es3 vss vss rppd w=1u l=9.6u
XQx3 crs3 x ex3 vss npn13G2 Nx=1
XRx3 ex3 vss vss rppd w=1u l=9.6u

* tail steering
* While inj_b is low, XPst0 feeds about 2 mA into the emitter resistor of stage 0's fixed
* tail, which cuts that tail's current by 87 to 99 % over the corners, so the switch meets
* almost no drive. The dummies load the tail emitters of stages 1 to 3 alike.
XPst0 ef0 inj_b vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4 $ 2.2 mA at full gate drive, table hv_pmos
XPst1 ef1 vdda vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
XPst2 ef2 vdda vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
XPst3 ef3 vdda vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4

* stages
Xst0 s3n s3p s0p s0n sig0 crs0 vdda vss ring_stage
Xst1 s0p s0n s1p s1n sig1 crs1 vdda vss ring_stage
Xst2 s1p s1n s2p s2n sig2 crs2 vdda vss ring_stage
Xst3 s2p s2n s3p s3n sig3 crs3 vdda vss ring_stage

* banks
Xb0p s0p bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb0n s0n bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb1p s1p bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb1n s1n bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb2p s2p bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb2n s2n bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb3p s3p bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank
Xb3n s3n bb0 bb1 bb2 bb3 bb4 bb5 vss ring_bank

* injection switch and dummies
* The dummies are the same device with the gate at vdda, so every stage carries the same load.
XPinj s0p inj_b s0n vdda sg13_hv_pmos w=120u l=0.4u ng=24 $ about 55 ohm on, so the pull beats the fixed advance
XPdum1 s1p vdda s1n vdda sg13_hv_pmos w=120u l=0.4u ng=24
XPdum2 s2p vdda s2n vdda sg13_hv_pmos w=120u l=0.4u ng=24
XPdum3 s3p vdda s3n vdda sg13_hv_pmos w=120u l=0.4u ng=24

* wire loads, 250 um of route a node
XW0p s0p vss cparasitic c=25f
XW0n s0n vss cparasitic c=25f
XW1p s1p vss cparasitic c=25f
XW1n s1n vss cparasitic c=25f
XW2p s2p vss cparasitic c=25f
XW2n s2n vss cparasitic c=25f
XW3p s3p vss cparasitic c=25f
XW3n s3n vss cparasitic c=25f
.ends ring
