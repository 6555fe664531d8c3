Gated-ring TDC
==============

Design
------

The ring has seven sg13_lv stages. Each stage is an inverter with its own
header and footer (four times the input devices) on the rail side, so the
input pair sits at the output and the enable devices stay static while the
ring runs. The ring stops where it is when both windows are low, and a stage
caught mid-edge is frozen there.

Every stage has a tap, an inverter of 0.6 um and 0.3 um followed by a kit
inv_1. While the ring runs the tap simply follows its stage. When the ring
stops, two things close at once:

- a feedback inverter in the tap (a quarter of the tap's input inverter)
  turns the tap into a latch, which decides a frozen stage;
- the stage keeper, driven from the tap's hold node rather than from a
  feedback inverter of its own, drives the ring node to the level that the
  tap reports.

The tap is therefore the single place where a frozen edge is decided. The
stage pattern, the ring state that the next window starts from and the
counter all follow that one decision, so they cannot disagree.

The counter is a synchronous three-bit counter of three transistor-level
master-slave flip-flops (transmission gates, no reset) with kit xor2/and2
logic. Its clock comes from tap 0's output, so hold node 0 carries no more
load than the others, through an inverter with a weak long feedback
inverter, which trips at 0.34 V and 0.80 V (tt). An output that wanders
while its latch decides cannot clock the counter with a runt. Each
flip-flop has separate inverters for its output and for the counter logic.

The enable is a kit nor2_2 of ``en_a`` and ``en_b``. The footers (``en``)
are driven through inv_2, inv_4 and inv_8, and the headers (``enb``)
through an inv_2 and an inv_1 in parallel and an inv_16. The two edges
arrive within 5 ps of each other at every corner, so a window does not
depend on whether the stage due to switch rises or falls.

A stage stopped with its output low discharges its header node through its
input device, and one stopped high charges its footer node, so the first
edge of the next window waits for that node to be restored. An 11 fF
cap_cmim on every footer node makes a falling first edge as slow as a
rising one.

Every ring node carries four or five MOS capacitor units (sg13_lv NMOS,
0.15 um by 0.37 um) with source and drain on the node and the gate on one
of five dither lines. While a line is high the channel forms whenever the
node is low, so each unit slows the ring by one step. Line k holds 2^k
units, 31 in all, spread over the nodes four or five to a node. The lines are buffered from ``dith0`` to ``dith4``, which the
logic steps once a frame as a five-bit frame count read bit-reversed
(``tdc_dither``). A stage is about 15% slower at code 31 than at code 0,
and both windows of a frame run at the same speed, so A + B moves from
frame to frame while A - B does not. This dither takes the place of the
residue that a ring keeping its state would carry (DR-64, DR-72). The word
changes about 0.2 ns after the odd edge, while the ring is stopped and
every tap has long decided. Each line is driven by an inverter of long
devices (0.15 um by 1 um and 2 um), so it ramps over 0.6 to 2 ns at tt and
up to 3 ns at ss and settles at least 2.1 ns before A opens (six-frame runs
at tt and ss). With kit inverters the lines switched in about 20 ps, and in
the loop deck at tt each switch moved the locked CML ring, so the lock drift
rose from 1.31 ps with the word held to 2.82 ps. The slow lines gave 1.57 ps
on the same deck. The step bench figures below come from the kit
inverters, whose lines had settled long before each window as well.

Captures
--------

``capb`` is the held state itself. The taps drive bits 0 to 6 and the
counter flip-flops bits 7 to 9, and the ring holds window B's state until
A opens in the next frame.

``capa`` comes from ten static latches. A set-reset pair of nor2_1 gates
is set when A opens and cleared when B opens. The latches follow the ring
through A and its stop, close on B's opening edge while the ring is still
at rest, and open again when the next A opens. The gate closes one NOR
after ``en_b`` rises, while the ring moves no tap before the enable chain,
a stage and the tap have switched. Window B must open at least 1 ns after
A closes.

The decode and the capture format are unchanged. They are in the TDC
section of the block interfaces.

.. list-table::
   :header-rows: 1

   * - Delay (schematic, tdc bench, code 0)
     - tt
     - ss
     - ff
   * - ``en_a`` rising to ``en`` / ``enb`` at 50%
     - 153 / 153 ps
     - 212 / 211 ps
     - 112 / 113 ps
   * - ``en_a`` falling to ``en`` / ``enb`` at 50%
     - 206 / 209 ps
     - 284 / 288 ps
     - 149 / 151 ps

Testbench
---------

``aalu.tdc.characterise(corner, workdir, processes=2)`` runs the testbench
``benches/tdc.sp`` and returns the figures below. The windows come from
PWL sources through two kit inverters each (the enable block's last stage),
with 30 ps edges and 2 fF of route on each input. Every capture bit drives
a kit inv_1 as the logic input.

- A frame is window A, a 1 ns gap, window B of 800 ps and a 2.9 ns tail.
  The odd reference edge is taken 2.8 ns after B closes, as in the loop,
  so every change of a capture before it falls inside its own frame. The
  gap from A to B is shorter than the loop's 2.4 ns, and the rest of the
  loop's odd cycle, which holds no window, is left out.
- Window A is swept in quarter-count steps, 20 lengths from 16 counts up,
  in a fixed shuffled order (seed 28) so that every window starts from a
  different state. The sweep is split into two runs of 10 frames, one per
  process. The first frame of a run only sets its start state.
- The ring starts at index 0 by ``.ic``, because with every stage stopped
  the symmetric operating point is no ring state.
- The dither word is held at code 0, the fastest ring.
- Each run is one transient with trap and a maximum step of 1/50 of the
  ring period at the corner, written to a binary raw file.

The captures are read at the odd edge and decoded. A window's count is
the difference of the decoded captures that bound it,
modulo 112, and its length is measured at the 50% crossings of ``en_a``
or ``en_b``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``tdc_missing_counts``
     - Windows are ordered by length and their counts unwrapped. A step of
       k > 1 between neighbours misses k - 1 counts.
   * - ``tdc_repeated_counts``
     - A step back by k repeats k counts, and a count read over a span of
       window lengths s (first to last window that reads it) longer than
       1.5 stage delays repeats floor(s / stage - 0.5).
   * - ``tdc_ready_ns``
     - Least time over the sweep from the last change of any capture bit
       to the odd edge.
   * - ``tdc_stage_ps``
     - Mean spacing of successive stage edges while the ring runs, from
       100 ps after each start. The repeated-count rule uses it.
   * - ``tdc_fitted_stage_ps``
     - Slope of the least-squares line of window length against count, a
       check on the above.
   * - ``tdc_capture_hold_ps``
     - Least time from the capture gate closing to the first tap moving
       in B.
   * - ``tdc_power_mw``
     - vddd energy of the frame whose A window is closest to 800 ps, over
       the loop's 12.8 ns frame.
   * - ``tdc_enable_load_ff``
     - Charge into ``en_a`` or ``en_b`` on its rising edge over the supply,
       2 fF of bench route included.
   * - ``cpu_s``
     - CPU seconds of all ngspice runs of the corner.

Every limit is checked at every corner: no missing and no repeated count,
no capture that decodes to no ring state, ready at least 2 ns before the
odd edge, and at most 4 CPU minutes a corner.

Step bench
----------

``aalu.tdc.step_bench(corner, workdir, processes=2)`` runs the same deck
with the loop's window timing and the dither word. A and B open 3.2 ns
apart, B lasts 800 ps and A about 18 counts at tt (code 0), frames repeat
every 12.8 ns, and the odd edge is taken 2.8 ns after B closes. The word
steps 0.2 ns after each odd edge as the logic steps it, so every 64 frames
hold each code twice. A is stepped against B from -1 to +1 count in eighths
of the corner's count at code 0, 64 frames a step, 17 steps. The steps are
split over two runs side by side (9 and 8 steps), each from index 0 with
two lead-in frames at A = B. Each run is one transient with gear and a
largest step of 1 ns, which the ring's edges cut to 30 to 50 ps while it
runs.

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
   * - ``tdc_invalid_captures``
     - Captures that decode to no ring state
   * - ``tdc_power_mw``, ``tdc_enable_load_ff``, ``cpu_s``
     - As in the sweep, the power over the whole run

The limits are a step error of at most a quarter of a count and ready at
least 2 ns before the odd edge at every corner. A count here is the mean
stage delay over the codes, so the gain carries the spread of the count
over the codes.

.. list-table::
   :header-rows: 1

   * - Step bench (schematic)
     - tt
     - ss
     - ff
   * - Step error of the mean of D, worst step
     - 0.15 count at -1/4
     - 0.12 count at -7/8
     - 0.07 count at -1/8
   * - Gain, offset
     - 1.00, +0.03 count
     - 0.94, +0.02 count
     - 1.01, +0.01 count
   * - Ready before the odd edge
     - 2.08 ns
     - 1.66 ns
     - 2.23 ns
   * - Captures with no ring state
     - 0 of 1092 frames
     - 0 of 1092 frames
     - 0 of 1092 frames
   * - Stage delay, mean over the codes
     - 50.2 ps
     - 69.8 ps
     - 36.7 ps
   * - vddd power, enable load
     - 0.17 mW, 12.9 fF
     - 0.13 mW, 12.5 fF
     - 0.24 mW, 13.3 fF
   * - CPU
     - 2255 s
     - 2030 s
     - 2442 s

The step error is within its limit at every corner, and the mean of D
follows steps of an eighth of a count (4 to 8 ps) with the right sign, so
the dead zone of DR-64 is gone on transistors. The ss captures are ready
only 1.66 ns before the odd edge, against 2 ns. In the latest ss frames a
tap settles a frozen stage about 1.1 ns after B closes, because the dither
spreads the stop phase densely and the bench reaches the slow tail of that
decision. The TDC without the dither, on the same bench at ss, erred by
0.88 count (gain 0.35) and was ready 1.43 ns before the odd edge, a tap
bit settling 1.37 ns after B closed (1489 CPU seconds). The step bench is
not in CI.

``GatedRing`` in ``aalu/tdc.py`` is the model's form of this TDC. With code
c the stage delay is stage (1 + s c / 31), and each window advances the
count by floor(L / delay + phase), where s is the slowing at the top code
and phase is a constant of the ring, so no residue carries to the next
window. With 43.75 ps at code 0, s = 0.19 and a phase of 0.6, it gives 30 of
the 32 window counts of the first 16 frames of the second tt run of the
faster tap (attempt 16), and the two others sit within 0.1 count of a step.
``aalu.tdc.ideal_steps`` puts the bench's windows through it and errs by up
to 0.16 count with the dither and by 0.88 count without. The model's plant in
``aalu/model.py`` runs its TDC as a ``GatedRing`` with s = 0.15 and a phase
of 0.6, at the frame's dither code.

Measured figures
----------------

All figures are from the schematic, tdc bench, through
``aalu.tdc.characterise`` with its defaults, at dither code 0, as the model
bench ran it in the clean-clone ``bash .ci/run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Missing / repeated counts
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Captures with no ring state
     - 0
     - 0
     - 0
   * - Windows in the sweep
     - 18
     - 18
     - 18
   * - Window A range
     - 16.0 to 20.8 counts
     - 16.0 to 20.7 counts
     - 16.0 to 20.8 counts
   * - Stage delay (one count), edge spacing
     - 44.4 ps
     - 62.6 ps
     - 32.2 ps
   * - Stage delay, fitted slope
     - 45.7 ps
     - 64.5 ps
     - 33.1 ps
   * - Ready before the odd edge
     - 2.24 ns
     - 1.49 ns
     - 2.33 ns
   * - Capture gate hold margin
     - 217 ps
     - 279 ps
     - 159 ps
   * - Spread of the 800 ps B windows
     - 0 counts
     - 1 count
     - 0 counts
   * - vddd power, loop frame
     - 0.18 mW
     - 0.14 mW
     - 0.22 mW
   * - Enable input load, 2 fF route included
     - 12.1 fF
     - 11.8 fF
     - 12.5 fF
   * - CPU
     - 89 s
     - 72 s
     - 95 s

The fitted slope spans under five counts, so it carries a few percent of
quantisation, and it lies within 3% of the edge spacing.

The ready margin is set by the tap's decision at ss. A stage frozen close
to its tap's trip point is decided slowly, because the tap's input inverter
sees only part of the swing and must overcome the tap latch, and the keeper
closes that loop through the ring node. In the ss sweep above the latest
change came 1.31 ns after B closed. With kit inverters on the dither lines
the same sweep's latest change, a tap bit, came 1.13 ns after B closed, and
nine of its 18 windows had one after 0.75 ns, every one a tap bit. Without
the dither units it came 0.72 ns after B closed, and with the units and the
counter clock on hold node 0 at 0.93 ns. The units add about 4 fF of
junction to every ring node, which the decision must move, but no run has
separated that cause, and a tail this steep moves with any change of the
netlist.

Limits of this cut
------------------

- The captures are ready 1.66 ns (step bench, kit inverters on the dither
  lines) and 1.49 ns (sweep) before the odd edge at ss, against 2 ns
  (DR-4). The TDC without the dither was
  ready 1.43 ns before it on the step bench. A tap that lets go of its hold
  node at the stop decides faster, but with it the sweep's counts depended
  on the stage that each window started from (attempt 16).
- The dither moves the count comb by 1/32 of the span, about 3.9 ps at
  every corner, and the span is 1.7, 2.4 and 3.3 counts at ss, tt and ff,
  so the gain of D near the null depends on the corner (DR-81, DR-85).
- Window A of a frame starts from B's stop of the frame before, under the
  word before, so unequal stage delays can bias D at zero step (DR-82). No
  mismatch run is built.
- The sweep covers window lengths of 16 to 21 counts in quarter-count
  steps at code 0. That holds the loop's windows at tt (about 18 counts)
  but not at ss (13) or ff (25). Over the sweep the captures pass through
  every counter value five to eight times. A sweep of the window length
  itself over 224 counts would take about 900 frames, several CPU hours a
  corner on this netlist, against the 4 CPU minutes allowed.
- The input load is about 10 fF on each enable input, more than one kit
  gate. The enable block's testbench loads each output with two nand2_1
  inputs and should be rerun with this load.
- The stage delay is 44 ps at tt at code 0, not the 20 ps planned. Every
  stage sits between a header and a footer and carries a keeper, a tap and
  the dither units, so a faster stage needs wider devices and more enable
  load.
- The bench's gap from A to B is 1 ns, against 2.4 ns in the loop, so a
  stage that its keeper has not finished restoring can start B a few
  picoseconds early. This only makes the bench harder.

Design attempts
---------------

Each attempt was run on the tdc bench at the corners named, from the
schematic, in runs of four to six frames unless a sweep is named. The
sweeps before the final one had 28 to 36 lengths from 14 counts and
1.2 ns or less from B to the next A.

1. The first cut, rerun on this bench at ss: no missing count, one
   repeated count, a margin of 1.54 ns to the odd edge, 57.3 ps a count
   (fitted slope), 8.5 fF of enable load and 327 CPU seconds. On the
   longer sweep with 1 ns from B to the next A it read 44 missing and 48
   repeated counts and two captures with no ring state in 26 windows,
   partly because its capture clock for B came after the next A had
   opened.
2. Schmitt trigger taps of minimum devices (trips 0.78 V and 0.44 V, tt).
   The taps took 240 ps to follow a stage and never reached the rails, so
   the counter clock was a runt. Window B read 6 counts for 805 ps at tt.
3. Schmitt taps of 0.6 um and 0.3 um with keepers twice as wide. The ring
   slowed by 6% at tt, and at ss a stage frozen at 0.79 V took 600 ps to be
   resolved. The margin to the odd edge fell to 1.7 ns at ss.
4. Taps with fixed hysteresis (an inverter held by a weak long one, trips
   0.80 V and 0.34 V at tt) and the keeper driven from the tap. The counts
   were right, but the tap fought every edge, and a hold node near the trip
   point took 925 ps to settle at ss (margin 1.88 ns).
5. The footers driven from the NOR through one inv_8. ``en`` fell 13 ps
   sooner at ss, but ``enb`` trailed it by 80 to 95 ps and a capture at ss
   decoded to no ring state. Dropped.
6. A tap latch with devices twice as wide as the tap's input inverter. It
   overrode settled inputs, so tap 0 followed its stage only about 300 ps
   after the stop, and window A read 7 counts at tt.
7. A Schmitt trigger with feedback as strong as its stack on the counter
   clock. It switched so slowly that it missed clock edges (window B read
   7 counts at tt). It was replaced by the inverter with a weak long
   feedback inverter.
8. The counter on kit dfrbp_2 flip-flops. Clock to output was 346 ps at ss,
   so the counter bits settled 0.8 ns after B closed (margin 2.0 ns in four
   frames). The transistor-level flip-flops brought this to about 220 ps.
9. The tap latch at half strength (ss sweep of 32 lengths, margin
   2.01 ns), or closed two gates after the stop (four frames at ss, a stage
   bit 670 ps after B closed). Neither shortened the slowest decisions.
10. ``enb`` through an inv_4 and an inv_16 (``en`` 12 to 21 ps late), or an
    inv_2 and an inv_16 (``enb`` 25 to 37 ps late). The parallel inv_2 and
    inv_1 brought the skew under 5 ps.
11. Without the footer capacitor the first edge after a stop came 10 ps
    later for a rising stage than for a falling one at ss (67 ps against
    57 ps). A window read 0.2 counts more when it started on a falling
    stage, and the ss sweep read one count back. 6 fF halved the
    difference, and 11 fF removed it (ss sweep, no missing or repeated
    count).
12. A tap 0 latch at half strength and a counter clock cell of half size
    buffered by inv_2 and inv_4, to settle the hold node of tap 0 sooner.
    In the ss sweep of 28 lengths one capture was torn by a full ring
    period (13 missing and 14 repeated counts) and the capture gate's hold
    margin fell to 97 ps. Dropped.

13. A stop stretch common to both windows, stepped by a dither word once a
    frame, so that A + B moves from frame to frame while A - B does not
    (DR-72). A second nor2_2 of the windows (``late``) carried 7 fixed and
    0 to 15 switched units of load, each unit an NMOS switch and a PMOS
    gate capacitor of 0.29 um. The first inverter of each enable chain
    became a gate whose pull-up follows ``stopped`` alone and whose series
    pull-down also needs ``late``, so the start was not delayed. The word
    (ports ``dith0`` to ``dith3``) came from a bit-reversed frame counter
    and changed 0.2 ns after each odd edge.

    On the step bench at tt the 64-frame mean of D followed A - B within
    0.22 count against 0.25 (gain 0.93, offset +0.04 count), and no capture
    decoded to no ring state. Two frames of 1090 were ready only 1.93 and
    1.98 ns before the odd edge, against 2 ns, so the attempt missed at tt
    and was not run at ss or ff. In both frames (code 14) tap 0 settled
    its frozen stage 0.56 to 0.60 ns after B closed and the counter bits
    followed 0.82 to 0.88 ns after. The stretch spanned 0.89 count over the
    15 code steps (single steps 0.048 to 0.071 count, against 0.0625), so
    the gain fell short of 1. At code 0 the stop came 236 ps after ``en_b``
    fell, about 29 ps later than without the stretch gates. A count was
    41.7 ps, vddd power 0.20 mW, the enable load 19.7 fF and the bench
    4527 CPU seconds. Because the dither spreads the stop phase densely,
    the bench reaches the slow tail of the tap decision that the sweep's
    18 windows do not.

    The sweep was rerun with the stretcher at code 15, the latest stop.
    At tt and ff it met every limit (no missing or repeated count, ready
    2.18 and 2.42 ns, 183 and 167 CPU seconds, capture hold margin 236 and
    174 ps). At ss it read no missing or repeated count but was ready only
    1.72 ns before the odd edge, and a tap still settling from A's stop
    moved 59 ps before the capture gate closed, in the first frame of a
    run (hold margin -69 ps against 287 ps). The enable load rose from 12.1 to
    18.8, 18.1 and 19.5 fF (tt, ss, ff) and the loop-frame power to 0.21,
    0.16 and 0.27 mW. The attempt is not taken, because it loses the ss
    margin that the design meets, and its netlist is in the project's
    history with the frame counter. A dither needs a faster tap decision first (see the ss
    margin under limits of this cut), and a stretch that costs less than
    the 29 ps at code 0.

    The stretch was tried five other ways on a 13-frame bench at tt
    before the one above. Fed from a nor2_1 with no restoring stage,
    ``late`` rose so slowly that the stop came 64 ps later at code 0.
    Restored by inv_2 and inv_4 it came 43 ps later and skewed ``en``
    against ``enb`` by 12 ps. A pull-down on ``stopped`` held by a delayed
    NOR cost 83 ps, because the NOR's series pull-up only starts once the
    hold releases. Delaying the gates of the NOR's series pull-ups through
    pass gates onto the dither load cost 51 to 66 ps and stretched A's
    stop by 29 ps and B's by 37 ps over the codes, because the two devices
    sit at different places in the stack. With no fixed load on ``late``
    the stop cost 20 ps, but codes 0 to 5 were lost under ``stopped``'s own
    edge (0.74 count over the codes).

14. A faster tap decision, then the dither of attempt 13 again. The tap's
    input inverter got its own header (on ``enb``) and footer (on ``en``),
    so that it lets go of the hold node as the ring stops and the frozen
    stage cannot hold the tap at its trip point. The tap latch, closed only
    while stopped, was made as strong as the input inverter. The counter
    clock cell moved from the hold node of tap 0 to its output
    (``capb0``), with its two outputs taken the other way round. The
    stretch, the dither load and the ports of attempt 13 were added
    unchanged, as ``tdc_dithered``, with ``tdc`` holding the word at code 0
    for the loop deck.

    The variants were compared on a short step bench at tt (schematic):
    two lead-in frames and 32 frames at A - B = +1/2 count with the dither
    stepped, 68 stops. The figures are the latest tap bit and the latest
    counter bit to change after ``en_a`` or ``en_b`` fell, and the least
    ready time. With so few stops they rank the variants only loosely.

    .. list-table::
       :header-rows: 1

       * - Variant
         - Tap
         - Counter
         - Ready
       * - Attempt 13 as it was
         - 680 ps
         - 763 ps
         - 2.20 ns
       * - Tap input with header and footer twice its devices, latch from
           the output as strong as the input, clock cell on hold node 0
         - 372 ps
         - 763 ps
         - 2.14 ns
       * - The same, clock cell on tap 0's output
         - 350 ps
         - 672 ps
         - 2.13 ns
       * - The same, header and footer four times the input (run below)
         - 446 ps
         - 573 ps
         - 2.32 ns
       * - Latch partner on an inverted copy of the hold node, header and
           footer four times / twice the input
         - 423 / 453 ps
         - 631 / 660 ps
         - 2.24 / 2.19 ns
       * - A sense latch on its own nodes, keeper and output two gates on,
           second gate 1.2 um / 0.6 um
         - 635 / 490 ps
         - 714 / 705 ps
         - 2.10 / 2.17 ns

    In the variant with the clock cell on hold node 0 the hold node fell
    from 1.1 V to 0.45 V in about 140 ps while the ring still ran, because
    the clock cell's input loaded it, and a stop in that time left the
    latch to decide from mid-rail. The variants with the latch on nodes of
    its own added two gates between the tap and its output, and their taps
    settled about 0.1 ns later in a typical stop.

    The variant with a header and footer four times the input device
    (2.4 um and 1.2 um) was run on the full benches, schematic.

    .. list-table::
       :header-rows: 1

       * - Figure
         - tt
         - ss
       * - Step bench: step error of the mean of D, worst step
         - 0.23 count at -3/4
         - 0.34 count at +1/2
       * - Step bench: gain, offset
         - 0.96, +0.01 count
         - 1.20, +0.04 count
       * - Step bench: ready before the odd edge
         - 2.12 ns
         - 1.81 ns
       * - Step bench: captures with no ring state
         - 0 of 1094 frames
         - 0 of 1092 frames
       * - Step bench: stage delay
         - 41.4 ps
         - 58.0 ps
       * - Step bench: stop at code 0 after ``en_b`` falls
         - 243 ps
         - 335 ps
       * - Step bench: dither span, single code steps
         - 0.89 count, 0.051 to 0.069
         - 0.87 count, 0.033 to 0.072
       * - Step bench: vddd power, enable load
         - 0.21 mW, 19.7 fF
         - 0.16 mW, 19.3 fF
       * - Step bench: CPU
         - about 90 minutes with the rerun
         - 4567 s
       * - Sweep at code 15: missing / repeated counts
         - 0 / 0
         - 0 / 0
       * - Sweep at code 15: ready, capture hold
         - 2.25 ns, 258 ps
         - 2.11 ns, 330 ps
       * - Sweep at code 15: stage delay, enable load, CPU
         - 39.3 ps, 18.8 fF, 199 s
         - 54.9 ps, 18.1 fF, 154 s

    At tt the first step bench run (steps -1 to 0) stopped 7.13 us in,
    557 frames of 578, on a collapsed time step (see the design failures).
    Its first eight steps were whole, the step at A = B was run again on
    its own from index 0 with two lead-in frames, and the tt column joins
    the two. The tt step bench met both limits that way, and the sweep met
    every limit at tt and ss, with the ss ready time and capture hold above
    those of the design (2.08 ns and 287 ps). The ss step bench missed both
    limits, so the attempt is not taken, and its netlist, the dither word in
    the benches and the dither counter are in the project's history.

    The ready margin is now set by the counter. In the worst tt frames
    (code 14) the last tap bit settled 0.36 ns after B closed and the
    counter 0.68 ns after, against 0.56 to 0.60 ns and 0.82 to 0.88 ns in
    attempt 13. At ss the worst frames (code 9) had their last tap bit
    0.53 ns and the counter 0.99 ns after B closed, and no tap bit came
    later than 0.73 ns. The clock cell and the flip-flops take about 0.3 ns
    (tt) to 0.45 ns (ss) after tap 0, so the counter path needs to get
    faster next, or the counter must be clocked from a decision that does
    not wait for tap 0's output. The stop at ss comes 335 ps after ``en_b``
    falls, which takes the same margin again.

    At ss the stretch was uneven (single code steps 0.033 to 0.072 count)
    and the gain of the mean of D was 1.20, so the error grew toward the
    half-count steps. ``GatedRing`` assumes a step of 1/16 count for every
    code.

    The attempt's start was later than before. ``en_a`` rising reached
    ``en`` and ``enb`` after 189 ps at tt and 258 to 263 ps at ss (code
    15), against 151 and 210 ps, because each tap added 3.6 um of gate to
    the enable lines, and at ss the two lines were 5.6 ps apart at the
    start. The enable load rose from 12.1 to 18.8 fF.

    ``GatedRing`` was checked against the attempt's transistors by a
    known-answer test on the first 16 frames of the second tt run (A - B =
    +1/8 count). The ring runs about two counts less than the window
    between the enable crossings, which cancels in D. With the run's fitted
    slope of 40.55 ps and a phase of 0.5, ``GatedRing`` gave 31 of the 32
    window counts, and the other window sits 0.01 count under a step in the
    model and read one count more on the transistors. Over the whole run
    (513 frames) the same slope and phase gave 88% of the window counts and
    77% of the values of D, and the mean of D came within 0.03 count of the
    transistors'. The misses are windows close to a step, whose count also
    depends on the stage that is pending when the window opens.

15. A start dither in place of the stop stretch, on the faster tap of
    attempt 14. The first gate of each enable chain became a start gate:
    the devices of the inverter it replaces on ``stopped`` (fingered as in
    the kit cells), a PMOS on ``late`` in series at the rail, an NMOS on
    ``late`` that holds the output low, and one that empties the node
    between the two PMOS devices while ``late`` is high. ``late`` is a
    nor2_1 of the windows (``ramp``) restored by inv_1 and inv_4. ``ramp``
    carries 0 to 15 units of the dither word, each unit a transmission gate
    and an NMOS gate of minimum devices, with the larger units as parallel
    copies. The late PMOS is 8.96 um in the ``en`` gate and 14.28 um in the
    ``enb`` gate. ``late`` fell about 120 ps after ``stopped`` at code 0,
    so no fixed units were needed. ``tdc`` holds the word at code 0.

    The form was found in six short runs, each of two lead-in frames and 16
    frames at A = B with the word stepped, several variants side by side
    (schematic). With the late PMOS at the output, its drain and gate
    coupling slowed the stop by 16 to 28 ps against 213.7 ps for the same
    netlist with plain inverters, and the stop skew reached 60 ps, with
    captures that decoded to no ring state. With ``late`` taken unrestored
    from the loaded NOR, the start skew followed the code by 13 ps. With the
    late PMOS at the rail and the stopped devices fingered as in the kit,
    the stop came 214.3 ps after the window closed (tt) and its skew stayed
    within 1.3 ps. The width of the late PMOS sets the start skew.

    .. list-table::
       :header-rows: 1

       * - Late PMOS, ``en`` / ``enb`` gate
         - Start skew tt
         - Start skew ss
       * - 4.48 / 26.88 um
         - -21 ps
         - not run
       * - 8.96 / 10.08 um
         - +12 to +14 ps
         - +9 to +10 ps
       * - 8.96 / 13.44 um
         - +5 to +6 ps
         - -1 to +1 ps

    The 14.28 um of the design lies between the rows and was not run on its
    own before the step bench. On the 13.44 um variant the dither spanned
    0.96 count at tt and ss, with single code steps of 0.054 to 0.076 and
    0.053 to 0.085 count.

    .. list-table::
       :header-rows: 1

       * - Step bench (schematic)
         - tt
         - ss
         - ff
       * - Step error of the mean of D, worst step
         - 0.37 count at +3/8
         - 0.47 count at +1
         - 0.33 count at +5/8
       * - Gain, offset
         - 0.82, -0.07 count
         - 0.96, +0.08 count
         - 1.18, +0.01 count
       * - Ready before the odd edge
         - 1.997 ns
         - 1.82 ns
         - 2.21 ns
       * - Captures with no ring state
         - 0 of 1092 frames
         - 0 of 1092 frames
         - 0 of 1092 frames
       * - Stage delay
         - 41.3 ps
         - 57.4 ps
         - 30.2 ps
       * - Start after the window opens, code 0
         - 302 ps
         - 418 ps
         - 218 ps
       * - Stop at code 0 after ``en_b`` falls
         - 210 ps
         - 289 ps
         - 152 ps
       * - Largest ``en`` / ``enb`` skew
         - 5.0 ps
         - 5.7 ps
         - 4.3 ps
       * - Dither span, single code steps
         - 0.96 count, 0.055 to 0.072
         - 0.95 count, 0.048 to 0.077
         - 0.97 count, 0.058 to 0.076
       * - vddd power, enable load
         - 0.20 mW, 16.6 fF
         - 0.15 mW, 16.2 fF
         - 0.28 mW, 17.4 fF
       * - CPU
         - 1765 s
         - 1653 s
         - 2154 s

    The stop came 33 ps (tt) and 46 ps (ss) sooner than in attempt 14, and
    the enable load fell from 19.7 to 16.6 fF. The attempt missed the step
    error at every corner and the ready margin at tt and ss, so it is not
    taken. At tt one frame (code 13) was ready 1.997 ns before the odd
    edge and the next least 2.20 ns. At ss the least ready frames had
    code 1 or 2.

    The step error does not come from the span. At tt every window of
    A - B from -1/4 to +3/8 count read the same count in A and B at every
    code, so the mean of D stayed at 0. The counts of both windows moved at
    the same code, as if the start delay changed both by the same whole
    count whatever their lengths. At ss the mean of D stayed at 0 from 0 to
    +1/4 count in the same way. Most windows at tt read 14 counts, one
    ring period, so each started from the stage pattern that it stopped on.
    The cause was not found. ``GatedRing`` with the bench's windows and the
    dither (``aalu.tdc.ideal_steps``) has no such dead zone, so the ring's
    own start, which
    depends on the pending stage and on how that stage was decided at the
    last stop, is the likely place to look next.

    Its netlist, the bench changes and the model's start-dither form are in
    the project's history, not in the design.

16. The speed dither, with two other taps. The units were sized on runs of
    one 2 ns window at fixed codes (schematic). With the gate of each unit
    on the ring node and its source and drain on the line, 31 units of
    0.3 um by 0.13 um a node doubled the stage delay at code 0 (80 ps at tt)
    and spanned 20%. With the source and drain on the node, 31 units of
    minimum length a node added about 1 ps of junction each (72.6 ps at
    code 0), so the design's units are few and long. Spread over the nodes
    they give 44.2 to 50.9 ps at tt, 62.3 to 70.8 ps at ss and 32.0 to
    37.5 ps at ff from code 0 to 31, with code 16 within 0.05 ps of half
    the span.

    With the counter clock on hold node 0, as before, the tt step bench
    erred by 0.12 count but one frame (code 14) was ready only 1.97 ns
    before the odd edge, a counter bit settling 0.83 ns after B closed. ff
    met both limits (0.07 count, 2.23 ns). The ss step bench stopped twice
    on a collapsed time step 0.76 us in (node ``na`` of the bench's window
    driver) and did not finish. Its sweeps at ss and ff read no missing or
    repeated count, ready 1.87 and 2.20 ns before the odd edge.

    With the tap of attempt 14 (its input inverter on a header and footer of
    its own, the latch as strong as it, the counter clock on tap 0's
    output), the step bench met its step limit at every corner (0.20, 0.25
    and 0.15 count at tt, ss and ff, gain 1.03, 0.85 and 0.89) and its
    ready limit at tt and ff (2.18 and 2.13 ns), with 1.58 ns at ss. But
    its sweeps at code 0 read one missing count at ss and one missing and
    three repeated counts at ff, because a window's count depended on the
    stage that it started from. At ff the first edge after a start came
    36 to 37 ps after ``en`` for a rising stage and 39 to 40 ps for a
    falling one, against 35 to 37 ps with the design's tap, and windows a
    quarter count apart read a count more or less with the start stage.

    That form also ran in the loop bench at tt and ss (``signoff sim``,
    schematic, the main run in the acquire gear). At tt the lock drift was
    2.05 ps against 2 ps and the agreement 24.3%, because the acquire gear
    moved the code a quarter step at every frame whose D was not zero. At
    ss they were 1.16 ps and 10.5%, and the main run's spur at the null was
    -28.4 dBc after its code moved 0.37. Off the null at lock point 0, D's
    mean took the right sign at tt (-0.41 count, code +0.62 towards the
    null) and at ss (+0.06 and -0.23 count, code +0.37 in the slow run). The
    spur off the null was -24.3 dBc at tt and -23.5 dBc at ss. The ff run was
    stopped. Neither form is taken, and the main run now runs the track
    gear (loop notes).


Design failures
---------------

- The first ring used half-size stacked stages and ran at 75 ps a stage.
  Wider input devices and enable devices four times the input brought it
  to about 38 ps, and 41 ps with the first taps.
- One shared header and footer for all seven stages was tried and dropped.
  With the rails floating or swapped while stopped, the pending stage and
  the PMOS devices of the high outputs discharge through the shared rail,
  so the held state drifts.
- In the transistor loop the captures of the first cut were not
  consistent. The counter of kit flip-flops was clocked by a plain tap of
  stage 0, so a stage frozen mid-edge at the stop gave a runt clock, which
  can change some bits of a synchronous counter and not others (an
  advance of four in one window at tt). The keeper decided the frozen
  stage on its own, at a threshold different from the counter clock's.
  The capture clock was a fixed delay from the window's falling edge and
  came 0.65 ns before the odd edge at ss. The tap now decides the frozen
  stage for the ring, the pattern and the counter, the counter clock has
  hysteresis, and ``capb`` is the held state itself.
- At ss the first cut's 800 ps windows read 14 counts, one ring period, so
  every capture held the same stage pattern with the counter one higher.
  That is a true reading and was not a fault in itself.
- A tap and its clock cell were connected with the clock cell's ports
  swapped, so the clock cell drove ``capb0``. Every frame read the same
  count until the order was fixed.
- The bench's capture words were once built with a step function of the
  bit voltages, and a later PWL breakpoint collapsed the time step. The
  bench now writes the bits to a binary raw file and thresholds them in
  Python.
- With a ``.tran`` card and a ``run`` in the control block, batch ngspice
  ran the transient twice. The control block now runs the one transient.
- An and2 instance named ``xa2`` clashed with the capture flip-flop of the
  same name.
- A ring that keeps its state between windows (DR-64) was built and run
  on a bench that steps A against B by an eighth of a count every 64
  frames across two counts, with the loop's window timing. Each stage's
  enable pair sat between its input devices and the output, the taps fed
  latches that never drive the ring, and stage 0 clocked the counter
  through a hysteresis cell. The held nodes drifted by 0.08 count over the
  8.8 ns hold at every corner, and no capture decoded to no state. It is
  not taken, because every limit of its bench was missed at tt, ss and ff.
  The 64-frame mean of D missed A - B by 1.03, 3.07 and 1.00 counts against
  0.25. The captures were ready 1.48, 1.65 and 1.91 ns before the odd edge
  against 2 ns. One count grew to 66.1, 92.2 and 49.0 ps. A stage 0 held at
  the clock cell's trip point tore 2, 8 and 1 frames of 1090 by one ring
  period. The bench took 2596 to 3001 CPU seconds a corner.
- The cause of the step error is in the measurement, not only in the
  circuit. With the residue carried, the counts of consecutive windows
  telescope, so the sum A + B is first-order shaped but the difference
  2 capA(k) - capB(k-1) - capB(k) is not. When A + B is close to a whole
  number of counts the capture phases hardly move over 64 frames, and the
  mean of D keeps an error of up to two counts. An ideal gated ring with
  the same windows errs by 0.36, 0.22 and 0.97 count. The fix is a dither
  common to A and B (a stop delay stepped every frame and shared by both
  windows, so that A + B moves and A - B does not), which needs a port
  from the logic. The ring of that attempt is in the project's history,
  and the dither was built as attempt 13.
- The first step bench runs used trap with a largest step of 1 ns. One run
  rang at a window's start until the time step collapsed (5.24 us into
  the second run at tt). The step bench now runs gear.
- A step bench run took longer than the 1800 s that ``aalu.spice.run``
  allows by default and was stopped. Its runs now get 5400 s.
- With the tap of attempt 14 the first tt step bench run (gear, largest
  step 1 ns) stopped 7.13 us in on a time step of 1.25e-21 s, 0.6 ns
  after B closed in frame 557, with the ring stopped and a tap output still
  settling. No fix was tried, and the step was run again on its own.
- The speed dither's first units had their gates on the ring nodes, and
  their depletion capacitance with the line high doubled the stage delay at
  code 0. Units with the source and drain on the node and few of them,
  long, spread over the nodes, now slow the ring by 15% at code 31 and
  12% at code 0.
- A step bench run at ss stopped on a collapsed time step 760.6 ns in, at
  node ``na`` of the window driver, and a second run split another way
  stopped at the same time. The run was not finished on that netlist.
- Kit inverters on the dither lines switched them in 20 ps, and in the
  loop deck at tt the locked ring's delay then changed by up to 2.82 ps
  from cycle to cycle against 1.31 ps with the word held. The coupling path
  was not found. Lines driven by long devices ramp over 1 to 3 ns and gave
  1.57 ps.
