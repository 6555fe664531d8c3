Closed loop on transistors
==========================

The loop bench (``python3 -m aalu.bench loop``) runs ``benches/loop.sp`` at
one corner: every analog block as transistors, the loop logic in d_cosim,
and the standby lead-in of ``doc/notes/startup.rst``. The bias block, the
DAC and the pulse generator come up with the supplies, the logic closes the
hold switch about 100 ns before the other blocks wake at 300 ns, and the
ring starts on settled bias lines and a DAC that holds vtune at the start
code. A corner takes six kinds of run, and the last two run side by side.

.. list-table::
   :header-rows: 1

   * - Run
     - Length after the wake
     - What it gives
   * - Ring null fit and DAC operating points
     - none (ring bench and ``benches/loop_preset.sp``)
     - band, fitted null code, kvco, the DAC's volts per code, the bias
       block's tail references
   * - Phase transfer at the fitted null, four width codes
     - none (``benches/phase_transfer.sp``, 30 ns each)
     - track width, lock margin, slope, fixed step ``c`` and the fit that
       the model response uses
   * - Free run, no injection, at the fitted null's code
     - 12 ns
     - a first estimate of the deck's own null, for placing the tracking
       runs
   * - Tracking runs, fast and slow
     - 45.6 ns each
     - D and the code's move on either side of the lock window, the step
       per injection over the last three cycles of each, and from the two
       the locked ring's null
   * - Main run, from the locked null less the speed-up, track gear
     - 116.7 ns
     - lock drift, spur, power, the response to the reference step, the lock
       point, the window figures
   * - Runs 0.3% fast and slow of the main run's start, beside it, acquire
       gear
     - 116.7 ns each, no reference step
     - the spur, step, lock point, D and the code's move where pretune can
       leave the ring

Locked null
-----------

The main run starts near the code where the locked ring needs no correction
from its injections. Each tracking run reads its step per injection from the
ring's own periods over its last three reference cycles. In lock the 16
periods of a reference cycle add up to that cycle, so a ring whose other
periods run at their median needs the reference period less 16 median
periods from each injection, positive for a ring that runs fast. This holds
for a run that has not locked as well. A line through the (code, step)
points of the two runs gives the null and the deck's own step per code.

- The fast run starts 0.75 of the lock margin fast of the lock window's
  centre (``-c``) and the slow run as far slow, both counted from the free
  run's null with the fit's gain.
- The line is drawn through the mean code over the same three cycles, so a
  code that the tracking loop moves is taken where it is.
- A slope that is not positive fails the bench.
- The main run starts ``SPEED_UP`` slow of that null, counted with the
  deck's own step per code (10.6 ps at ss, 0.5 ps at tt, 1.1 ps at ff), because the ring
  keeps speeding up after the wake. The value is the step per injection that
  the main run started at the tracking runs' null gained by its judged
  cycles, less the step of its start's rounding.

We do not start the main run from the free run's null any longer. The ring's
period keeps falling for tens of ns after the wake, so a free run read 6 to
12 ns after the wake places the null too slow. The free run at ss (code 29,
no injection, 48 ns) gave the mean periods below.

.. list-table::
   :header-rows: 1

   * - Time after the wake
     - 4 to 8 ns
     - 12 to 16 ns
     - 20 to 24 ns
     - 28 to 32 ns
     - 36 to 40 ns
     - 44 to 48 ns
   * - Mean ring period
     - 404.13 ps
     - 403.62 ps
     - 403.37 ps
     - 403.27 ps
     - 403.13 ps
     - 402.97 ps

An exponential through these points settles at 402.8 to 403.0 ps with a time
constant of 16 to 23 ns. Between the free run's window and the main run's
judged cycles the ring speeds up by about 0.25%, which is the 11.5 ps step at
each injection that the earlier ss runs carried. The deck's gain is also not
the fit's. At ss the two tracking runs gave 3.33 ps a code against the 4.2 ps
that the fit's kvco and the DAC's transfer give.

Tracking and lock point
-----------------------

At the null D reads about zero, so the two tracking runs show D's sign and
the code's move. Each prints D's mean over the logic frames after the first
20 ns, its sign against the sign of the run's own step (``d_sign``, 1 when
right), the code's move and whether it moves towards the null
(``code_towards_null``). Every run also prints which of the two lock points
it took. The injection acts alike on both halves of the ring cycle, so the
ring can lock with its rising edge soon after the injection (lock point 0) or
half a period later (lock point 1). ``lock_point_delay_ps`` is the median
delay from the injection to the next rising ring edge.

The window figures of each run show whether window A holds the injection's
step: ``correction_step_ps`` is the step read from the ring's periods,
``window_difference_ps`` is A - B from the en_a and en_b pulse lengths, and
``correction_share`` is their ratio. A run whose enable generator gives no
whole A and B windows prints the reason on stderr and leaves these figures
out.

Spur off the null
-----------------

Pretune leaves the ring within 0.2% of 16 fref and then adds the window
offset, so the tracking loop must find the null on its own. Two runs start
0.3% fast and 0.3% slow of the main run's start (``OFF_NULL``), counted with
the fit's gain, with the logic tracking in the acquire gear. They last as
long as the main run and have no reference step. Each prints its spur,
step per injection, lock point and delay change over the last eight cycles,
D's mean and sign, the code's move, and the change of the mean code from the
first half of the judged cycles to the second (``code_late_move``). A run
whose code still moves by more than half a code there says so on stderr.
``spur_dbc`` is the worst of the three runs, and the main run's own spur is
printed as ``spur_null_dbc``. A run off the null that does not finish or
gives no figures leaves ``spur_dbc`` out, so the row fails.

The figures below are from the clean-clone run on the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Step
     - Lock point
     - Spur
     - D mean, code's move
   * - tt fast
     - 30.6
     - 18.2 ps
     - 0 (123 ps)
     - -24.8 dBc
     - +0.29, -0.37
   * - tt slow
     - 22.8
     - -17.3 ps
     - 1 (325 ps)
     - -25.4 dBc
     - +0.12, -0.25
   * - ss fast
     - 44
     - 17.7 ps
     - 0 (152 ps)
     - -23.5 dBc
     - 0, 0
   * - ss slow
     - 35.1
     - -15.2 ps
     - 0 (172 ps)
     - -24.9 dBc
     - -0.23, +0.11
   * - ff fast
     - 34.8
     - 19.7 ps
     - 0 (131 ps)
     - -23.9 dBc
     - +0.17, -0.25
   * - ff slow
     - 25.8
     - -24.0 ps
     - 1 (338 ps)
     - -22.0 dBc
     - +0.12, -0.25

The code is the mean code over the judged cycles. The spur follows the net
step that the injection leaves once a reference cycle, about
20 log10(f0 s), so -30 dBc needs a step under about 12.6 ps, which is 0.2%
of 16 fref. The main run meets the row only because it is preset at the
null. With the speed dither the TDC reads a fraction of a count, so where a
run locked at lock point 0, D took the right sign and the code moved towards
the null, except in the ss fast run, whose seven frames all read zero
(DR-87). A code moves the step by 3.4 to 4.8 ps, and at a quarter code a
frame the acquire gear needs several hundred nanoseconds for the four to
five codes of a 0.3% offset, so no run settles in its 116.7 ns
(``code_late_move`` 0.25 to 0.5). Where a run locked at lock point 1, A
holds none of the step (DR-65), D read +0.12, the wrong sign, and the code
moved a quarter step away from the null.
The fix still needs an A window that holds the step at both lock points
(``signoff/pending``, reference_spur and enable_clock_select), and a run
long enough to settle, which the transistor deck cannot afford
(loop_cpu). The clock select holds the step at lock point 1 and gives D
the right sign there, but it is not in the design (see Clock select with
the speed dither below), so the row stands unmet with the figures above.

Reference step and the model
----------------------------

The reference steps late by 15 ps at the seventh reference edge after the
wake, 44.8 ns after the first, when the lock point has settled from the
first injection at tt and ss (at ff it still rings, see below). The ring's response over the next three cycles is compared
with the model's from the corner's own phase transfer at the track width,
and the largest difference in % of the step is ``agreement_pct``. The run
then holds two cycles more and the eight judged cycles. The model ring runs at the period that
the transistor ring's own step per injection over the two cycles before the
step gives (``step_before_ps``), so the model locks where the transistors
do. The lock point's own drift, the slope of a line through the delays after
the response, is taken out of the transistor response.

- Where the ring edge of a delay comes before the release of its own
  injection (``step_delay_corrected`` 0), the first delay after the step
  holds the whole step, and the model's entries are compared as they are.
  Where it comes after, the model's entry for the moved ring is left out.
- The model steps its ring through the model's own curve through the
  phase-transfer points (``model.transfer_table``), as the model bench does.

Figures
-------

The table gives the loop bench's figures at each corner on the schematic,
from the clean-clone ``bash .ci/run`` (``signoff run``). Every figure comes
from the main run unless its row names another run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Track width, lock margin, slope, ``c`` (phase transfer)
     - pw 0, 72.9 ps, 1.27, -5.5 ps
     - pw 0, 68.0 ps, 1.34, -12.8 ps
     - pw 2, 88.5 ps, 1.50, -19.8 ps
   * - Free run's null, tracking runs' null, start code
     - 28.2, 26.9, 27
     - 43.3, 42.6, 39
     - 31.3, 30.7, 30
   * - Step per code (tracking runs)
     - 4.09 ps
     - 3.38 ps
     - 4.78 ps
   * - Lock drift, last 8 cycles (limit 2 ps)
     - 1.58 ps
     - 1.76 ps
     - 1.38 ps
   * - Reference spur, main run at the null
     - -38.5 dBc
     - -32.9 dBc
     - -31.8 dBc
   * - Reference spur, worst with the runs off the null (limit -30 dBc)
     - -24.8 dBc
     - -23.5 dBc
     - -22.0 dBc
   * - Step at each injection, two cycles before the reference step
     - -1.0 ps
     - -9.3 ps
     - -2.7 ps
   * - Response to the 15 ps step against the model (limit 20%)
     - 12.8%
     - 6.1%
     - 37.2%
   * - Lock point, delay from injection to ring edge
     - 1, 328 ps
     - 0, 163 ps
     - 0, 140 ps
   * - Phase error at the first injection
     - 27 degrees
     - 21 degrees
     - 14 degrees
   * - IP power, lane loads
     - 57.9 mW, 18.9 mW
     - 43.8 mW, 15.6 mW
     - 72.0 mW, 23.3 mW
   * - CPU time of the bench, wall time
     - 6228 s, 2899 s
     - 4829 s, 2294 s
     - 8048 s, 3514 s

The main run starts in lock at the null and its logic runs the track gear
from the first injection, as the product's does once locked, so its code
stays put through the run. In the acquire gear the speed dither of the TDC
gives D of -1, 0 or +1 from frame to frame near the null, the gear moves the
code a quarter step at each, and in one tt run with an earlier form of the
dither the lock drift reached 2.05 ps (TDC notes, attempt 16).

The judged cycles start two cycles after the step's three response cycles
(``RINGING_CYCLES``). At ff the agreement still misses its limit. The
transistor response to the step (-16.6, +2.0 and -6.6 ps) and the model's
(-15.0, +7.6 and -3.9 ps) differ most in the second entry, where the start's
ringing has not died out by the step. The track width is pw 2 with a slope
of 1.50, so each injection leaves half the error with its sign changed.

The ss figures come from the main run at code 39, which is the start that
``SPEED_UP`` gives. In an earlier ss run with vtune held the ring's own
period fell by 0.28% from 15 to 105 ns after the wake, which we take to be
the bias lines' answer to the blocks that wake (start-up notes), and the
step at each injection is -9.3 ps before the reference step here.

Tracking runs
~~~~~~~~~~~~~

Both tracking runs at every corner ran on the schematic in the clean-clone
run. The step is the one that the line through the two runs uses, and the
delay change is that of the last three cycles.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Step
     - Delay change
     - Lock point
     - D mean
     - A - B, share
   * - tt fast
     - 41
     - 57.9 ps
     - 7.3 ps
     - 1 (329 ps)
     - 0
     - -2.1 ps, -0.03
   * - tt slow
     - 17
     - -40.3 ps
     - 11.6 ps
     - 0 (132 ps)
     - -0.46
     - -28.5 ps, 0.68
   * - ss fast
     - 58
     - 52.2 ps
     - 4.8 ps
     - 1 (369 ps)
     - 0
     - no A window
   * - ss slow
     - 34
     - -29.0 ps
     - 13.8 ps
     - 1 (373 ps)
     - 0
     - -36.4 ps
   * - ff fast
     - 50
     - 92.2 ps
     - 0.9 ps
     - 1 (357 ps)
     - 0
     - -1.5 ps, -0.02
   * - ff slow
     - 21
     - -46.3 ps
     - 29.6 ps
     - 0 (141 ps)
     - 0
     - +4.6 ps, 0.25

Each tracking run holds one frame with both windows closed, so its D is one
frame of the dither and shows no sign reliably. The tt slow run, at lock
point 0 with 68% of the step in A, read -0.46. The runs at lock point 1
read zero, because the injection falls 536 to 627 ps into ``en_a``, after
the ring interval that A measures (design review DR-63 and DR-65). The runs
still place the locked null through their steps.

CPU time
--------

The bench prints its CPU seconds after each stage and in all (``cpu_s``).
The stage times below come from the same flow before the two ringing
cycles were added, one ngspice run at a time (``--processes 1``). The two
cycles add about 13 ns to the main run, and the totals of the present runs,
three corners side by side with up to three runs each, are in the figures table.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - ss
     - ff
   * - Ring null fit, DAC points, phase transfer, free run
     - 718 s
     - 526 s
     - 849 s
   * - of which the phase transfer
     - 315 s
     - 322 s
     - 504 s
   * - Two tracking runs
     - 1427 s
     - 1200 s
     - 1677 s
   * - Main run
     - 1535 s
     - 992 s
     - 1965 s
   * - Bench
     - 3680 s
     - 2718 s
     - 4491 s

Every corner runs well over the 20 minutes that a corner's loop bench is
allowed, and so would the specification's two runs in place of the settling
run. A locked transistor run costs 8 to 18 CPU s a simulated ns. The main
runs took 13321 time steps at tt (median 8.9 ps, 112 ms each) and 9720 at ss
(13.9 ps, 98 ms each), so ten reference cycles with the ring's start and the
300 ns lead-in already take 12 to 25 minutes. The
lead-in costs about 45 s a run. The time per step is set by the device
evaluation of the whole netlist, so the bench's own share can shrink only
by fewer or shorter runs.

- ``.options xtrtol=7`` (and 3) in the loop deck, which lifts ngspice's
  truncation tolerance for a deck with XSPICE devices from 1, stopped the tt
  free run within 2.5 ns of the wake with "Timestep too small" on
  ``xlane3.xqb`` at the first and second start settings, where the plain
  deck passes with the second, and stopped the ss fast tracking run at all
  four start settings, so its saving was not measured.
- The tracking runs and the free run could share the main run's lead-in only
  if ngspice could save and restore a transient's state, which it cannot.

Failures met
------------

- An ss tracking run with the product logic in the deck stopped the bench in
  its analysis, because ngspice wrote one time point (312.17 ns) twice and
  the crossing search needs a time that rises strictly. The bench now keeps
  the last row of a repeated time and stops only on a time that runs back.
- The free run's null put the ss main run 0.18% off the locked ring's null,
  so every injection made an 11.5 ps step and the spur came to -25.4 dBc. The
  free run reads the period 6 to 12 ns after the wake, while the ring speeds
  up for tens of ns, and the fit's gain (4.2 ps a code at ss) is not the
  deck's (3.3 ps). The main run now starts from the null of the two tracking
  runs, which gave 0.9 ps before the reference step at ss.
- Started at that null, the ss main run still missed the spur (-26.9 dBc),
  because the ring sped up through the run and the step grew to 9.1 ps over
  the judged cycles. The start now sits ``SPEED_UP`` slow of the null, and
  the run from code 39 gives -32.9 dBc with 1.33 ps of lock drift. The value
  is a measured table, so it must be read again when a block that loads the
  bias lines changes.
- The first tracking runs read the step from the two periods that hold an
  injection. The ff slow run had not locked, so that step came out as
  +64.8 ps for a ring running slow, and the line put the null at code -43.
  The step is now read from the median period, which gave -42.5 ps, and the
  bench's main run, which had started from code 0, was stopped.
- The reference step came at the fifth edge after the wake, inside the
  settling from the first injection (DR-71). It now comes at the seventh,
  and the lock point moved by 1.3 ps a cycle in the two cycles before it at
  ss.
- The model's response was drawn through the two-harmonic fit of the phase
  transfer, whose slope at the null of a near sawtooth runs far above the
  points' own. At ss it overshot to +10 ps and -16 ps after the step. It now
  follows the model's curve through the points.
- The comparison assumed that each delay's ring edge comes after its own
  injection, so it left the model's entry for the moved ring out. At ss the
  lock point sits 72 ps before the reference edge, the ring edge precedes
  the injection, and the transistor's first entry after the step still held
  the whole step. The entry order now follows the run (``step_delay_corrected``).
  Together the two changes took the ss figure from 171% to 13% and the tt
  figure from 117% to 52%.
- The lock point's drift was taken from the two cycles before the step. At
  tt those still rang from the start by 2 ps a cycle, which the comparison
  then took out of every later entry. The drift now comes from a line
  through the delays after the response (-0.18 ps a cycle at tt, -0.60 ps at
  ss), which gave 17.6% at tt and 9.0% at ss (code 42).
- The start and the wake stop now and then on ``xlane3.xqb`` of the lane
  fixture with "Timestep too small" and NaN in a VBIC temperature limiter.
  The free run at tt (code 24) stopped 1.5 ns after the wake with the first
  start setting and passed with the second, and the ss fast tracking run
  (code 59) needed the fourth. Every failed try costs its lead-in.
- A 600 ns lead-in at ss did not remove the ring's speed-up after the wake
  (0.61 ps of period from 15 to 34 ns, against 0.48 ps with 300 ns).
- The first injection comes about 15 ns after the wake at every corner, when
  the ring has started, and the phase error there is 21 to 27 degrees, not
  the 90 degrees that the reference's start (``TREF_START``) was set for with
  an earlier first injection. At tt and ss the lock still settles from it
  before the reference step. ``TREF_START`` is not reset yet.
- A code taken from the DAC's ideal transfer put vtune 0.2 V high at ss,
  where the DAC gives 1.11 to 2.18 V over its codes. Every start code now
  comes from the DAC's own operating point at the corner
  (``benches/loop_preset.sp``).
- ``numpy.trapz`` is gone from numpy 2, and a glitch on ``injrep`` while the
  supplies ramp looked like an injection. The analysis integrates by hand and
  counts only injections after the wake.
- With ``relock_logic`` in the deck (tried, not in the design), the
  free-running ring at tt ran at 394.1 ps where ``loop_logic`` gives
  401.1 ps, at the same band (35), code (24) and vtune within 7 mV, with
  every logic output, the ring's and the buffers' currents and the median
  time step (8.8 and 9.0 ps) alike from 290 to 312 ns. ss moved from 403.8
  to 394.5 ps and ff did not move (399.9 ps). The cause is not found. The
  tracking runs were then placed at codes 16 and 0 (tt) and 23 and 0 (ss),
  and two of them stopped at their first time points at all four start
  settings. The bench now moves the band by one while the deck's own
  free-running null lies outside codes 12 to 51, as the band search would
  place the ring, and a run whose code stops at every setting is tried at
  the next code up and then down. The run prints the code it ran from.
- In that run the direct start came four logic cycles after the release,
  51 ns after the wake, so the 45.6 ns tracking runs held one frame with
  both windows, and the tt main run stopped 16 ns after the wake on
  ``xlane3.xqb`` and was run again. ``make loop-free-null`` runs the bench
  with no tracking runs, from the free run's null.

Power by block
--------------

Every block has its own zero-volt ammeter on each supply, and the lane loads
have their own source, so the run prints the IP's power by block. The main
run at tt gave the figures below over its last eight reference cycles,
57.95 mW for the IP and 18.91 mW for the lane loads.

.. list-table::
   :header-rows: 1

   * - Block
     - vdda
     - vddd
   * - Ring
     - 14.43 mW
     - under 0.01 mW
   * - Phase buffers
     - 21.33 mW
     - under 0.01 mW
   * - Divider
     - 7.67 mW
     - under 0.01 mW
   * - Enable generator
     - 6.91 mW
     - 0.45 mW
   * - Pulse generator
     - 3.10 mW
     - 1.65 mW
   * - Bias
     - 1.91 mW
     - under 0.01 mW
   * - DAC
     - 0.32 mW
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
delay fitted to the run's own counts. In the clean-clone main runs D agreed
within 1.0, 0.51 and 1.04 counts at tt, ss and ff over seven frames (46.0,
63.8 and 33.7 ps a count), because the dither changes the count from frame
to frame while the fit takes one stage delay. The captures were ready 1.75,
1.11 and 1.94 ns before the logic clock edge, against 2 ns
(``signoff/pending``, tdc_resolution). The logic steps the dither word
(``tdc_dither``) once a frame, and the deck carries it to the TDC.

Earlier attempts
----------------

The runs below came before the present flow. Each is the loop bench on the
schematic, and its row says what limited it.

Start from the supply step
~~~~~~~~~~~~~~~~~~~~~~~~~~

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

With the hold open the run was shortened to 131 ns with the step at the
tenth edge. In the clean-clone ``signoff run`` with the reworked enable
generator, tt gave a lock drift of 5.06 ps, a spur of -18.6 dBc and a step
response 93% of the step away from the model's. The ss run stopped with no
injection inside window A, and the ff run stopped at its first time point on
a DAC level shifter.

Standby lead-in
~~~~~~~~~~~~~~~

These runs brought in the standby lead-in at tt, 139 ns after the wake,
with the 15 ps reference step at the tenth edge after the wake.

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

After these runs the pulse generator woke with the bias block, and a free
run with no injection at the fitted null's code moved the start codes by the
deck's own period (4.0 codes at tt, 13.7 codes at ss). KLU halves the CPU of
a time step.

The D figures showed a flaw of the window placement (DR-63). The TDC
measures the length of en_a, and the enable generator times en_a's edges
from ring edges about 385 ps earlier, so A holds the ring interval that ends
about 400 ps before en_a falls. In the offset run at tt (12.8 codes fast, a
44.8 ps step at each injection) the injection fell 519 ps into en_a, after
that interval, A - B read -0.9 ps and D read zero in every frame. In the
centre run of the second row the divider's release had taken the other ring
edge, the injection fell 81 ps into en_a and A held its step. This is the
reason for ``correction_share``.

Clean-clone sign-off run from the free run's null
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``signoff run`` with the lead-in start, the free run's null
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

Clock select and product logic together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A third attempt ran the enable generator with the clock select held from the
release (divider notes) and ``relock_logic`` preset through its register
port in manual mode (logic notes) in one deck. The divider took
``divckp``/``divckn``, the enable generator took ``rst`` and gave ``slip``
into the logic's input vector, and the divider reset fell one logic cycle
after the injections started, so two injections had loaded the select. The
figures come from ``signoff sim signoff/aalu_relock.toml loop --corner X``
on the schematic, three corners side by side on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock drift (limit 2 ps)
     - not run
     - 2.60 ps
     - 1.28 ps
   * - Reference spur (limit -30 dBc)
     - not run
     - -32.1 dBc
     - -34.5 dBc
   * - Agreement (limit 20%)
     - not run
     - 16.4%
     - 22.0%
   * - Analog power
     - not run
     - 46.7 mW
     - 76.6 mW
   * - Tracking runs fast / slow: lock point, ``correction_share``
     - not run
     - 0, 1.12 / 1, 1.18
     - 0, 1.02 / not locked
   * - D mean in every run
     - not run
     - 0
     - 0
   * - Capture-to-sample margin
     - not run
     - 0.31 ns
     - 1.26 ns
   * - CPU time of the bench
     - stopped after 62 min
     - 4081 s
     - 6814 s

- A held the injection's step at both lock points, including the ss slow
  run at lock point 1, where the fixed-edge generator held none of it.
- D still read zero. Each tracking run holds one frame with both windows,
  and the main runs' steps stay under a TDC count, inside the dead zone.
- The ss main run started one code off its target, because code 39 stopped
  at every start setting, and its lock drift misses the row. The cause of
  the drift is not found.
- The tt tracking runs at codes 42 and 18 stopped at every start setting
  (``xlane3.xqb`` at 302 to 337 ns, once ``xbias.xq_core1``), also with the
  reset falling before the injections, so the stop is not tied to the
  release.
- The enable generator drew 4.42 mA from vdda at ff against 2.84 mA in the
  fixed-edge form.

It is not taken, because the ss lock drift, the ff agreement and the tt run
miss. The stored swallow offset was cleared at a cold start for a while, but
then the stand-in's cold case passed under the planted correlator fault, so
the clear was withdrawn. The design is in the project's history.

Clock select with the speed dither
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same clock select (divider notes, third form) ran again in the deck as
it now stands, with the speed-dithered TDC and the bench-side loop logic,
to let window A hold the step at lock point 1. The divider took
``divckp``/``divckn``, the enable generator took ``rst``, and the divider
reset fell one logic cycle after the injections started, so the tracking
runs lasted two cycles longer. The figures come from one ``signoff sim
signoff/aalu_relock.toml loop --corner tt,ss,ff -j 3`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Tracking runs fast / slow: lock point, ``correction_share``
     - stopped
     - 0, 0.50 / 1, 1.14
     - 1, 1.02 / 0, not locked
   * - Runs off the null fast / slow: lock point, D mean, code's move
     - not run
     - 0, 0, 0 / 1, -0.35, +0.11
     - 0, +0.29, -0.50 / 1, -0.53, +0.12
   * - Worst spur off the null (limit -30 dBc)
     - not run
     - -23.1 dBc
     - -24.1 dBc
   * - Main run: lock drift (limit 2 ps), spur at the null
     - not run
     - 2.49 ps, -33.0 dBc
     - 1.93 ps, -34.7 dBc
   * - Agreement (limit 20%)
     - not run
     - 15.6%
     - 22.7%
   * - Capture-to-sample margin
     - not run
     - 0.33 ns
     - 1.30 ns

- The tracking runs at lock point 1 held the whole step in A, and the runs
  off the null there read D of the right sign and moved the code towards
  the null. With the fixed edge of the design the runs off the null at lock
  point 1 (tt and ff) read the wrong sign.
- At lock point 0 the ss fast tracking run held only half of the step,
  because A's ring interval opens after the step has begun there, and the
  ss run off the null read zero in every frame, as in the design.
- No run settled in its 116.7 ns, so the spur off the null still misses at
  every corner that ran.
- The ss main run's lock drift misses the row that the design meets
  (1.76 ps). Over its judged cycles the delay moves by 1.2 to 1.9 ps with
  its sign changing from one reference cycle to the next, so something that
  differs between the even and the odd cycle drives it. The ff drift rose from 1.38 to 1.93 ps.
  The cause in the select is not found.
- The tt fast tracking run stopped at every start setting at codes 41 to
  43, and the slow run at codes 18 and 19, with "Timestep too small" on
  ``xlane3.xqb`` 1 to 30 ns after the wake, as in the earlier attempt with
  this select, so the tt bench stopped.

It is not taken, because the ss lock drift misses where the design meets it
and the tt bench does not finish. The design is in the project's history.
