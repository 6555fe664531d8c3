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
driver as a 1.2 V pulse, and put on the switch gate by one sg13_hv inverter:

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
  inputs rest 0.2 V apart around a replica of the pair's own gate voltage. The
  pair therefore sees neither the supply ripple nor the Vbe of a follower. Two
  PMOS mirrors, each diode held at 60 uA, turn the pair current into a 1.2 V
  pulse, and six sg13_lv inverters buffer it.
- The switch driver is one sg13_hv inverter (NMOS 96 um, PMOS 200 um,
  L = 0.45 um). Each gate is coupled from the 1.2 V pulse by cap_cmim (600 fF to
  the NMOS, 1.4 pF to the PMOS) and rests at a replica bias through 10 kohm: the
  NMOS gate at its threshold and the PMOS gate 1.7 V below vdda. Between pulses
  the PMOS holds ``inj_b`` at vdda and the NMOS is off. During the pulse the NMOS
  gate rises to about 1.45 V and the PMOS gate to within 0.85 V of vdda, so the
  PMOS is off while the NMOS pulls down.
- The NMOS gate gets the pulse ANDed with a copy two inverters late. The switch
  therefore turns on about 40 ps after the PMOS has let go, and the release
  still follows the end of the CML pulse. The narrowest code needs no narrower
  pulse through the buffers than the others.
- ``injrep`` is that AND output through one inverter whose weak pull-up, loaded
  by 8 fF, lets it rise with the switch.
- With ``en`` low no tail gets current, the 1.2 V pulse is held low, and
  ``inj_b`` stays at vdda through the driver's PMOS, so no DC path remains.

Only the switch driver works on vdda between the gate and ``inj_b``, so only its
delay moves with the supply. Its release is the PMOS turning on with a gate
drive that the replica keeps constant, and its turn-on is the NMOS with a gate
referred to vss.

The plan puts a CML-to-rail stage with a rail-to-rail output and sg13_hv
inverters behind the gate. We built that three ways, and each lost the narrow
pulses (see the failures below). An sg13_hv inverter needs about 30 ps per unit
of fanout, so a chain of them from a small rail node to the 400 fF driver
swallowed pulses under about 150 ps and put three hv stages on the release. The
capacitive level shift onto the driver's two gates keeps what the full swing was
for: the PMOS is off while the NMOS pulls down.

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
corner. The load is the ring's stage-0 switch (sg13_hv_pmos W = 120 um,
L = 0.4 um, ng = 24) with both sides 0.17 V below vdda and 10 mV apart, 150 um of
route, and an inverter and 200 um of route on ``injrep``. The figures are:

- the conduction width, the time the switch current (half the difference of its
  two side currents) stays above half its peak;
- the gate width, the time ``inj_b`` stays below vdda/2;
- the pushing, from 10 mV peak of 20 MHz ripple on vdda, run once with each
  sign. Half the difference of a pulse's release time between the two runs,
  fitted against the ripple's phase at that pulse, is the release movement for
  10 mV. The pulse after the first reference edge is left out of every figure;
- the vdda current, the vdda pin plus the ``ibias`` pin over whole reference
  cycles, and the standby current, all three pins with ``en`` low and the bias
  block off;
- the ``injrep`` lags, its edges at vddd/2 less the switch's half-peak edges;
- the enable check, with ``inj_en`` rising and falling while refclk is high,
  which must give exactly one whole pulse.

All figures are from the schematic, code by code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 125 C, 2.375 V / 1.14 V
   * - Conduction width, pw = 0 / 1 / 2 / 3 (ps)
     - 95 / 134 / 168 / 198
     - 135 / 175 / 216 / 249
     - 45 / 87 / 119 / 139
     - 134 / 181 / 222 / 254
     - 53 / 73 / 92 / 117
   * - Gate width, pw = 0 / 1 / 2 / 3 (ps)
     - 110 / 150 / 185 / 214
     - 151 / 196 / 239 / 275
     - 55 / 102 / 133 / 158
     - 157 / 203 / 244 / 278
     - 24 / 57 / 92 / 122
   * - Peak switch current, pw = 0 (mA)
     - 0.19
     - 0.12
     - 0.26
     - 0.20
     - 0.09
   * - Release pushing, worst code, for 10 mV (ps)
     - 0.96 (pw = 0, the others at most 0.14)
     - 0.14
     - 0.30
     - 0.32
     - 0.34
   * - vdda current, worst code (mA)
     - 1.20
     - 1.12
     - 1.30
     - 1.04
     - 1.35
   * - vddd current, pw = 3 (mA)
     - 1.28
     - 1.12
     - 1.45
     - 1.12
     -
   * - injrep lag, on / off, worst code (ps)
     - -25 / +3
     - -48 / +21
     - -25 / -15
     - -9 / +22
     -
   * - inj_b 20 to 80 %, fall / rise, 120 um switch (ps)
     - 68 / 52
     - 116 / 63
     - 51 / 43
     - 56 / 51
     - not reached
   * - inj_b 20 to 80 %, fall / rise, 200 um switch (ps)
     - 92 / 71
     - 155 / 83
     - 70 / 61
     - 73 / 66
     - not reached
   * - Enable check, pulses / width (ps)
     - 1 / 113
     - 1 / 161
     - 1 / 53
     - 1 / 159
     -
   * - Standby current (uA)
     - 0.16
     - 0.39
     - 0.15
     - 0.08
     -
   * - CPU time of the corner (s)
     - 153
     - 134
     - 175
     - 144
     -

At ff with 125 C and the low supplies ``inj_b`` reaches only 0.36 V at pw = 3
and 1.03 V at pw = 0. There the replica holds the driver's PMOS gate 1.7 V below
vdda, and the 0.85 V that the 1.14 V pulse couples onto it does not turn the
PMOS off at 125 C, so it fights the NMOS. The testbench stops at the edge
measurement, and the figures in that column come from its waveforms. The other
figures of that run were not printed.

The pushing of pw = 0 at tt moved between 0.28 and 0.96 ps over the last three
versions of the design, while the wider codes stayed under 0.3 ps. The pulse at
pw = 0 does not reach 0 V, so its half-peak level moves with the peak.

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

- The pulse generator's narrowest conduction is 95 ps at tt against the 50 ps
  aimed for. Narrower pulses are lost between the CML gate and the driver at ff,
  so the fixed capacitor keeps pw = 0 above that edge.
- At ff with 125 C and the low supplies the driver's PMOS is not turned off
  during the pulse. A replica at a lower current density (about 1.45 V of
  idle gate drive) with a wider PMOS to keep the release edge is the next step.
- ``injrep`` rises up to 48 ps before the switch turns on at ss, against about
  30 ps, because the switch gate falls slowest there.
- At ss the conduction width drifts through a run (from 162 to 82 ps at pw 0
  in the phase-transfer bench), so the phase-transfer fit finds too few equal
  pulses there. The coupled driver gates settle with the pulse duty (design
  review DR-40), which is the likely cause.

Design failures
---------------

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
  the bias block's core. The testbench now starts the bias block from its own
  operating point at the corner (``benches/pulsegen_bias.sp``) and tries four
  sets of solver tolerances in a fixed order, with both ripple signs of a code
  solved by the same set.
