Reference receiver, pulse generator and injection fit
=====================================================

Reference receiver
------------------

refrx is two sg13_lv inverters on vddd with no bias: a small input stage
(Wp/Wn = 2 um/1 um, trip point near vddd/2) and a fanout-4 driver. It is never
powered down. The input presents only the first inverter's gates, about 5 fF
estimated from gate area (not simulated).

Pulse generator
---------------

The width is set on vdda by a CML delay and a CML gate, carried to the switch
driver as a 1.2 V pulse, and put on the switch gate by one sg13_hv inverter
whose two gates are coupled from that pulse and held at replica levels between
pulses:

- refclk and ``en`` are combined in a NAND, and ``inj_en`` is latched while
  refclk is low, because the logic moves ``inj_en`` while refclk is high. Every
  pulse is therefore whole. The gated clock and its complement steer an sg13_hv
  NMOS pair on rppd loads, which lifts the clock edge to CML levels on vdda.
- Two npn13G2 CML buffers delay the lifted edge. Each buffer output carries
  17 fF of cap_cmim and two cap_cmim that sg13_lv NMOS switch to vss, 7.3 fF on
  ``pw0`` and 15.4 fF on ``pw1``. A series-gated npn13G2 AND of the lifted edge
  and the inverted delayed edge makes the pulse. Every tail is mirrored from the
  100 uA on ``ibias``, the buffers' by npn13G2 and the level-up's and the gate's
  by sg13_hv NMOS behind a PMOS leg.
- The gate output is coupled by 54 fF onto an sg13_lv pair on vddd, whose two
  inputs rest 0.2 V apart around a replica of the pair's own gate voltage. Two
  PMOS mirrors, each diode held at 60 uA, turn the pair current into a 1.2 V
  pulse, and six sg13_lv inverters buffer it.
- The NMOS gate gets the pulse ANDed with a copy two inverters late, so the
  switch turns on after the driver's PMOS has let go and the release still
  follows the end of the CML pulse.
- The switch driver is one sg13_hv inverter (NMOS 96 um, PMOS 300 um,
  L = 0.45 um). The 1.2 V pulse is coupled onto the NMOS gate by 1.2 pF and onto
  the PMOS gate by 2.4 pF of cap_cmim.
- Each driver gate has a DC restore. An sg13_hv NMOS follower can only pull the
  gate up, and a mirrored sink pulls it down (50 uA on the PMOS gate, 60 uA on
  the NMOS gate). The follower's gate sits one follower gate-source voltage
  above a replica, and the follower and its replica run at the same current
  density, about 0.5 uA/um, where the gain per current is high. The replica of
  the PMOS gate is an sg13_hv PMOS diode at about 22 uA/um, and that of the
  NMOS gate an sg13_hv NMOS diode at 0.5 uA/um, near its threshold.
- During a pulse each gate is pushed away from its follower, which then turns
  off, so only the sink's current flows for the length of the pulse. After
  the pulse the follower restores the rest level well before the next
  reference edge. The rest level is therefore set by the replica and not by the
  pulse duty, the width code or a gap in the pulses.
- The PMOS gate rests 1.46 V below vdda at tt and 1.48 V at ss (operating
  point, schematic) and is pushed about 0.9 V towards vdda during the pulse, so
  the PMOS lets go while the NMOS pulls ``inj_b`` down. The 1.7 V rest of the
  first cut left it conducting at 125 C.
- The NMOS follower takes its current from vddd, to save vdda current. A 150 fF cap_cmim on each follower gate holds it against the pulse
  that the follower's gate-source capacitance couples back.
- ``injrep`` is the AND output through one inverter whose weak pull-up, loaded
  by 8 fF, lets it rise with the switch.
- With ``en`` low no tail gets current, the 1.2 V pulse is held low, both
  driver gates and both follower gates are pulled to vss, and ``inj_b`` stays at
  vdda through the driver's PMOS. No DC path remains.

Only the switch driver works on vdda between the gate and ``inj_b``. Its
release is the PMOS turning on with a gate drive that the replica keeps
constant, and its turn-on is the NMOS with a gate referred to vss.

The plan puts a CML-to-rail stage with a rail-to-rail output and sg13_hv
inverters behind the gate. We built that three ways on the first cut, and each
lost the narrow pulses (see the failures below). An sg13_hv inverter needs
about 30 ps per unit of fanout, so a chain of them from a small rail node to
the driver swallowed pulses under about 150 ps. We kept the capacitive level
shift onto the driver's gates and gave each gate the DC restore above instead.

Measured figures
----------------

The refrx figures are from the schematic at tt.

refrx, testbench ``benches/refrx.sp`` (50 ohm source with 50 ps edges, 300 fF
pad, loads of one inverter, a logic pin and 300 um of route):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Delay, source to refclk, rise / fall
     - 107 ps / 112 ps
   * - Duty cycle
     - 50.1 %
   * - Output rise, 10 to 90 %
     - 56 ps
   * - Dynamic power at 156.25 MHz, loads included
     - 17.4 uW
   * - Leakage, tt / ss at 125 C
     - 0.7 nW / 4.2 nW

pulsegen, testbench ``benches/pulsegen.sp`` with its driver ``aalu/pulsegen.py``
(``python3 -m aalu.pulsegen --corner NAME``, where NAME is a corner or one of the
crossings ``ss_cold`` and ``ff_hot``). The reference reaches refclk through refrx
from a 50 ohm source with 50 ps edges. The bias block feeds ``ibias``, with its
other outputs in pin diodes, and it starts from its own operating point at the
corner (``benches/pulsegen_bias.sp``). The load is the ring's stage-0 switch
(sg13_hv_pmos W = 120 um, L = 0.4 um, ng = 24) with both sides 0.17 V below
vdda and 10 mV apart, the stage-0 tail-steering device (sg13_hv_pmos
W = 20 um, L = 0.45 um, ng = 4) into a 97 ohm rppd, 150 um of route, and an
inverter and 200 um of route on ``injrep``. Each corner runs:

- a train at pw = 0 with vdda constant: 12 pulses, ``inj_en`` low for two
  reference cycles and one pulse after the gap. ``inj_en`` falls and rises
  while refclk is high, and the bench fails unless exactly the enabled cycles
  hold a whole pulse. A longer gap would take the corner over 3 minutes of CPU
  time;
- two reference cycles at pw = 0 and pw = 3 with 10 mV peak of 20 MHz ripple on
  vdda, once with each sign, and two cycles at pw = 1 and pw = 2 with vdda
  constant;
- two cycles with ``en`` low and the bias block off.

The figures are:

- the conduction width, the time the switch current stays above half its peak.
  The current is half the difference of the two side currents, averaged over
  8 ps to remove the solver's ringing;
- the gate width, the time ``inj_b`` stays below vdda/2;
- the spread, the largest less the smallest conduction width of pulses 3 to 12
  of the train, and the first pulse and the pulse after the gap less the mean
  of pulses 3 to 12;
- the release pushing, half the difference of a release time between the two
  ripple signs, fitted against the ripple's phase at that pulse, for 10 mV. The
  release is ``inj_b`` rising through vdda less 0.9 V, where the switch stops
  conducting. The same fit on the conduction release is printed beside it;
- the vdda current, the vdda pin plus the ``ibias`` pin over whole reference
  cycles, and the standby current, all three pins with ``en`` low;
- the ``injrep`` lags, its edges at vddd/2 less the switch's half-peak edges.

All figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 125 C, 2.375 V / 1.14 V
   * - Conduction width, pw = 0 / 1 / 2 / 3 (ps)
     - 115 / 151 / 184 / 215
     - 167 / 208 / 250 / 284
     - 68 / 103 / 134 / 163
     - 139 / 195 / 241 / 273
     - 77 / 107 / 137 / 160
   * - Gate width, pw = 0 / 1 / 2 / 3 (ps)
     - 130 / 170 / 205 / 234
     - 187 / 232 / 273 / 308
     - 72 / 118 / 149 / 174
     - 167 / 216 / 257 / 290
     - 77 / 120 / 155 / 182
   * - Lowest inj_b, pw = 0 (V)
     - 0.04
     - 0.02
     - 0.28
     - -0.03
     - 0.51
   * - Peak switch current, pw = 0 (mA)
     - 0.21
     - 0.13
     - 0.28
     - 0.19
     - 0.14
   * - Spread over the train, pulses 3 to 12, pw = 0 (ps)
     - 0.62
     - 0.66
     - 0.18
     - 0.18
     - 0.25
   * - First pulse less the train, pw = 0 (ps)
     - +0.9
     - +3.3
     - -2.9
     - +1.4
     - +6.5
   * - First pulse after the gap less the train, pw = 0 (ps)
     - +1.8
     - +2.9
     - +0.5
     - +1.8
     - +2.9
   * - Release pushing for 10 mV, pw = 0 / 3, switch gate (ps)
     - 0.26 / 0.18
     - 0.26 / 0.20
     - 0.73 / 0.13
     - 0.56 / 0.23
     - 0.11 / 0.10
   * - Release pushing for 10 mV, pw = 0 / 3, conduction (ps)
     - 0.29 / 0.03
     - 0.11 / 0.13
     - 0.38 / -0.31
     - 0.14 / 0.08
     - 0.18 / 0.14
   * - injrep lag, on / off, worst code (ps)
     - -26 / -21
     - -34 / -9
     - -22 / -34
     - -15 / -18
     - -53 / -17
   * - inj_b 20 to 80 %, fall / rise, pw = 3 (ps)
     - 56 / 62
     - 84 / 74
     - 43 / 51
     - 51 / 58
     - 82 / 64
   * - vdda current, worst code (mA)
     - 1.36
     - 1.23
     - 1.53
     - 1.17
     - 1.53
   * - vddd current, pw = 3 (mA)
     - 1.39
     - 1.23
     - 1.58
     - 1.23
     - 1.50
   * - Standby current, all pins (uA)
     - 0.16
     - 0.39
     - 0.16
     - 0.10
     - 5.60
   * - Runs that needed more than the first solver set
     - 4
     - 0
     - 0
     - 0
     - 0
   * - CPU time of the corner (s)
     - 172
     - 129
     - 176
     - 153
     - 131

Conduction width of each pulse of the train at pw = 0 (ps):

.. list-table::
   :header-rows: 1

   * - Pulse
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 125 C, 2.375 V / 1.14 V
   * - 1
     - 116.1
     - 170.2
     - 64.8
     - 140.0
     - 83.2
   * - 2
     - 116.2
     - 168.3
     - 68.0
     - 139.2
     - 77.5
   * - 3 to 12
     - 115.0 to 115.6
     - 166.8 to 167.5
     - 67.6 to 67.8
     - 138.6 to 138.7
     - 76.7 to 76.9
   * - 13, after two cycles without pulses
     - 117.0
     - 169.9
     - 68.2
     - 140.4
     - 79.6

The first cut's gate width at ss fell from 156 ps to 118 ps over 12 pulses
(development version of the train testbench, ss, pw = 0, schematic), and at ff
with 125 C and the low supplies its ``inj_b`` stayed above 1.11 V at pw = 0.

At ff the pw = 0 pulse takes ``inj_b`` only down to 0.28 V, and its release
pushing on the switch gate is 0.73 ps against 0.7 ps. The conduction release of
the same runs moves 0.38 ps. At ff with 125 C and the low supplies pw = 0 stops
at 0.51 V but still gives 0.14 mA of peak switch current.

The vdda current at ff and at the hot crossing, 1.53 mA, is above the 1.5 mA
budget. At tt it is 1.36 mA. The budget is held at tt only.

``injrep`` leads the switch by up to 34 ps at ss and by 53 ps at ff with
125 C and the low supplies, against about 30 ps, because the switch gate falls
slowest there (84 and 82 ps from 80 to 20 %).

The edge into the ring's stage-0 switch and its steering device, with 150 um of
route, is 56 ps falling and 62 ps rising (20 to 80 %) at tt.

Phase transfer
~~~~~~~~~~~~~~

``aalu.injfit.phase_transfer`` through this pulse generator
(``benches/phase_transfer.sp``, two processes, schematic), at the nulls that
``fits.ring_null`` found before (tt band 35 at 1.3735 V, ss band 54 at
1.3347 V). The reference intervals there are about 2 ns, so the pulse duty is
three times that of the 156.25 MHz reference. Each entry gives the gate width,
c, r_max, the lock margin, the lock slope and the points within 10 % of the
median width.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
   * - pw 0
     - 107 ps: -5.4, 82.1, 72.9 ps, 1.27, 12
     - 164 ps: -12.6, 69.7, 57.1 ps, 1.15, 12
   * - pw 1
     - 147 ps: -24.8, 94.7, 69.9 ps, 1.39, 13
     - 202 ps: -22.8, 61.3, 38.5 ps, 1.14, 12
   * - pw 2
     - 181 ps: -54.3, 116.5, 62.2 ps, 1.56, 13
     - 238 ps: -24.4, 55.0, 30.6 ps, 1.01, 12
   * - pw 3
     - 208 ps: -82.0, 79.7, -2.3 ps, no lock, 13
     - 266 ps: -24.8, 40.0, 15.1 ps, 0.43, 8
   * - Track code, lock margin, lock slope
     - pw 0, 72.9 ps, 1.27
     - pw 0, 57.1 ps, 1.15
   * - CPU time, null given
     - 214 s
     - 199 s

With the first cut the tt track code was pw 0 with a margin of 42.1 ps and a
slope of 1.02 (model bench, tt), and ss gave no figure because only 4 pulses
stayed within 10 % of one width. The margin at tt has grown and the slope has
risen from 1.02 to 1.27, which is inside the 0.5 to 1.5 that the fit accepts.

Operating point
~~~~~~~~~~~~~~~

``benches/pulsegen_op.sp`` holds the block and the bias block with the bias
block's other outputs in pin diodes, refclk low and the switch as load, and
solves the operating point with the solver's plain options
(``python3 -m aalu.pulsegen --op --corner NAME``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Plain options
   * - tt
     - fails, NaN in an HBT self-heating node, then every stepping method fails
   * - ss
     - converges after dynamic gmin stepping, vdda 0.98 mA
   * - ff
     - fails as at tt
   * - ss, -40 C
     - converges after dynamic gmin stepping, vdda 0.91 mA
   * - ff, 125 C, 2.375 V / 1.14 V
     - converges after dynamic gmin stepping, vdda 1.26 mA

With ``rshunt=1e12`` alone the same deck converged at all five on the design
with 80 and 40 uA followers, but not in every run of the testbench. The
testbench therefore keeps a fixed list of solver sets, tried in order, and
prints how many runs needed more than the first (4 of 7 at tt, none elsewhere).

Injection phase step
--------------------

The first injection-step bench and its fit are replaced by the
phase-transfer bench (``benches/phase_transfer.sp`` through the pulse
generator, ``benches/phase_transfer_gate.sp`` with the gate driven directly)
and ``aalu.injfit.phase_transfer``. Its design, figures and attempts are in
``doc/notes/injection.rst``. On the first cut the step had a fixed part of
-22 ps at pw = 0 to -55 ps at pw = 3 and a restoring part with a correction
fraction of 0.07 to 0.59, because the switch only attenuated stage 0.

Open points
-----------

- The narrowest conduction is 115 ps at tt against the 50 ps aimed for, and
  the codes step by 36, 33 and 31 ps. At ff pw = 0 already stops at 0.28 V, so
  a narrower pulse through the CML-to-CMOS stage would be lost there. Narrowing
  the switch pulse after the 1.2 V buffers, where the AND with the late copy
  acts, is the next step.
- The release pushing of pw = 0 at ff is 0.73 ps for 10 mV against 0.7 ps,
  because that pulse does not take ``inj_b`` fully down.
- The vdda current is 1.53 mA at ff and at the hot crossing against 1.5 mA.
- ``injrep`` leads the switch by 34 ps at ss and 53 ps at the hot crossing.
- The first pulse after two cycles without pulses is 1.8 ps wider than the
  train at tt and 2.9 ps at ss, and the first pulse of a run up to 6.5 ps at
  the hot crossing. Between a gap and the train the driver gates' rest levels
  differ by 2 to 3 mV and the inputs of the coupled CML-to-CMOS pair, which
  still rest through 50 kohm, by about 3 mV (development train at ss). Which of
  the two leaves the difference was not separated.
- The plain operating point of the block with the bias block fails at tt and
  ff. The testbench needs its list of solver sets at tt.

Attempts of the second pass
---------------------------

Each attempt was run on the schematic. The train figures come from a
development version of the train testbench (pw = 0, vdda constant, 12 pulses,
three cycles without pulses, one more pulse), the others from the testbench
above.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Cause and what followed
   * - Followers 40 and 20 uA on vdda, no capacitor on the follower gates,
       600 fF onto the NMOS gate
     - ss, pw = 0: gate width 142.4 ps from the third pulse on, 153.9 ps for the
       first pulse and 153.7 ps after the gap. ff, 125 C, low supplies:
       ``inj_b`` no lower than 1.03 V
     - The PMOS replica was wired with its gate on its source, so its level came
       from the sink alone. The follower gates were kicked through their
       gate-source capacitance. Replica corrected, 150 fF on each follower gate,
       1.2 pF onto the NMOS gate.
   * - Followers 80 and 40 uA on vdda at 2 uA/um
     - tt: spread 0.15 ps, after the gap +0.4 ps, pushing 0.28 ps on the
       conduction release, vdda 1.45 mA, standby 55 uA. ss: spread 1.1 ps, after the gap +1.1 ps. ff:
       vdda 1.60 mA
     - In standby the follower gates floated up and the followers fought the
       standby pull-down, so the follower gates are now pulled to vss too
       (0.16 uA). vdda over budget at ff.
   * - Cuts to the shared bias: nbias leg and lv_bias leg halved, gate tail
       250 uA, emitter followers 30 uA, shift replica halved, NMOS rest at 0.25
       and 0.35 uA/um
     - pw = 0 lost at ff and at ss, -40 C (the CML-to-CMOS output peaked at
       0.69 to 0.70 V, under the first inverter's trip point), or its
       ``injrep`` did not switch
     - The narrowest pulse has no margin in the CML-to-CMOS stage. Every cut
       reverted.
   * - Followers 50 and 25 uA at 0.5 uA/um, where the gain per current is
       higher, the NMOS follower on vddd
     - ff: vdda 1.49 mA, pushing 0.74 ps. ss: first pulse +8.7 ps, after the
       gap +8.3 ps
     - The NMOS gate's restore was too slow at 125 C.
   * - The NMOS follower and its sink at 60 uA from vddd (the design above)
     - see the table above; ss after the gap +2.9 ps
     - kept

Design failures
---------------

- With the bias block's 110 uA at ff (the loop bench's phase transfer), the
  conduction at pw 0 fell from 67 to 28 ps over the first eight pulses of the
  train, and only six pulses stayed within 10% of the median. The bench now
  lists such a code as a miss and takes the track width from the others
  (pw 2 at ff). The cause in the held driver gates is not traced yet.

- A CML delay and AND on vdda with a CML-to-rail stage was tried first. The
  npn13G2 collector cannot fall below about its base minus 0.4 V, so the rail
  stage swung 2.5 V to only 1.1 to 1.2 V. The sg13_hv PMOS needs about 1.5 V of
  gate drive (14 uA/um at 1.2 V, 37 uA/um at 1.5 V, L = 0.45 um), so the next hv
  inverter never switched and narrow pulses were lost. PMOS mirror loads failed
  for the same reason (1.8 V of gate drive for 0.3 mA in 3 um). We moved the
  pulse to the 1.2 V domain and gave the hv driver a 1.2 V input.
- An hv NMOS diode was first fed by an npn collector, which can only sink
  current, so the mirror never biased.
- An hv inverter on vddd as the ``injrep`` receiver trips only when ``inj_b`` is
  near 0.6 V and lagged by most of the pulse. ``injrep`` now comes from the
  driver input.
- The first switch stand-in measured its current on one side, where the gate's
  displacement current swamps the conduction current. The testbench now takes
  half the difference of the two side currents.
- In ngspice 45 the injection deck stopped at 12.6 ns with "timestep too small"
  on the vddd source with a 4 ps step, at tt, whatever the method. Steps of 3, 4.5
  and 5 ps run through. The deck uses 5 ps.
- In a testbench's control loop, ``destroy all`` also removes the vectors made
  by ``let``, and a ``let`` vector is not seen from a later run's plot. Values
  carried between runs are kept with ``set``.
- The fault in the 1.2 V design above is that the hv driver's PMOS keeps 1.3 V
  of gate drive while its NMOS pulls down. That costs crossing current, and the
  net pull-down moves with vdda. The CML path was therefore rebuilt on vdda. The
  attempts below are in the order they were made, all on the schematic at tt
  with the first version of the testbench (one pulse, vdda constant).
- CML gate into an npn13G2 pair with sg13_hv PMOS diode loads (14 um, 1.2 V of
  gate drive at 200 uA, table hv_pmos), an hv NMOS mirror and four hv
  inverters. A 229 ps gate pulse came out 400 ps long and a 90 ps one dipped
  the rail node only to 1.7 V. Each diode node holds about 60 fF and must slew
  0.9 V at 200 uA, and a diode that loses its current decays slowly. Standing
  currents of 40 uA in the diodes halved the slew but left the mirror at about
  70 ps a pole. Dropped.
- A second npn13G2 stage with 1.2 V swing at 400 uA, coupled by cap_cmim into
  an hv inverter biased just below its trip point by a replica. The coupling
  capacitor loads the swing node, whose 3 kohm loads then rise in about 150 ps,
  and the inverter's input moved only 0.4 to 0.6 V. A 229 ps gate pulse came
  out 490 ps long and a 90 ps one was lost. Dropped.
- Gate into sg13_lv first, then a coupled hv stage with a full rail-to-rail
  output and a chain of hv inverters (fanout 2.7). Every hv inverter took 90 to
  100 ps, pulses under 150 ps were lost, and vdda drew 2.0 to 2.5 mA. Dropped
  in favour of coupling straight onto the driver's gates.
- The sg13_lv pair was first loaded by rppd resistors and then by one PMOS
  mirror. In both the output cannot fall below the pair's source node, 0.3 to
  0.7 V, so the next inverter stayed half on. Two mirrors give a rail-to-rail
  output, and a standing 60 uA in each diode keeps them fast.
- Emitter followers with a 6.5 kohm drop bypassed by 80 fF first brought the
  gate output to the sg13_lv pair, as in the enable block. At ss and -40 C the
  release then moved by 2 to 4 ps for 10 mV of vdda, because the pair's common
  mode followed vdda and the follower's Vbe and left its tail with under 0.2 V.
  The pair is now coupled by capacitors and biased from a replica, and the
  followers' 200 uA are saved.
- At ff and -40 C the narrowest code vanished when the fixed capacitor was
  13 fF and the followers ran at 60 uA. The fixed capacitor is now 17 fF, and
  the first inverter after the mirror has a low trip point.
- With both driver gates coupled from one net, the switch turned on and released
  together with the buffered pulse, so the narrowest switch pulse was as wide as
  the narrowest pulse the buffers carry. The NMOS gate now gets the pulse
  ANDed with a delayed copy.
- At ff and at ss and -40 C the testbench's operating point ended in NaN inside
  the bias block's core. The testbench starts the bias block from its own
  operating point at the corner (``benches/pulsegen_bias.sp``) and tries a
  fixed list of solver sets in order.
- The coupled driver gates of the first cut rested through 10 kohm at replica
  levels, so each settled at its replica less the pulse duty times its swing.
  Over a train the NMOS gate's rest fell by 84 mV at ss and the gate width by
  38 ps, and a gap restored it (design review DR-40). Each gate now has a
  one-way follower that holds its rest level.
- At ff with 125 C and the low supplies the first cut's PMOS gate rested 1.7 V
  below vdda and rose only 0.85 V during the pulse, so the PMOS fought the
  NMOS and ``inj_b`` fell only to 1.03 V at pw = 0 (design review DR-39). The
  PMOS now rests about 1.46 V below vdda and is 300 um wide.
- The release pushing on the conduction current read 2.1 to 2.4 ps at pw = 0 at
  ss and -40 C while ``inj_b`` moved 0.33 ps. The half difference of the side
  currents keeps a residue of the gate's displacement current, several mA
  during an edge, and the solver rings by about 20 uA, so the peak and with it
  the half-peak level changed between the two ripple runs. The testbench now
  averages the current over 8 ps and takes the pushing on ``inj_b``.
- The bench's conduction measure once took the solver's ringing of a fraction
  of a nA for a pulse when ``inj_b`` never moved. A pulse now needs 10 uA.
