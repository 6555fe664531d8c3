Closed loop on transistors
==========================

The loop bench (``python3 -m aalu.bench loop``) fits the ring at the corner,
finds the band and vtune of the 2.5 GHz null, turns that vtune into a DAC
code with the DAC's own transfer at the corner (``benches/loop_preset.sp``),
and runs ``benches/loop.sp``: every analog block as transistors, the loop
logic in d_cosim, and the start method of ``doc/notes/startup.rst``. It
prints the lock drift over the last eight reference cycles, the reference
spur of the last eight cycles, the analog power, the capture-to-sample
margin, where the injection falls in window A, and the run's CPU seconds.

Lock window of the injection
----------------------------

The loop bench now runs the phase-transfer bench at the corner's null
(``aalu.injfit.phase_transfer``) and takes its track width. With stage 0's
tail cut during the pulse (``doc/notes/injection.rst``) the tt track width
is pw 0, with a lock margin of 42.1 ps, a slope of 1.02 and a fixed advance
of 12.5 ps, against 4 ps and 0.43 on the first cut. The run therefore starts
at the null code rather than six codes slow of it.

Failures met
------------

- The first runs preset the ring two codes above the null, so it ran fast,
  and each injection advanced it further. The reference-to-ring delay slid
  by 20 to 60 ps a cycle at tt and ss and the ring slipped. The runs now start
  six codes below the null, about 0.3% slow.
- At ss the DAC gives 1.11 to 2.18 V over its codes, not 1.0 to 2.0 V, so a
  code taken from the ideal transfer put vtune 0.2 V high and the ring 0.8%
  fast. The code now comes from the DAC's own operating point at the corner.
- After the hold switch closed, vtune wandered by about 70 mV over 100 ns
  while the bias outputs and the DAC mirror settled, and the lock drift
  followed it (5 to 7 ps a cycle at tt). The run now keeps the hold switch
  open, so vtune stays at its preset and the tracking path through the DAC
  is open for the run. The tracking loop's bandwidth (10 to 30 kHz in the
  track gear) could not move the code within the run anyway.
- In the loop the TDC captures are not consistent. At tt the counter
  advanced by four within one 800 ps window, and at ss every capture held
  the same stage pattern with the counter one higher, so D read zero. The
  correlator therefore gives no usable D yet, and the sign of the tracking
  correction is not shown by the transistor run.
- ``numpy.trapz`` is gone from numpy 2, and a glitch on ``injrep`` while the
  supplies ramp looked like an injection. The analysis integrates by hand and
  ignores injections before the first reference edge.

Power by block
--------------

Every block now has its own zero-volt ammeter on each supply, and the lane
loads have their own source, so the run prints the IP's power by block.
The last recorded run at tt (supply-step start, averaged over the last eight
reference cycles) gives 51.7 mW for the IP and 18.9 mW for the lane loads.

.. list-table::
   :header-rows: 1

   * - Block
     - vdda
     - vddd
   * - Ring
     - 14.45 mW
     - under 0.01 mW
   * - Phase buffers
     - 21.40 mW
     - under 0.01 mW
   * - Divider
     - 7.69 mW
     - under 0.01 mW
   * - Pulse generator
     - 2.40 mW
     - 1.50 mW
   * - Enable generator
     - 1.95 mW
     - 0.17 mW
   * - Bias
     - 1.64 mW
     - under 0.01 mW
   * - DAC
     - 0.31 mW
     - under 0.01 mW
   * - TDC
     -
     - 0.17 mW
   * - Reference receiver
     -
     - 0.01 mW

TDC in the loop
---------------

The loop run samples capa and capb at every logic clock edge and compares D
with the D that the window lengths on en_a and en_b give, with the stage
delay fitted to the run's own counts. With the TDC captured from its stopped
state, D agreed within 0.12 counts over six frames at tt (38.6 ps a count),
and the captures were ready 1.93 ns before the logic clock edge. With the
first-cut TDC, D was unusable in the loop.

Attempts on the typical lock row
--------------------------------

The row asks for at most 2 ps of cycle-to-cycle change of the
reference-to-ring delay over the last eight reference cycles. Every run below
is the loop bench at tt on the schematic, 124 ns long.

.. list-table::
   :header-rows: 1

   * - Run
     - Lock drift
     - Spur
     - What limited it
   * - 40 um switch, two codes above the null, hold closing after reset
     - 203 ps
     - -12 dBc
     - the DAC mirror was still off when the hold closed, vtune fell to
       0.75 V and the ring slipped
   * - 40 um switch, six codes below the null, code from the DAC's transfer
     - 6.6 ps
     - -35.8 dBc
     - locked, but vtune wandered by 70 mV as the DAC mirror settled
   * - 120 um switch, as above
     - 5.2 ps
     - -34.8 dBc
     - locked from 113 degrees, with the same vtune wander
   * - 120 um switch, hold switch kept open (``signoff run``)
     - 11.1 ps
     - -35.1 dBc
     - locked from 132 degrees, vtune fixed, but the ring speeds up by about
       0.3% as the bias outputs settle, and the lock point slides towards the
       edge of the lock window
   * - Stage 0's tail cut, CML pulse generator, pw 0 from the phase
       transfer, at the null code, hold open
     - 28.8 ps
     - -28.1 dBc
     - locked from 102 degrees and settled near 320 ps by the fifth cycle,
       but vtune sits at 1.432 V after the supply step against the null's
       1.374 V, so the ring runs about 0.3% fast, and the settling bias
       speeds it further until the lock point slides by up to 29 ps a cycle
       in the last cycles

The runs below use the bias block with its gate-line drivers, the pulse
generator with its driver gates held at replica levels (tt track width pw 0,
margin 72.9 ps, slope 1.27, fixed step -5.4 ps) and the start at the lock
window's centre (one code fast of the null). Each is 150 ns long with a 15 ps
reference step at the eleventh edge.

.. list-table::
   :header-rows: 1

   * - Run
     - Lock drift
     - Spur
     - What limited it
   * - Old pulse generator, hold closing three logic cycles after reset,
       vtune preset without the coupling
     - 16.6 ps
     - -36.1 dBc
     - vtune started 80 mV above the preset after the supply step and rose to
       1.47 V when the hold closed, because the DAC's mirror gate was still
       far from its operating point; D read zero in every frame
   * - Hold closing three logic cycles after reset, vtune preset less the
       53 mV coupling measured by a 10 ns run
     - 15.8 ps
     - -14.6 dBc
     - vtune held its preset until the hold closed and then rose from 1.384
       to 1.512 V on the DAC's start, the ring ran 0.8% fast and slipped
   * - Hold open, vtune preset less the coupling
     - 3.9 ps
     - -21.6 dBc
     - vtune stayed at 1.384 V through the run, but the lock point followed
       the settling bias by 10 to 18 ps a cycle at 60 ns and 2 ps a cycle at
       the end; the step response to the 15 ps reference step was swamped by
       that drift (183% after taking out the two cycles before the step)

With the hold open the bench shortened the run to 131 ns with the step at
the tenth edge. In the clean-clone ``signoff run`` with the reworked enable
generator, tt gave a lock drift of 5.06 ps, a spur of -18.6 dBc and a step
response 93% of the step away from the model's. The ss run stopped with no
injection inside window A, and the ff run stopped at its first time point on
a DAC level shifter.

Standby lead-in
---------------

The deck now starts as a wake-up would (start-up notes, Standby lead-in). The
bias block, the DAC and the pulse generator come up with the supplies, the
other blocks wake 300 ns later, and the logic closes the hold switch about
100 ns before the wake, so the ring starts on settled bias lines and a DAC
that holds vtune at the start code. The runs below are the loop bench at tt
on the schematic, 139 ns after the wake, with the 15 ps reference step at
the tenth edge after the wake.

.. list-table::
   :header-rows: 1

   * - Run
     - Lock drift
     - Spur
     - What limited it
   * - Lead-in with the reference quiet, hold closing three logic cycles
       after the wake, 1 ns maximum step
     - 0.87 ps
     - -38.2 dBc
     - locked with the hold closed; the hold's closing and the step moved
       the lock point by 40 and 20 ps in cycles 7 to 9, before the judged
       cycles; D read zero throughout
   * - Reference and logic started 22 cycles before the wake, hold closed
       before the wake
     - 1.76 ps
     - -30.4 dBc
     - the pulse generator woke with the ring, so its first pulses did not
       switch the ring (DR-53) and the lock point slid by 10 to 15 ps a
       cycle for nine cycles; the step's response rang down into the judged
       cycles
   * - The same with KLU
     - 3.33 ps
     - -30.5 dBc
     - as above; the ring ran 0.28% slow of the fit's null (free period
       401.12 ps), because the deck's ring carries loads that the ring fit
       leaves out

The bench now wakes the pulse generator with the bias block, and runs the
deck once for 20 ns with no injection at the fitted null's code to measure
its own free-running period. The start codes are moved by the difference
(4.0 codes at tt, 13.7 codes at ss). KLU halves the CPU of a time step.

The D figures showed a flaw of the window placement (DR-63). The TDC
measures the length of en_a, and the enable generator times en_a's edges
from ring edges about 385 ps earlier, so A holds the ring interval that ends
about 400 ps before en_a falls. In the offset run at tt (12.8 codes fast, a
44.8 ps step at each injection) the injection fell 519 ps into en_a, after
that interval, A - B read -0.9 ps and D read zero in every frame. In the
centre run of the second row the divider's release had taken the other ring
edge, the injection fell 81 ps into en_a and A held its step. The bench now
prints ``correction_share``, the share of the injection's step that A - B
holds, in place of a check on the en_a pulse alone.

Clean-clone sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``signoff run`` with the lead-in start, the deck's own null
and 110 ns after the wake gave the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock drift, last 8 reference cycles
     - 1.16 ps
     - 2.02 ps
     - 1.91 ps
   * - Reference spur
     - -33.8 dBc
     - -25.4 dBc
     - -34.5 dBc
   * - Step at each injection
     - 5.2 ps
     - 11.5 ps
     - 2.2 ps
   * - Response to the 15 ps step against the model
     - 197%
     - 144%
     - 227%
   * - Phase error at the first injection
     - 22 degrees
     - 4 degrees
     - 19 degrees
   * - CPU time, wall time
     - 3259 s, 2266 s
     - 1570 s, 1641 s
     - 2826 s, 2814 s

- The shorter run puts the reference step at the fifth edge after the wake,
  while the lock point still settles from the first injection, so the step
  response is swamped by the settling. With the step at the tenth edge a
  bench run at tt gave 62%.
- vtune starts at the code's DAC output as an operating point gives it, but
  the supply step lifts the filter by about 45 mV, and the DAC pulls it back
  with its 45 ns pole from the hold switch's closing, about 100 ns before the
  wake. At tt vtune was still 7 mV above its final value at the wake and
  came within 1 mV some 100 ns later, which moves the ring by about 0.03%
  early in the run. Closing the hold earlier in the lead-in, or presetting
  vtune less the coupling again, would remove it.
- The phase errors at the first injection miss the 90 degrees asked for.
  The reference's start was moved by the phase each corner gave in the bench
  runs, but the shorter wait before the first injection changed them again.
