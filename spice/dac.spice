* The kit MOS models compute junction areas and perimeters when as/ad are left 0.

* LEVEL SHIFTER
* out follows in on vdda, outb is its complement.
.subckt dac_shift in out outb vdda vddd vss
xinv  inb in vddd vss sg13g2_inv_1
xnout outb in  vss vss sg13_hv_nmos w=2u l=0.45u         $ wins against the weak cross pair at ss
xnoutb out inb vss vss sg13_hv_nmos w=2u l=0.45u
xpout  outb out vdda vdda sg13_hv_pmos w=0.3u l=1u
xpoutb out outb vdda vdda sg13_hv_pmos w=0.3u l=1u
.ends

* STEERED CELL
* The weight is set by m. The cell current goes to vdac when the code bit is
* high and to vss otherwise, so the supply current does not move with the code.
.subckt dac_cell gate on_b off_b vdac vdda vss weight=1
xsrc  drain gate vdda vdda sg13_hv_pmos w=4u l=2u m={weight}    $ unit device, 0.78 uA near weak inversion for headroom
xon   vdac on_b drain vdda sg13_hv_pmos w=1u l=0.4u m={weight}
xoff  vss off_b drain vdda sg13_hv_pmos w=1u l=0.4u m={weight}
.ends

.subckt dac code0 code1 code2 code3 code4 code5 hold ibias en vtune vdda vddd vss

* REFERENCE
* A quarter of ibias at equal current density, so the ratio is set by the
* emitter count and the emitter resistors together.
xqin   ibias ibias emin vss npn13G2 Nx=4
xrein  emin vss vss rppd w=1u l=7.2u                    $ 2 kohm, 0.2 V at 100 uA
xqref  ref ibias emref vss npn13G2 Nx=1
xreref emref vss vss rppd w=0.5u l=14.8u                $ 8 kohm
xnen   pgate en_hv ref vss sg13_hv_nmos w=2u l=0.45u
xdiode pgate pgate vdda vdda sg13_hv_pmos w=4u l=2u m=32
xpoff  pgate en_hv vdda vdda sg13_hv_pmos w=0.5u l=0.4u   $ shuts the mirror while en is low

* FAST START
* The cell gates hold about 10 pF on pgate, which the 25 uA reference alone
* slews down from vdda for some 80 ns. An eight-unit copy of the diode is
* compared on ksense with a sink of 0.4 of the copy's settled current, and
* while the copy is short, kick pulls pgate down through an rppd resistor.
* en_hvb holds ksense and kick low and opens the inverter's supply, so no kick
* fires in standby and the first one starts with en.
xpsense ksense pgate vdda vdda sg13_hv_pmos w=4u l=2u m=8   $ 6.2 uA when saturated
xncas   ksense vddd csink vss sg13_hv_nmos w=2u l=0.45u    $ keeps the sink's collector below BVceo
xqsink  csink sbase esink vss npn13G2 Nx=1
xrsink  esink vss vss rppd w=0.5u l=200u                 $ about 104 kohm, 2.5 uA

* The sink's base is switched off the ibias node in standby, because with it
* there the standby operating point at ff did not converge.
xnsbase sbase en_hv ibias vss sg13_hv_nmos w=2u l=0.45u
xnsgnd  sbase en_hvb vss vss sg13_hv_nmos w=0.5u l=0.45u

xpkon   kvdd en_hvb vdda vdda sg13_hv_pmos w=1u l=0.45u
xnkrst  ksense en_hvb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpkinv  kick ksense kvdd vdda sg13_hv_pmos w=0.5u l=0.45u
xnkinv  kick ksense vss vss sg13_hv_nmos w=0.5u l=0.45u
xnkoff  kick en_hvb vss vss sg13_hv_nmos w=0.5u l=0.45u
xnkick  kdrain kick vss vss sg13_hv_nmos w=4u l=0.45u
xrkick  pgate kdrain vss rppd w=0.5u l=76u                $ about 40 kohm, 40 uA near the operating point

* CONTROL LEVELS
xlsen  en en_hv en_hvb vdda vddd vss dac_shift
xls0   code0 c0 c0b vdda vddd vss dac_shift
xls1   code1 c1 c1b vdda vddd vss dac_shift
xls2   code2 c2 c2b vdda vddd vss dac_shift
xls3   code3 c3 c3b vdda vddd vss dac_shift
xls4   code4 c4 c4b vdda vddd vss dac_shift
xls5   code5 c5 c5b vdda vddd vss dac_shift
xlsh   hold h hb vdda vddd vss dac_shift

* CURRENT CELLS
xbit0  pgate c0b c0 vdac vdda vss dac_cell weight=1
xbit1  pgate c1b c1 vdac vdda vss dac_cell weight=2
xbit2  pgate c2b c2 vdac vdda vss dac_cell weight=4
xbit3  pgate c3b c3 vdac vdda vss dac_cell weight=8
xbit4  pgate c4b c4 vdac vdda vss dac_cell weight=16
xbit5  pgate c5b c5 vdac vdda vss dac_cell weight=32
xbase  pgate vss vdda vdac vdda vss dac_cell weight=63    $ sets 1.0 V at code 0

* FILTER
* The load resistor and the capacitor on vtune form the pole, so the filter
* capacitor is also the hold capacitor and carries no DC current.
xrload vdac vss vss rppd w=0.5u l=39.5u                 $ about 20.4 kohm, 1.0 V at code 0
xhn    vdac hb vtune vss sg13_hv_nmos w=4u l=0.45u        $ about 2 kohm against 20 kohm of load
xhp    vdac h vtune vdda sg13_hv_pmos w=4u l=0.4u
xcf    vtune vss cap_cmim w=32.5u l=32.5u               $ 1.6 pF, 3.5 MHz with the load resistor and switch
.ends
