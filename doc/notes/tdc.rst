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
logic. Its clock comes from the hold node of tap 0 through an inverter with
a weak long feedback inverter, which trips at 0.34 V and 0.80 V of the hold
node (tt). A hold node that wanders while its latch decides cannot clock
the counter with a runt, so the counter is never torn. Each flip-flop has
separate inverters for its output and for the counter logic.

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

   * - Delay (schematic, tdc bench)
     - tt
     - ss
     - ff
   * - ``en_a`` rising to ``en`` / ``enb`` at 50%
     - 151 / 153 ps
     - 210 / 211 ps
     - 111 / 112 ps
   * - ``en_a`` falling to ``en`` / ``enb`` at 50%
     - 206 / 209 ps
     - 283 / 287 ps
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
with the loop's window timing. A and B open 3.2 ns apart, B lasts 800 ps
and A about 20 counts at tt, frames repeat every 12.8 ns, and the odd edge
is taken 2.8 ns after B closes. A is stepped against B from -1 to +1 count
in eighths of the corner's nominal count, 64 frames a step, 17 steps. The
steps are split over two runs side by side (9 and 8 steps), each from index
0 with two lead-in frames at A = B. Each run is one transient with gear and
a largest step of 1 ns, which the ring's edges cut to 30 to 50 ps while it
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
least 2 ns before the odd edge at every corner. The TDC in the design
settles its stage at every stop, so without a dither its mean of D can
only move in whole counts. ``aalu.tdc.ideal_steps`` puts the bench's
windows through ``GatedRing`` and errs by 0.5 to 0.88 count without a
dither and by none with the dither of attempt 13. On the TDC in the design
at tt (``python3 -m aalu.tdc --steps tt``, schematic, 1092 frames) the mean
of D missed the step by 0.49 count at the half-count step, against 0.25,
with a gain of 1.05, no invalid capture, ready 2.23 ns before the odd edge,
41.7 ps a count, 0.19 mW, 12.9 fF of enable load and 4164 CPU seconds. The
dead zone of DR-64 is therefore shown on transistors. ss and ff are not run.

``GatedRing`` in ``aalu/tdc.py`` is the model's form of this TDC. Each
window advances the count by floor(L / stage - c / 16 + phase), where c is
the dither code (0 in the design) and phase is a constant of the ring, so
no residue carries to the next window. The code delays the start, so it
takes from the window. ``dither_at="stop"`` gives the stop stretch of
attempts 13 and 14, which adds c / 16 instead. The model in ``aalu/model.py``
still carries its residue and does not use it yet.

Measured figures
----------------

All figures are from the schematic, tdc bench, through
``aalu.tdc.characterise`` with its defaults.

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
     - 16.1 to 20.9 counts
     - 16.1 to 20.8 counts
     - 16.1 to 20.9 counts
   * - Stage delay (one count), edge spacing
     - 39.6 ps
     - 55.4 ps
     - 28.9 ps
   * - Stage delay, fitted slope
     - 39.3 ps
     - 54.8 ps
     - 28.7 ps
   * - Ready before the odd edge
     - 2.30 ns
     - 2.08 ns
     - 2.37 ns
   * - Capture gate hold margin
     - 213 ps
     - 287 ps
     - 156 ps
   * - Spread of the 800 ps B windows
     - 0 counts
     - 0 counts
     - 1 count
   * - vddd power, loop frame
     - 0.19 mW
     - 0.15 mW
     - 0.25 mW
   * - Enable input load, 2 fF route included
     - 12.1 fF
     - 11.8 fF
     - 12.5 fF
   * - CPU
     - 141 s
     - 118 s
     - 191 s

The fitted slope spans under five counts, so it carries a few percent of
quantisation, and it agrees with the edge spacing within that.

The ready margin is set by two paths. The counter clocks once more when
stage 0 rises just before the stop, and its last bit then settles about
0.45 ns (tt) to 0.6 ns (ss) after B closes. A stage frozen close to its
tap's trip point is decided slowly, because the tap's input inverter sees
only part of the swing and must overcome the tap latch. In the ss sweep
above the latest change came 0.72 ns after B closed. Other ss sweeps on
the same netlist found later ones. With the sweep planned on a stage of
54.9 ps instead of 55.3 ps, one window's counter bit changed 0.82 ns after
B closed (margin 1.98 ns), and a sweep of 28 lengths from 14 counts, with
1 ns from B to the next A, found one at 0.91 ns (margin 1.89 ns).

Limits of this cut
------------------

- Each window still reads floor(L / stage + c), so D has the dead zone of
  DR-64, one count wide. The common stop dither of attempt 13 met the step
  error at tt but not the ready margin, and lost the ss margin of the
  sweep. With a faster tap decision (attempt 14) the dither met both step
  bench limits at tt and kept the sweep's margins at ss, but the ss step
  bench missed by 0.34 count and was ready only 1.81 ns before the odd
  edge.
- The ss margin is met by the sweep but not in every window that can
  occur. Its worst case comes from a stage frozen close to its tap's trip
  point, which is a metastable decision, so other sweeps find later
  changes (1.98 ns and 1.89 ns above). A tap that lets go of its hold
  node at the stop decides faster (attempt 14), and the counter clock cell
  and flip-flops after tap 0 are then the longer path. The margin does not
  include any delay that the enable block adds to ``en_b``.
- The sweep covers window lengths of 16 to 21 counts in quarter-count
  steps. That holds the loop's windows at tt (20 counts) but not at ss
  (15 counts) or ff (29 counts). Over the sweep the captures pass through
  every counter value five to eight times. A sweep of the window length
  itself over 224 counts would take about 900 frames, several CPU hours a
  corner on this netlist, against the 4 CPU minutes allowed.
- The input load is about 10 fF on each enable input, more than one kit
  gate. The enable block's testbench loads each output with two nand2_1
  inputs and should be rerun with this load.
- The stage delay is 40 ps at tt, the same as the first cut (38.9 ps from
  its fitted gain, 41.2 ps from its edge spacing), not the 20 ps planned. A faster ring was not tried in
  this cut. Every stage sits between a header and a footer and carries a
  keeper and a tap, so a faster stage needs wider devices and more enable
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
