* MOS junction areas and perimeters are left at 0, so the kit models compute them from w and ng.

* CML BUFFER
.subckt phasebuf_cell inp inn outp outn tail vdda vss
XRp vdda outp vss rppd w=2u l=1.2u $ 165 ohm, 0.36 V swing at 1.9 mA
XRn vdda outn vss rppd w=2u l=1.2u
XQ1 outn inp tail vss npn13G2 Nx=4 $ large for matching, 0.5 mA an emitter
XQ2 outp inn tail vss npn13G2 Nx=4
.ends phasebuf_cell

* DIVIDER INPUT STAND-IN
* Clock input of one HBT latch, a pair with its own tail and no load. The testbenches use it in place of the divider.
.subckt phasebuf_divin inp inn tail vdda vss
XQ1 vdda inp tail vss npn13G2 Nx=1
XQ2 vdda inn tail vss npn13G2 Nx=1
.ends phasebuf_divin

* BUFFERS
.subckt phasebuf s0p s0n s1p s1n s2p s2n s3p s3n ibias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vddd vss

* enable
XMeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMeninvp enb en vddd vddd sg13_lv_pmos w=1u l=0.13u
XMoff ibias enb vss vss sg13_lv_nmos w=2u l=0.13u

* reference mirror
XQref ibias ibias eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=1u l=7.5u $ 2 kohm, ibias pin at 0.97 V

* tails, 2 mA a buffer
XQt0 t0 ibias et0 vss npn13G2 Nx=8 $ 1.9 mA
XRt0 et0 vss vss rppd w=4u l=1.0u
XQt1 t1 ibias et1 vss npn13G2 Nx=8
XRt1 et1 vss vss rppd w=4u l=1.0u
XQt2 t2 ibias et2 vss npn13G2 Nx=8
XRt2 et2 vss vss rppd w=4u l=1.0u
XQt3 t3 ibias et3 vss npn13G2 Nx=8
XRt3 et3 vss vss rppd w=4u l=1.0u

* buffers, phK follows ring node K
Xbuf0 s0p s0n ph0 ph4 t0 vdda vss phasebuf_cell
Xbuf1 s1p s1n ph1 ph5 t1 vdda vss phasebuf_cell
Xbuf2 s2p s2n ph2 ph6 t2 vdda vss phasebuf_cell
Xbuf3 s3p s3n ph3 ph7 t3 vdda vss phasebuf_cell

* divider stand-ins on the pairs the divider does not use
XQd1 d1 ibias ed1 vss npn13G2 Nx=2 $ 0.4 mA, as the divider clock input
XRd1 ed1 vss vss rppd w=2u l=3.2u
XQd2 d2 ibias ed2 vss npn13G2 Nx=2
XRd2 ed2 vss vss rppd w=2u l=3.2u
XQd3 d3 ibias ed3 vss npn13G2 Nx=2
XRd3 ed3 vss vss rppd w=2u l=3.2u
Xdiv1 ph1 ph5 d1 vdda vss phasebuf_divin
Xdiv2 ph2 ph6 d2 vdda vss phasebuf_divin
Xdiv3 ph3 ph7 d3 vdda vss phasebuf_divin
.ends phasebuf
