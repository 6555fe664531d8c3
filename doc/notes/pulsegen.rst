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

We make the pulse in the 1.2 V domain and run only the switch driver on vdda:

- ``inj_en`` and ``en`` are combined and latched while refclk is low, because the
  logic moves ``inj_en`` while refclk is high. Every pulse is therefore whole.
- The gated refclk goes through three sg13_lv inverters loaded by cap_cmim
  switched by ``pw0`` (4.5 fF a node) and ``pw1`` (9 fF a node). A NAND of the
  gated refclk and the inverted, delayed copy gives the pulse, and three
  inverters of rising size drive the switch driver.
- The switch driver is one hv inverter on vdda whose input swings 0 to vddd
  (NMOS 80 um, PMOS 40 um, L = 0.45 um). With the input high the NMOS outruns
  the PMOS, which is still partly on at 1.3 V of gate drive. With the input low
  the PMOS has its full gate drive and holds ``inj_b`` at vdda.
- ``injrep`` is the driver input buffered by two sg13_lv inverters. It rises
  about 30 ps after ``inj_b`` falls through vdda/2 and stays high about 28 ps
  longer than ``inj_b`` stays low.
- ``ibias`` only ends in the usual diode load, because no stage carries tail
  current. The pin still sinks the bias block's 100 uA.

The plan places a CML delay, a CML AND and a CML-to-rail stage on vdda. We
dropped them (see the design failures below), so the pulse path sees vddd up to
the driver. The vdda ripple reaches the timing only through the driver.

Measured figures
----------------

All figures are from the schematic at tt.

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

pulsegen, testbench ``benches/pulsegen.sp``, driven through refrx. The load is
the ring's stage-0 switch (sg13_hv_pmos W = 40 um, L = 0.4 um, ng = 8) with both
sides 0.17 V below vdda and 10 mV apart, plus 150 um of route. The conduction
width is the time the switch current stays above half its peak. Pushing is taken
from vdda = 2.45 V to 2.55 V with the switch sides following vdda.

.. list-table::
   :header-rows: 1

   * - Figure
     - pw = 0
     - pw = 1
     - pw = 2
     - pw = 3
   * - Conduction width (ps)
     - 83
     - 127
     - 165
     - 202
   * - inj_b below vdda/2 (ps)
     - 95
     - 149
     - 189
     - 226
   * - Delay, refclk to switch on (ps)
     - 378
     - 384
     - 385
     - 385
   * - Pushing of the turn-on edge (ps/V)
     - 14
     - 41
     - 45
     - 46
   * - Pushing of the release edge (ps/V)
     - -48
     - -37
     - -31
     - -26
   * - vdda current, average (mA)
     - 0.16
     - 0.18
     - 0.18
     - 0.19

At the other corners (same testbench, vdda nominal only):

.. list-table::
   :header-rows: 1

   * - Corner
     - inj_b below vdda/2, pw = 0 / 1 / 2 / 3
     - Delay, refclk to switch on
   * - ss, 125 C
     - 69 / 155 / 226 / 289 ps
     - 542 to 578 ps
   * - ff, -40 C
     - 90 / 121 / 146 / 169 ps
     - 267 ps

At ff the stand-in carries a steady 15 uA against its 10 mV for a few ns after
each pulse, with its gate at vdda, so the half-peak conduction width fails there
and only the gate width is given. The cause has not been found.

``inj_b`` stays at 2.5 V with ``inj_en`` low and with ``en`` low. The bench's
standby power with ``en`` low is 17.5 uW, nearly all of it refrx running.

Injection phase step
--------------------

``benches/injection_step.sp`` runs the ring at the tt null (band 35, vtune
1.4724 V) with its buffers, lane loads and divider input, and the pulse
generator on a reference through refrx. The reference period is eight ring
periods plus 100 ps, so eight injections in one 28 ns run walk through every
phase of the ring. ``aalu/injfit.py`` fits each injection's phase step against
the error before it, then the fraction against the width. The run takes about
2 CPU minutes for the four codes.

The step has two parts:

- a pause c that every injection adds whatever the error, from -22 ps at pw = 0
  to -55 ps at pw = 3, roughly a quarter of the width;
- a restoring part that repeats every half ring period, because the switch
  acts alike on both polarities of the stage. A sine fits it better than the
  folded error, with a small-signal correction fraction alpha.

.. list-table::
   :header-rows: 1

   * - Figure
     - pw = 0
     - pw = 1
     - pw = 2
     - pw = 3
   * - inj_b below vdda/2 in the ring (ps)
     - 95
     - 148
     - 188
     - 225
   * - Correction fraction alpha (sine form)
     - 0.59
     - 0.45
     - 0.07
     - 0.42
   * - Pause c (ps)
     - -22
     - -33
     - -45
     - -55

The plan's law, alpha = 1 - exp(-w / (R C)), does not fit (rms 0.25). The
switch leaves about a quarter of the swing on stage 0 while it is on (the stage
drives it through its 273 ohm loads), so it attenuates the stage instead of
resetting it. The correction is then the ring's sensitivity averaged over the
pulse, and alpha = A |sin(2 pi w / T)| fits best (A = 0.64, rms 0.09). A pulse of
half a ring period (pw = 2) corrects almost nothing.

Open points
-----------

- The widest pulse does not give the strongest pull, which the acquisition
  plan assumes. Either the switch must reset the stage (lower on resistance
  against the stage loads, after which the exponential law should hold) or the
  widths must stay below a quarter period.
- The largest restoring step, alpha T / (4 pi), is 19 ps at pw = 0, below the
  22 ps pause. A loop that nulls the whole step per injection asks the
  injection for more than it can give, so the model and the tracking null must
  carry the pause.
- The release-edge pushing (up to 48 ps/V, 0.48 ps for 10 mV) fits the 0.7 ps
  share only if the turn-on edge matters less. That has not been run in the
  injection bench with supply ripple.
- The fit's measurement code has no known-answer tests yet.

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
