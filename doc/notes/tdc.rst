Gated-ring TDC
==============

Design
------

The ring has seven sg13_lv stages. Each stage is an inverter whose enable
pair sits between the input devices and the output, so when both windows
are low the output is left on gates alone. The stage currents are cut and
every ring node, the one in flight too, keeps its voltage until the next
window opens, within a drift of under a tenth of a count (see the
failures). The quantisation error of one window therefore carries into the
next, and nothing but the stage itself ever drives a ring node.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - PMOS input, PMOS enable
     - 4 um, 4 um in two fingers
     - twice the NMOS for equal edges, the enable's drain shared between
       fingers because it is the output's largest load
   * - NMOS input, NMOS enable
     - 2 um, 2 um in two fingers
     - as above

The enable is a kit nor2_2 of ``en_a`` and ``en_b``. The NMOS enables
(``en``) are driven through inv_2, inv_4 and inv_8, the PMOS enables
(``enb``) through inv_2 and inv_8. At the stop ``enb`` leads ``en`` by
3 ps at ff and 7 ps at ss, and at the start by 5 ps and 11 ps.

Stages 1 to 6 each drive a tap, one inverter of 0.6 um and 0.3 um. Stage 0
drives the counter clock instead, an inverter of the same size whose output
is held by a weak inverter of 0.5 um length, followed by two kit inv_2. The
clock has hysteresis, so a ring node held between its trip points leaves the
clock where it was, and every rise of stage 0 clocks the counter exactly
once however often the ring stops on it. The counter is a synchronous
three-bit counter of transistor-level master-slave flip-flops with kit
xor2/and2 logic, clocked as stage 0 rises through the upper trip.

Captures
--------

``capa`` comes from ten static latches. They open in a pulse that starts
as ``en_a`` falls and ends two kit dlygate4sd3 delays later (about 0.75 ns
at ff and 1.4 ns at ss), once the ring, the taps and a counter clocked at
the stop have settled. They stay shut through window B, which opens 2.4 ns
after A closes, so ``capa`` never races a running ring.

``capb`` takes the six taps through latches that open in a shorter pulse
after ``en_b`` falls (one dlygate4sd2). The counter clock and the counter
hold window B's state until A opens in the next frame, so bits 0, 7, 8 and
9 come straight from them through kit inverters. A late clock then moves
bit 0 and the counter together.

.. list-table::
   :header-rows: 1

   * - Bits
     - Meaning
   * - [0]
     - counter clock, stage 0 through the hysteresis cell
   * - [6:1]
     - stages 1 to 6
   * - [9:7]
     - counter, rises of the clock

Decode
------

Stage k is driven by stage k-1 and stage 0 by stage 6, so the ring steps
through 14 patterns, index 0 right after stage 0 rises. The count is
``14 * counter + index`` modulo 112, with index 0 where the counter
increments.

Because bit 0 is the counter clock and not a plain tap, it agrees with the
counter about the last rise of stage 0 even when stage 0 is held mid-swing.
It can disagree with stages 1 to 6, which switch at mid-swing. Stages 1 to 6
fix the index except for the two pairs that differ in stage 0 alone (13 and
0, 6 and 7), and there the clock decides. Where stage 0 is high by stages 1
to 6 (index 1 to 5) and the clock is still low, the counter has not yet
counted that rise, so the decode adds one to the counter. Where stage 0 is
low (index 8 to 12) and the clock is still high, nothing is added. 24 of the
128 stage patterns decode, the 14 ring states among them, and every
captured pattern gives one count that the counter agrees with, as long as
bit 0 and the counter were captured on the same side of one clock edge
(see the failures).
``aalu.tdc.decode`` and ``rtl/tdc_decode.sv`` give the same count for all
1024 captures, and an invalid capture gives 127 in the RTL. ``encode`` and
``MODULUS`` are unchanged.

Model
-----

``aalu.tdc.GatedRing`` is the model's TDC. Its phase, in counts, carries
from one window to the next. ``window(opened, closed, stage_s)`` adds
``(closed - opened + offset_s) / stage_s`` and returns the capture of the
count reached. The offset is the window's extension through the enable
chain, fitted to the bench's captures (``tdc_window_offset_ps``).

Testbench
---------

``aalu.tdc.characterise(corner, workdir, processes=2)`` runs
``benches/tdc.sp`` and returns the figures below. The windows are timed as
in the loop. A and B open 3.2 ns apart, B lasts 800 ps, and frames repeat
every 12.8 ns, so the hold from B to the next A is 8.8 ns. The odd reference
edge is taken 2.8 ns after B closes. Each window comes from a PWL source
with 30 ps edges through two kit inverters and 2 fF of route, and every
capture bit drives a kit inv_1.

A is stepped against B from -1 to +1 count in eighths of a count of the
corner's nominal stage delay, 64 frames a step, 17 steps. The steps are split
over two ngspice runs side by side (9 and 8 steps), each from its own start
(index 0 by ``.ic``) with two lead-in frames at A = B. Each run is one
transient with trap and a largest step of 1 ns, which the ring's edges cut
down while it runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``tdc_step_error_counts``
     - Largest difference over the steps between the 64-frame mean of D
       and A - B from the 50% crossings of ``en_a`` and ``en_b`` over the
       stage delay
   * - ``tdc_gain``, ``tdc_offset_counts``
     - Slope of the mean of D against A - B, and their mean difference
   * - ``tdc_ready_ns``
     - Least time over all frames from the last change of any capture bit
       to the odd edge
   * - ``tdc_stage_ps``
     - Mean spacing of successive stage edges, from 100 ps after each start
   * - ``tdc_hold_drift_counts``
     - Largest move of a node held between a tenth and nine tenths of the
       supply, from 0.5 ns after a window closes to the next opening at the
       TDC's inputs, at the ring's median edge slope
   * - ``tdc_invalid_captures``
     - Captures that decode to no ring state
   * - ``tdc_model_misses``
     - Captures that GatedRing, fitted to each step's 128 windows, does not
       reproduce
   * - ``tdc_model_step_error_counts``
     - ``tdc_step_error_counts`` with the bench's windows through
       GatedRing instead of the transistors
   * - ``tdc_power_mw``
     - vddd power over the run
   * - ``cpu_s``
     - CPU seconds of both runs

The limits are a step error of at most a quarter of a count, ready at least
2 ns before the odd edge and no invalid capture, at every corner.

Measured figures
----------------

All figures are from the schematic, tdc bench, through
``aalu.tdc.characterise`` with its defaults, except the hold run below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Step error (limit 0.25 count)
     - 1.03 counts
     - 3.07 counts (0.56 without the torn step)
     - 1.00 count (0.86 without the torn step)
   * - Step error, same windows through GatedRing
     - 0.36 counts
     - 0.22 counts
     - 0.97 count
   * - Gain, offset of the mean of D
     - 1.55, -0.02 count
     - 0.76, +0.06 count
     - 0.97, +0.28 count
   * - Ready before the odd edge (limit 2 ns)
     - 1.48 ns (one frame of 1090 under 2 ns)
     - 1.65 ns (26 frames under 2 ns)
     - 1.91 ns (one frame under 2 ns)
   * - Stage delay (one count)
     - 66.1 ps
     - 92.2 ps
     - 49.0 ps
   * - Held node drift over the 8.8 ns hold
     - 0.084 count
     - 0.079 count
     - 0.074 count
   * - Captures with no ring state
     - 0
     - 0
     - 0
   * - Frames with a capture torn by 14 counts
     - 2
     - 8
     - 1
   * - Captures GatedRing misses
     - 265 of 2176
     - 350 of 2176
     - 317 of 2176
   * - Window offset of GatedRing
     - 23.8 ps
     - 42.5 ps
     - 20.3 ps
   * - vddd power
     - 0.13 mW
     - 0.10 mW
     - 0.17 mW
   * - Enable input load, 2 fF route included
     - 16.1 fF
     - 15.0 fF
     - 16.8 fF
   * - CPU, two runs side by side
     - 2863 s (1594 s wall)
     - 2596 s (1443 s wall)
     - 3001 s (1681 s wall)

The hold run (``aalu.tdc.hold_run``, ss, 12 frames with an 11 ns hold after
B and A stepped by a third of a count) moved no node in flight by more than
0.049 count, in 27 CPU seconds.

The step error and the ready time miss their limits at every corner, and
no capture decodes to no ring state. The residue does carry. With an offset
fitted to each step, GatedRing reproduces 88% (tt), 84% (ss) and 85% (ff) of
the transistor captures, and at some steps all of them. What remains is set
out below.

The mean of D with constant windows
-----------------------------------

D(k) = 2 capA(k) - capB(k-1) - capB(k) is the difference of two windows that
share the ring. The sum of the two windows is first-order shaped, because
their errors telescope, but their difference is not. Over N frames the mean
of D errs by twice the mean difference between the fractional phases at the
ends of B and of A. When A and B stay constant the ring's phase advances by
the fractional part s of A + B in counts every frame, and the mean of D is
right only when that rotation spreads the capture phases evenly over a count
within 64 frames. For s within about 1/64 of a whole count the phases barely
move and the mean of D can be off by up to two counts, and near other
fractions with a small denominator q by up to about 2/q.

GatedRing shows this alone. On the bench's ideal windows from a phase of
0.37 count (``aalu.tdc.ideal_sweep``) it errs by up to 0.09 count with a
stage delay of 39.6 ps, 0.47 with 55.4 ps and 0.23 with 28.9 ps, so whether
a quarter of a count is met depends on the stage delay and not on the
circuit. On the transistor run's own windows with one fitted offset it errs
by 0.36 count at tt, 0.22 at ss and 0.97 at ff. Fitted step by step, where it
reproduces nearly every capture, it errs as the transistors do, by up to
1.1 counts at tt at the steps where A and B each read a single count.

The transistor ring adds errors of its own, because its start and stop
advance the phase by an amount that depends on the stage in flight. The
phase map is then a circle map, which locks onto fractions over a wider
range of s. At tt the steps where GatedRing misses 15 to 69 of the 130
captures err by up to 0.85 count where GatedRing errs by under 0.2.

No circuit change to the ring removes the idle tones. The capture phases
need a dither common to A and B, for example a pseudo-random run of a
fraction of a count added after each capture of a frame, which leaves D
unchanged and moves the rotation by twice the dither. This is not built.

Limits of this cut
------------------

- The step error misses a quarter of a count at every corner. Part of it is
  the idle tone of D with constant windows, which no TDC without dither
  avoids (above), and part is the transistor ring's own locking.
- The ready time misses 2 ns at every corner, in one to 26 frames of 1090.
  A stage 0 held close to a trip point of the clock cell is decided slowly,
  and the same late decision tears a capture now and then (see failures).
- The stage delay is 66 ps at tt, against 39.6 ps in the first cut and the
  20 ps planned. The enable pair at the output doubles the output's drain
  load and puts two devices in every path.
- The bench takes 43 to 50 CPU minutes a corner (24 to 28 wall minutes
  with two runs), against about 8 CPU minutes. The netlist has about 310 MOS
  devices, each transient takes about 115 accepted points and 650 Newton
  iterations a frame, and every iteration costs about 3.5 ms, nearly all of
  it in the PSP device loads.
- The window offset of GatedRing differs from step to step (19 to 30 ps at
  tt), so one offset for a whole run does not reproduce it. The ring's
  count rate depends slightly on where it stops.

Design attempts
---------------

Each attempt was run on the tdc bench at the corners named, from the
schematic, in runs of six to twelve frames unless a sweep is named.

1. Stages of 2 um and 4 um PMOS and 1 um and 2 um NMOS (input and enable)
   ran at 84 ps a stage at tt. Input devices as wide as the enables
   (4 um and 2 um) gave 69 ps, and the enables in two fingers 66 ps.
2. Taps of two inverters and capture latches with their own output
   inverters, and every bit of ``capb`` latched. The tt run took 23 CPU
   seconds for six frames. One-inverter taps and inverting latches removed
   52 devices and brought it to 15 seconds, and ``capb`` bits 0, 7, 8 and 9
   taken straight from the clock and the counter removed 24 more.
3. Looser solver tolerances (reltol 3e-3, vntol 1e-4, abstol 1e-10) saved
   29% of the CPU time, but the stage spacing moved by 5% and its spread
   doubled. reltol 2e-3 alone saved 10% of the iterations, and rshunt of
   1e12 none. Dropped.
4. One dlygate4sd3 in both capture gates. At ff the counter, clocked 175 ps
   after stage 0 through four gates, changed as the A latches shut, so
   ``capa`` read the counter one low and its window 14 counts short. The
   clock cell was cut to two kit inv_2 and the A gate given two delays.
5. The capture gates on a nor2_1. At ss the ten A latches opened 0.4 ns
   after ``en_a`` fell. A nor2_2 opens them with the stop.
6. A six-transistor Schmitt trigger as the counter clock (input and
   feedback devices of 0.3 um and 0.15 um), to decide a stage 0 held near a
   trip point faster. Over the frames of the sweeps that held the worst
   cases (ss, steps +0.125 and +0.25, 130 frames, 289 CPU seconds; tt,
   steps +0.125 to +0.375, 194 frames, 520 CPU seconds) the least ready
   time was 2.30 ns at ss and 1.61 ns at tt, against 2.36 ns and 1.48 ns,
   and 13 frames were torn at ss against 8. Not kept.

Design failures
---------------

- The first netlist connected the capture gate with its ports in the wrong
  order, so the gate's output inverter drove ``en_a``. The operating point
  came out as NaN on every node. The ports now follow the subcircuit.
- The counter clock decides a stage 0 held near one of its trip points
  slowly, because a hysteresis cell leaves its output between the rails for
  an input held at its fold. At tt one frame in 1090 (stage 0 held at
  0.76 V) had its clock and counter change 1.08 to 1.32 ns after B closed
  (ready 1.48 ns), and at ss 26 frames were ready under 2 ns. At the ss
  step of +0.25 count, eight times in one locked pattern, the clock was
  still between the rails when the A latches shut 1.4 ns after the stop.
  The bit 0 latch resolved it high and the flip-flops counted the rise
  later in the hold, so ``capa`` read A 14 counts short in a valid pattern
  that the decode cannot reject. A faster cell did not cure it (attempt 6).
  The clock needs a regenerating stage that cannot add or drop a rise at
  the restart, or the counter's capture must follow the clock's own
  decision.
- Every enable edge kicks the nodes beside the enable devices. A held high
  node sits at 1.32 to 1.40 V at tt and a low one at -0.05 to -0.15 V, and
  the floating node between an input and an enable device is kicked past
  the rail too. That node then leaks into a held output through the enable
  device, now only 0.2 V from its threshold, so a node in flight moves by
  up to 67 mV over the 8.8 ns hold at tt (0.084 count). The kick on the
  output comes back at the restart, but the leak does not. Half-size dummy
  devices on the enables' complements would cancel the kick. They are not
  built.
