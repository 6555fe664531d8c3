Divider and enable generator
============================

Design
------

The divider and every retiming latch of the enable generator run on one
clock, the ring clock (ph0-ph4) selected by the lock phase. The ring can lock
at two phases half a ring period apart, and the selected clock inverts the
ring clock at one of them, so the injection meets the same phase of the
selected clock at both. The release, the count, the windows and ``endet``
then sit at the same place against the injection at both lock points, and
the placement below is set once for both.

The divider is a ripple chain of four CML toggle stages on ``vdda``. Every
latch has its data and hold pairs on top and its clock pair one level down,
driven through emitter followers, which is all the stacking that 2.5 V allows.
Stage 1 runs at 200 uA a latch and the rest at 100 uA. The chain counts up in
binary with ``d2`` as the least significant bit, and each output changes
after a falling edge of its clock. Its clock pins take the enable
generator's selected clock (``divckp``/``divckn``), not ph0/ph4.

The swallow is a clock gate in front of stage 1, so stage 1 with its gate is
the 2/3 cell. ``swallow`` is brought to CML and passed through two flops on
the clock. For the one ring cycle in which the first flop is high and the
second still low, the gate holds the stage 1 clock low, so stage 1 misses one
rising edge and the chain divides by 17 once. The gate enable is held in a
latch that is transparent while the clock is low, so the gated clock
never carries a runt pulse.

``rst`` clamps every divider latch with a sg13_hv NMOS and an rppd resistor
that pull one output about 1.5 latch currents below the rail. The clamped
state is 5 (``d2`` and ``d8`` high, ``d4`` and ``d16`` low), and it is
self-consistent while the gate is closed. The clamps hold while the release
latch below is clear and ``en`` is high, so in standby they draw nothing from
any state. The same latch keeps the gate closed through a run flop on the
clock.

With ``arm`` high a NOR latch (``fired``) catches the first ``injrep`` pulse
after ``rst`` falls and lets the clamps go. The run flop's request is
``injrep`` or ``fired``, through one kit gate (an a21o and an a21oi for the
two sides of the converter), so it follows the ``injrep`` rise by one gate
and the CMOS-to-CML entry (94, 129 and 180 ps at ff, tt and ss). The flop takes
it on the rising clock edge half a ring period after the lock crossing (the
ring crossing at which the selected clock falls, next to the ``injrep``
fall). A wider pulse rises earlier and a slow corner delays the gate and the
entry more, so the two move the request in opposite directions and it
stays near the middle between that edge and the one before. With ``arm``
low the latch is held set, so the reset lets go as ``rst`` falls.

The enable generator decodes ``d4`` and not ``d8``. That decode is high twice
in each divider cycle, eight ring periods apart, and it is the only signal
that sets window timing. It is retimed by a latch pair on the falling clock
edge and delayed by half a ring period in a third latch, then converted to
CMOS once. The CMOS window signal drives the same pin of two equal AND gates,
whose other inputs select A (``d16`` low) or B (``d16`` high) and the even
cycle. A and B thus share every edge-setting stage, and only the two AND
gates differ. From the reset state 5 and the release above, window A's ring
interval opens at the rising clock edge 200 ps before the lock crossing and
closes 800 ps later, at every injection after the release.

The divider state leaves the block as a Gray code (``divstate0`` to
``divstate3``), so that the logic can sample it with ``refclk`` at any time
and be wrong by one ring cycle at most. The code is the Gray code of the
binary count with ``d16`` as its top bit, so state 8 is the one entered as
``divclk`` rises, as the logic's ring counter expects.

Each of the three lower bits is a copy of the master latch of the next divider
stage. The latch has the inverted upper output on its data pair and the lower
output, through an emitter follower, on its clock pair. It tracks while the
lower output is high and holds as it falls, before the upper output toggles,
so its output is the exclusive OR of the two and changes only on a rising lower
output. Unlike an xor gate it carries no pulse while the ripple passes.

.. list-table::
   :header-rows: 1

   * - Bit
     - Formed from
     - Retimed on
   * - ``divstate0``
     - ``d2`` xor ``d4``, latch clocked by ``d2``
     - falling clock edge, one period after the edge that starts the ripple
   * - ``divstate1``
     - ``d4`` xor ``d8``, latch clocked by ``d4``
     - falling clock edge, one period after
   * - ``divstate2``
     - ``d8`` xor ``d16``, latch clocked by ``d8``, 15 fF across its loads
     - rising clock edge, one and a half periods after
   * - ``divstate3``
     - ``d16`` through 3.5 kohm and 8 fF
     - rising clock edge, one and a half periods after

The ripple sets where each bit can be retimed. In ``enable_cases.sp`` the
divider outputs and the Gray latches change at these times after the falling
ring crossing that starts a step (``fall`` case, probed on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``d2``, ``d4``, ``d8``, ``d16``
     - Latches of bits 0, 1, 2
   * - ss
     - 60, 175, 290, 402 to 419 ps
     - 133, 260, 385 ps
   * - ff
     - 34, 102, 166, 228 to 240 ps
     - 76, 148, 216 ps

Bits 0 and 1 are settled long before the next falling edge at every corner.
Bits 2 and 3 reach that edge late at ss, and at ff they change just after the
rising edge half a period before it, so no single edge suits both corners. We
slow these two bits in an RC (bit 2 by 54 ps at ff to 80 ps at ss, bit 3 by
about 65 to 130 ps) and sample them on the rising edge 600 ps after the step, which leaves every change of them
58 ps or more from the nearer rising edge at tt, ss and ff (the retiming
margins under Results). The two upper bits therefore leave the
block 200 ps after the lower ones. Only one bit changes in a step and
consecutive changes keep their order, so the word still reads one state or
the next.

``divclk`` comes from the retimed ``d16`` (the ``divstate3`` converter)
through a buffer, and ``divstate3`` through an equal buffer from the same
node, so the two rise within 3 to 5 ps of each other. The ``even`` flop and
the A/B selection use the same retimed ``d16``.

``clk78`` is sampled by a kit flop on the rising edge of the retimed ``d16``,
which comes about 3 ns after a reference edge and so far from both
``clk78`` edges, and carried by a second flop to the falling edge of ``d16``
that leads into window A. That second sample (``even``) then holds for sixteen
ring periods, which cover A and B of the even cycle and no injection of the
odd one. A single flop on the falling edge, as before, would now sample within
about 100 ps of the even reference edge, because the windows moved two ring
periods later against the injection.

``endet`` reads whether the injection sits in window A's ring interval. The
slot is the window signal half a ring period ahead of its delay latch
(the output of the retiming pair, which leads A's ring interval by exactly
200 ps), ANDed with the retimed ``d16`` low. A CML master-slave flop samples
it on the fall of ``injrep`` stretched by a chain of three kit buffers and an
OR and a NOR, 215 to 464 ps after the ``injrep`` fall over the corners. The
slot leads A's ring interval by 200 ps and its gate adds 105 to 180 ps, so
the sample reads A's interval 310 to 484 ps after the fall, near the end of
the injection's step. ``endet`` is then high for the window whose ring interval
holds the step, and low for the window one ring period earlier, whose
interval ends before the step settles. The sample is taken at every
injection, odd or even, and converted to CMOS by its own converter. A window
one period late also reads high, and the aligner, which swallows towards later
windows, stops at the first one that reads high.

``lock_phase`` is the ring clock (``ckp``-``ckn``) sampled by ``injrep`` as it
falls. A CMOS-to-CML stage turns ``injrep`` into the clock of a CML
master-slave flop with the ring clock as data. The master tracks the ring
clock while ``injrep`` is high and holds as it falls. Each input of the entry
pair is two stages from ``injrep`` (two inverters on one side, an always-on
pass gate and an inverter on the other), so the two cross together and the
clock pulse keeps the width of ``injrep``. In lock every injection meets the
same ring phase, so the flop samples at every injection and no gate on the
even cycle sits in the path. A hop of the lock point by half a ring period
inverts the sample.

The same sample selects the clock. A Gilbert cell at 400 uA on 0.88 kohm
loads takes the ring clock on its upper quad and the lock-phase flop's slave,
through a follower, on its lower pair, and gives ``divckp``/``divckn``, which
the divider and the enable generator's own clock follower take. The
lock-phase flop alone keeps the plain ring clock. In lock the lock phase does
not change. A hop inverts the clock once, which moves the count by half a
period and can leave a short clock pulse, and the logic counts the hop as a
slip and aligns again. Before the release the divider sits in reset, so the changing
lock phase of a ring not yet locked does not reach the count.

The sample must fall near the middle between two crossings of ph0-ph4 at the
lock point of every width code. That lock point moves with the code and the
corner, and the sample instant moves with the corner. See the lock-phase
figures under Results.

Every CML-to-CMOS converter has emitter followers, a 0.73 V rppd drop
bypassed by cap_cmim, and an sg13_lv NMOS pair with a PMOS mirror on
``vddd``, followed by two kit inverters. There are seven of them (window, four
state bits, lock phase, ``endet``). With ``en`` low the bias diode is shorted and the
converter and entry tails are cut. In ``benches/enable_off.sp`` (the block
alone, supplies ramped, ``en`` low, tt) it then draws 2.6 uA from ``vdda``
and 0.16 uA from ``vddd``, averaged from 5 to 6 ns.

Interfaces
----------

The enable generator gains two output pins, ``divckp`` and ``divckn``, the
selected clock, which the divider takes on its clock pins. The divider's
ports are unchanged.

.. list-table::
   :header-rows: 1

   * - Block
     - Port order
   * - divider
     - ``ckp ckn swallow rst arm injrep ibias en d2p d2n d4p d4n d8p d8n d16p
       d16n vdda vddd vss``, with ``ckp ckn`` on the enable generator's
       ``divckp divckn``
   * - enable
     - ``d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep ibias en en_a
       en_b divclk endet divstate0 divstate1 divstate2 divstate3 lock_phase
       divckp divckn vdda vddd vss``, with ``ckp ckn`` on ph0/ph4

.. list-table::
   :header-rows: 1

   * - Item
     - Value (schematic, tt unless noted)
   * - Enable load on ``ckp`` / ``ckn`` (ph0/ph4), the whole load of both
       blocks on the ring clock
     - 15.9 fF a side, large-signal (``divider.sp``, tt): the clock select's upper quad and the lock-phase master
   * - Divider load on ``divckp`` / ``divckn``
     - 10.3 fF a side, large-signal (``divider.sp``, tt)
   * - ``d2`` .. ``d16``, ``divckp`` / ``divckn``
     - CML, high at ``vdda``, 0.32 to 0.35 V swing a side
   * - ``en_a``, ``en_b``, ``divclk``, ``endet``, ``divstate0`` ..
       ``divstate3``, ``lock_phase``
     - rail-to-rail on ``vddd``
   * - ``divclk`` rise to ``divstate3`` rise
     - 3.6 ps (ss 4.9 ps, ff 2.8 ps)
   * - Ring crossing that times A to ``en_a`` opening
     - 391 / 506 / 308 ps at tt / ss / ff (``fall`` and ``rise`` cases), 406 ps at tt in ``enable.sp``
   * - ``rst`` fall to first ``d2`` edge, ``arm`` low
     - not measured on the present netlist (0.98 ns before the release changes)
   * - ``ibias``
     - 100 uA into each block, pin near 1.0 V

Both blocks contain kit standard cells, so a deck that instantiates them must
include ``stdcell.spice``.

Window placement
----------------

The lock crossing is the ring crossing (ph0-ph4) at which the selected clock
falls. It is the lock point of a code, the crossing after the ``injrep``
fall, when that comes before the lock-phase sample (about 90 to 120 ps after
the fall), and the crossing half a period earlier otherwise (ss pw 3). All
times below are from the lock crossing, and they are the same at both lock
points to within 0.2 ps (``fall`` and ``rise`` cases, schematic).

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ss
     - ff
   * - A's ring interval opens (the ring crossing that times ``en_a``'s rise)
     - -200 ps
     - -200 ps
     - -200 ps
   * - A's ring interval closes
     - +600 ps
     - +600 ps
     - +600 ps
   * - Release request at the run latch, bench pulse (track code's width)
     - +26 ps
     - +31 ps
     - +4 ps
   * - Clock edge that takes the request (the one before is 400 ps earlier)
     - +210 ps
     - +213 ps
     - +209 ps
   * - ``endet`` sample (stretched ``injrep`` fall at the flop)
     - +315 ps
     - +466 ps
     - +217 ps
   * - End of ``endet``'s slot (A's ring interval less 200 ps, plus the gate)
     - +536 ps
     - +580 ps
     - +505 ps

The switch closes one conduction width before its release, and the release
follows the ``injrep`` fall by 21, 9 and 34 ps at tt, ss and ff (the pulse
generator testbench's worst code). The step is complete 400 ps after the
release. For each code with a lock point the testbench moves the case's
figures by the code's lock point and ``injrep`` width and prints:

- ``close_margin`` from the opening of A's ring interval to the switch's
  closing;
- ``settled_margin`` from the release plus 400 ps to the closing of A's ring
  interval;
- ``release_setup_margin`` and ``release_hold_margin`` from the release
  request to the clock edge that takes it and to the one before;
- ``endet_late_margin`` from the ``endet`` sample to the end of the slot, and
  ``endet_early_margin`` from the end of the slot one ring period earlier to
  the sample.

.. list-table:: Margins of each code, ps: closing, settled, release setup and hold, endet late and early
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - pw 0
     - 82, 203, 225 / 175, 250 / 150
     - 35, 198, 232 / 168, 148 / 252
     - no lock point
   * - pw 1
     - 60, 189, 248 / 152, 236 / 164
     - 16, 176, 251 / 149, 127 / 273
     - 94, 203, 242 / 158, 315 / 85
   * - pw 2
     - 48, 168, 260 / 140, 216 / 184
     - -7, 157, 274 / 126, 107 / 293
     - 86, 180, 251 / 149, 293 / 107
   * - pw 3
     - no lock point
     - -17, 133, 284 / 116, 83 / 317
     - 65, 172, 271 / 129, 285 / 115

The geometry leaves no choice of edge. A's ring interval is two ring periods
between crossings of ph0-ph4, which lie on a 200 ps grid against the lock
crossing, and the step lasts a conduction width plus about 400 ps. The
margins at the two ends add to 400 ps less the conduction width, whatever the
edge. The interval that opens 200 ps before the lock crossing puts the closing
margin at 200 ps plus the release lag less the width and the lock point,
which at ss is 35 ps for pw 0 (the track code) but falls to -7 and -17 ps
for pw 2 and pw 3. The grid point 200 ps earlier would leave the step of
every code unsettled at the close, by up to 67 ps. A finer placement needs a quadrature phase (ph2/ph6) at the
enable generator, which is not built.

The loop bench can start aligned by holding ``rst`` with ``arm`` high while
injections run and letting it fall at least 1 ns before an ``injrep`` pulse.
The windows are then in place from the first even injection after the
releasing one, with no swallow.

State and lock-phase testbench
------------------------------

``benches/enable_cases.sp`` holds the divider and the enable generator behind
the same ring-clock stand-in as ``benches/enable.sp`` (a 2 mA pair on 170 ohm
loads), with the TDC and logic input loads. Its driver ``aalu/enable.py``
(``python3 -m aalu.enable --corner NAME``) writes the stimulus for each case,
runs five cases on two cores and prints the figures. The ring clock inputs are
PWL sources with the edges of the ``enable.sp`` pulse sources, so the
crossings of ``ckp``-``ckn`` fall 22 ps after every multiple of 200 ps. The
divider is released by the first ``injrep`` pulse after the reset falls, with
``arm`` high. One pulse 2 ns before the reset falls sets the lock phase, as the
injections before the release do in the loop. Every pulse has the track
code's ``injrep`` width at the corner (120, 192 and 91 ps at ``vddd``/2 at tt,
ss and ff, from the pulse generator testbench) and ends 2 ps after the lock
crossing.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
   * - ``fall``, ``rise``
     - ``injrep`` every 6.4 ns, ending next to a falling (``fall``) or
       rising (``rise``) crossing, the two lock points. ``clk78`` marks every
       second pulse even. Two banks of four sg13g2_dfrbp_1 flops sample
       ``divstate`` on CMOS edges from sg13g2_buf_4 cells, 32 samples a case
       in 200 ps steps of the divider cycle, the ``rise`` set halfway between
       the ``fall`` set.
   * - ``fall_runt``, ``rise_runt``
     - as ``fall`` and ``rise``, with the ring-clock input held at zero
       difference for the 80 ps before each crossing that follows an
       injection, so ``ckp`` and ``ckn`` sit together for about 80 ps at
       every injection
   * - ``sweep``
     - ``clk78`` held high, and 32 ``injrep`` pulses 0.8125 ns apart, which
       step the ring phase at the ``injrep`` fall through one ring period in
       12.5 ps steps. The flops take more samples, 8 ps either side of each
       change of each state bit seen in the ``fall`` case.

The figures are defined as follows.

- A state sample is read 1 ns after the rising edge of its flop clock. The
  true state at that edge is 8 plus the whole ring periods since the last
  ``divclk`` rise, which is how the logic's ring counter reads ``divstate``.
  ``gray_errors`` counts samples more than one state from it, over the
  ``fall``, ``rise`` and ``sweep`` cases. The sweep moves the lock phase, and
  with it the selected clock by half a period, so a sweep sample taken after a
  lock-phase change and before the next ``divclk`` rise is not scored. ``gray_offsets`` is the number of
  samples scored and ``gray_largest_step_ps`` the largest gap between their
  positions in the divider cycle.
- ``retime_margin0_ps`` to ``retime_margin3_ps`` are the least distance from
  a change of each Gray bit ahead of its retiming latch (the latch output,
  and ``d16`` after its RC) to the selected clock's crossings of the
  retiming sense on either side, over the ``fall`` and ``rise`` cases. They
  are taken at ``divckp``-``divckn``, one follower ahead of the latch clocks.
- ``lock_phase_fall`` and ``lock_phase_rise`` are read after the first and
  the second even injection after the release, which must agree.
- In the sweep, ``lock_phase`` is read before each next pulse against the ring
  phase at the ``injrep`` fall. Where two neighbouring reads differ, a ring
  crossing lies at the sample, and ``lock_phase_sample0_ps`` and
  ``lock_phase_sample1_ps`` give that sample instant after the ``injrep`` fall
  (one for each sense of crossing). A read taken while the output is still
  resolving, which happens when the sample lands on a crossing, is left out
  and counted in ``lock_phase_unresolved``. More than four fail the run.
- ``lock_phase_margin_pwN_ps`` is the distance, modulo half a ring period,
  from the lock point of width code N to the nearer sample instant, and
  ``lock_phase_margin_ps`` the least over the codes. A margin of 100 ps puts
  the sample midway between two crossings. We aim for at least 50 ps at every
  corner and code.

- The window placement figures of the section above come from the ``fall``
  and ``rise`` cases, from every injection after the release. A window
  that opens more than 5 ps apart at two injections fails the run.
  ``window_parity_errors`` counts injections after the release whose window
  A (or B, 3.2 ns later) is missing when ``clk78`` marks them even or present
  when it does not, and ``even_sample_margin_ps`` is the least time from a
  ``clk78`` edge to a ``divclk`` rise, where the first ``even`` flop samples.

- ``runt_errors`` counts the edges of ``divclk``, ``en_a``, ``en_b``,
  ``endet``, ``lock_phase`` and the four state bits that have no edge of the
  same sense within 200 ps in the clean run of the same lock point, in either
  direction, plus the state samples more than one state off and a changed
  lock phase. A mis-step moves an edge by at least a ring period. A runt case
  run without its clean case (in the same run or read again from the same
  folder with ``--read``) fails.

The lock points are the crossing of ph0-ph4 after the ``injrep`` fall at the
null of each code's phase transfer. They come from the phase-transfer
testbench through the pulse generator at each corner's 2.5 GHz null (tt band
35 at 1.3735 V, ss band 54 at 1.3347 V, ff band 14 at 1.420 V, schematic),
with ``injrep`` and ph0-ph4 also written out: the null error of the fit, plus
the time from the ``injrep`` fall to the switch release (``inj_b`` through
vdda/2), plus the delay from the ring node to ph0-ph4. They are typed into
``aalu/enable.py``.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - pw 0
     - 23.7 ps
     - 6.6 ps
     - no null (the gate does not switch)
   * - pw 1
     - 9.9 ps
     - -14.9 ps
     - 36.6 ps
   * - pw 2
     - -10.6 ps
     - -34.1 ps
     - 14.3 ps
   * - pw 3
     - no null
     - 141.8 ps (-58.2 ps)
     - 6.0 ps

Results
-------

All figures are from the schematic with estimated wire loads. The enable
cases ran whole at each corner (``python3 -m aalu.enable --corner NAME``,
two processes): 1188, 1182 and 1497 CPU seconds at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure (enable cases)
     - tt
     - ss
     - ff
   * - A's ring interval from the lock crossing, both lock points
     - -200 to +600 ps
     - -200 to +600 ps
     - -200 to +600 ps
   * - ``close_margin_ps``, worst code
     - 47.6 (pw 2)
     - -16.8 (pw 3)
     - 65.0 (pw 3)
   * - ``settled_margin_ps``, worst code
     - 168.4 (pw 2)
     - 132.8 (pw 3)
     - 172.0 (pw 3)
   * - ``release_setup_margin_ps`` / ``release_hold_margin_ps``
     - 225.4 / 139.9
     - 231.9 / 116.0
     - 242.1 / 128.7
   * - ``endet_late_margin_ps`` / ``endet_early_margin_ps``
     - 215.7 / 149.9
     - 83.2 / 252.0
     - 284.8 / 84.6
   * - ``endet`` after the even injections, both lock points
     - 1
     - 1
     - 1
   * - ``window_parity_errors``
     - 0
     - 0
     - 0
   * - ``even_sample_margin_ps``
     - 2140
     - 2265
     - 2051
   * - ``gray_errors`` (samples scored)
     - 0 (89)
     - 0 (96)
     - 0 (92)
   * - ``gray_largest_step_ps``
     - 100.9
     - 100.6
     - 101.3
   * - ``retime_margin0_ps`` to ``retime_margin3_ps``
     - 99, 191, 148, 190
     - 135, 118, 133, 76
     - 75, 146, 69, 101
   * - ``divclk`` rise to ``divstate3`` rise
     - 3.6 ps
     - 4.8 ps
     - 2.8 ps
   * - ``lock_phase`` at the falling / rising crossing lock point
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - ``lock_phase`` sample after the ``injrep`` fall
     - 88.1 and 88.1 ps
     - 128.3 and 128.7 ps
     - 64.6 and 65.4 ps
   * - ``lock_phase_margin_pwN_ps``, pw 0 / 1 / 2 / 3
     - 64.4 / 78.2 / 98.7 / no lock point
     - 77.9 / 56.4 / 37.2 / 13.1
     - no lock point / 28.0 / 50.3 / 58.6
   * - ``runt_errors``, largest edge shift
     - 0, 41.9 ps
     - 0, 48.1 ps
     - 0, 39.6 ps
   * - ``vdda`` current (``fall``, last two reference cycles), plus 0.1 mA
       ``ibias``
     - 3.87 mA
     - 3.58 mA
     - 4.01 mA

At ss the lock-phase sample now falls 128 ps after the ``injrep`` fall,
against 112 and 119 ps with the 150 ps testbench pulse, because the pulse
has the track code's 192 ps width there and the entry swings fully. That
leaves pw 3 13 ps from its lock point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
   * - divider (``arm`` high, ``rst`` falling at 2.5 ns, a ``swallow`` edge
       at 24 ns, 40 ns)
     - tt, ss, ff
     - 16 ring periods per ``d16`` period, 17 once after the ``swallow``
       edge
   * - divider, same run
     - tt / ss / ff
     - 3.07 / 2.88 / 3.17 mA from ``vdda``, plus 0.1 mA ``ibias``; load of
       both blocks on ph0/ph4 15.9 / 17.2 / 14.6 fF a side, divider load on
       the selected clock 10.3 / 12.3 / 8.6 fF a side; 184 / 213 / 262 CPU
       seconds. This testbench sets no lock phase before the release, so its
       release times (first ``d2`` edge 989 / 1380 / 592 ps after the
       ``injrep`` rise) are not those of a locked ring
   * - divider with ``en`` low and ``rst`` held high (16 ns)
     - tt
     - 0.85 uA from ``vdda`` over the last 12.8 ns, against 0.29 mA with
       the clamps driven by the reset alone. The deck's edge measures find no
       edge in this run and print errors, so the current was read from its
       log
   * - enable (``enable.sp``, the model bench's enable fit, with a priming
       pulse)
     - tt
     - A 811.7 ps, B 811.1 ps, A minus B +0.6 ps, B opens 3201 ps after A,
       A and B repeat every 12.8 ns, ``injrep`` rises 339 ps before ``en_a``
       opens, ``endet`` high, ``lock_phase`` low, 3.87 mA; 245 CPU seconds
   * - enable with ``en`` low (``enable_off.sp``)
     - tt
     - 2.6 uA from ``vdda`` and 0.16 uA from ``vddd``, 5 to 6 ns

The divider's clamps are now off with ``en`` low, so the divider draws
nothing through them in standby from any state. ss and ff of the standby
testbenches were not run on the present netlist.


Enable current
--------------

The enable generator draws 3.87, 3.58 and 4.01 mA from ``vdda`` at tt, ss and ff
(``fall`` case, last two reference cycles), against a share of 0.8 mA in the
plan. By design it holds these loads on ``vdda``:

.. list-table::
   :header-rows: 1

   * - Group
     - Count
     - Nominal current
   * - CML gates and latches at 100 uA (window decode and three window
       latches, three Gray latches, eight state retiming latches, the
       lock-phase master and slave, the ``endet`` slot gate, master and
       slave)
     - 20
     - 2.0 mA
   * - Clock select
     - 1
     - 0.4 mA
   * - Emitter-follower pairs at 50 uA a side (selected clock, ``d2``, ``d4``,
       ``d8``, lock-phase clock, lock phase to the select, retimed ``d16``,
       ``endet`` clock)
     - 8
     - 0.8 mA
   * - Follower pairs of the CML-to-CMOS converters
     - 7
     - 0.7 mA
   * - Entry pairs (lock-phase and ``endet`` clocks)
     - 2
     - about 0.2 mA

The nominal sum is 4.1 mA. The clock select and the ``endet`` sampler, which
place the windows at both lock points, add 1.1 mA to the 2.9 mA of the Gray
state and lock-phase stages. No reduction was tried. By count, halving the
state retiming slaves or the converter followers would save about 0.2 mA
each, at the cost of slower outputs at ss.

Design failures
---------------

- The transient operating point did not converge, because the latch loops have
  no unique solution. The testbenches ramp the supplies from zero with ``uic``.
- With the bias current applied before the supplies, the npn13G2 self-heating
  node returned NaN at 125 C and the run stopped. The testbench bias now ramps
  after the supplies.
- A kit flop clocked directly by a 120 ps ``injrep`` pulse missed it at ss. The
  divider now catches the pulse in a NOR latch, and the ``endet`` flop takes a
  clock stretched by a delay cell and an OR gate.
- A ``.control`` section with ``run`` in a batch deck ran the transient twice.
  The testbenches print their figures with ``.meas`` alone.
- With the run flop on the falling edge and no third retiming latch, A opened
  400 ps away from the injection at ss or ff. Sampling the run flop on the
  rising edge and delaying the windows by half a ring period placed the
  injection inside A at all three corners.
- Doubling the current and width of the CMOS converter pair did not shorten
  the ss window delay and made the windows 20 to 25 ps shorter, so the
  converter was left as it is.
- The first state testbench had eight banks of kit flops (32 flops) and took
  5.9 CPU minutes for 31 ns at tt, against 3.3 minutes for ``enable.sp`` over
  47 ns. It now has two banks, and the fine samples around each state change
  go into the sweep case, placed from the state changes of the ``fall`` case.
- With the ring-clock stand-in's input common mode at its full value from
  t = 0, the run stopped at 0.8 ns with "timestep too small" on the stand-in
  pair, which sat saturated while its supply ramped. The common mode now
  ramps with the supplies.
- The lock-phase sample landed too far from the middle of the ring half
  period. We moved it with the master's load, at tt:

  .. list-table::
     :header-rows: 1

     * - Master latch
       - Flips (injection phase)
       - Sample after the crossing
       - Margin
       - Block current
     * - 200 uA, 1.4 kohm, entry inputs from an AND and an inverter
       - 68.75 / 268.75 ps
       - 131 ps
       - 68.75 ps
       - 2.86 mA
     * - 100 uA, 3.1 kohm, entry inputs from parallel AND and NAND gates
       - 143.75 / 343.75 ps
       - 56 ps
       - 56.25 ps
       - 2.77 mA
     * - 100 uA, 2.1 kohm, the same gates (kept)
       - 131.25 / 331.25 ps
       - 69 ps
       - 68.75 ps
       - 2.77 mA

  All three gave ``gray_errors`` 0 and ``runt_errors`` 0 at tt. The load
  moved the sample much less than the first two cases suggested. A 200 uA
  master with a load between 1.4 and 2.1 kohm should come closer to the
  middle; it has not been run.
- With ``d16`` on the lower level of its xor gate through a follower, and that
  gate and the two upper retiming latches at 100 uA, the ss ``fall`` and
  ``rise`` cases read 8 of 64 samples more than one state off. ``divstate2``
  carried a pulse of one ring period at the 7-to-8 and 15-to-0 steps, where
  ``d8`` and ``d16`` change together: ``d16`` arrives last down the ripple and
  missed the retiming edge, so the xor was sampled between the two. tt and ff
  read no error. We then drove the upper level of that gate with ``d16``
  directly (no follower) and ran the gate and the masters of bits 2 and 3 at
  200 uA. ss still read 7 of 64 samples off, and ``divclk`` came 6.08, 6.41
  and 6.38 ns apart, because the bit 3 master now caught ``d16`` while it
  was still moving. We went back to the first form, whose ``divclk`` stays
  6.40 ns apart at ss. The divider's own ripple brings ``d16`` about one
  ring period after the edge it follows at ss, so no single ring edge can
  retime all four bits there. The fix is a skewed retiming: ``d2``, ``d4``
  and ``d8`` taken on the falling edge as the window decode is, ``d16`` half
  a period later on the rising edge (it changes only every eight periods, so
  the later edge cannot meet its next change), the early three delayed by a
  latch to the same rising edge, the xor formed from these aligned bits and
  retimed once more on the next falling edge. It was not built, and the form below
  replaced it.
- With the xor gates replaced by copies of the divider's master latches and all
  four bits still retimed on the falling edge, ss read 3 of 64 samples more
  than one state off in ``fall`` and ``rise`` (1 and 2). The low bits now
  changed about 500 ps ahead of ``divstate3``. A probe of the ``fall`` case
  showed bit 2 settling 385 ps and ``d16`` 402 to 419 ps after the edge that
  starts the step, so ``d16`` missed the retiming edge at 400 ps and was taken
  a period later. At ff the same two settle after 216 and 228 ps, so the
  rising edge half a period later would have caught them a period early
  there. Slowing bits 2 and 3 by an RC and sampling them on the rising edge
  600 ps after the step gave 0 of 64 at ss (the form now used).
- The lock-phase entry pair was first balanced with an inverter and a NOR2 on
  one side and a pass gate and a NAND2 on the other, both still gated by
  ``even``. At ss the NOR2 output took 110 ps to rise, so a 130 ps ``injrep``
  pulse left a clock pulse at the master that peaked at +0.05 V. The sweep at
  ss then put the sample 194 and 200 ps after the ``injrep`` fall, with a
  margin of 7 ps. Dropping the even gate and driving the pair through
  inverters kept the clock pulse at 125 ps wide and 0.30 V high at ss.
- The lock-phase sample instant after the ``injrep`` fall moved with the
  corner in every form we ran, and the lock points move the other way (earlier
  at ss, later at ff). Sweep results, schematic:

  .. list-table::
     :header-rows: 1

     * - Entry and clock
       - Sample after the ``injrep`` fall, tt / ss / ff
       - Least margin, tt / ss / ff
     * - AND2 and NAND2 gated by ``even`` (before, earlier sweep waveforms
         read again)
       - 65 / not run / 40 and 41 ps
       - 41 / not run / 4 ps
     * - inverter and NOR2 beside pass gate and NAND2, gated by ``even``
       - not run / 194 and 200 ps / not run
       - not run / 7 ps / not run
     * - two inverters beside pass gate and inverter, 3.4 fF on the entry
       - 89 / not run / 53 and 66 ps
       - 66 / not run / 16 ps
     * - pass gate beside one inverter, 3.4 fF (16-pulse sweep)
       - not run / 82 ps / 41 ps
       - not run / 60 ps / 4 ps
     * - two inverters beside pass gate and inverter, 8 fF (kept)
       - 89 and 102 / 112 and 119 / 66 and 66 ps
       - 66 / 23 / 29 ps

  The single-stage form spread the sample more between ss and ff than the
  two-stage one, so the two-stage form was kept, with a larger capacitor to
  move the sample later at ff.

- In two of three loop runs at tt window A's ring interval ended before the
  injection, and D read zero 13 codes off the null. A was timed from ring
  edges of one fixed sense, and the divider's release sampled the ring clock
  on a fixed edge, so the two lock points, 200 ps apart, left the request on
  either side of that edge. The divider and every retiming latch now take the
  clock selected by the lock phase, and the release, the windows and
  ``endet`` sit alike against the injection at both lock points.
- With the selected clock in place, a release with the lock phase still at its
  power-up value put A 400 ps earlier at the falling-crossing lock point than
  at the rising one (``fall`` and ``rise`` cases, tt). In the loop the lock
  phase is set by the injections before the release, so the testbench now
  gives one pulse before the reset falls.
- From the reset state 7, A's ring interval opened 1000 ps before the lock
  crossing at both lock points, and from state 6 600 ps before (tt). The reset
  state is now 5, which opens it 200 ps before the crossing.
- The first ``endet`` clock hung two inverters and 15 fF on the lock-phase
  entry's inverters. At ss the lock-phase clock then peaked at +0.07 V and the
  ``endet`` clock never crossed zero. The ``endet`` clock now has its own
  chain from ``injrep``, stretched by an OR and a NOR of ``injrep`` and its
  buffered copy, so a narrow pulse keeps its full swing.
- With four buffers in that chain the ``endet`` sample came 532 ps after the
  ``injrep`` fall at ss, 46 ps before the end of the slot in the testbench
  case and 10 ps for pw 3. Three buffers put it at 464 ps (ss), 313 ps (tt)
  and 215 ps (ff) after the fall.
- At ss the release request reached the run latch 358 ps after the ``injrep``
  rise, through the NOR latch, the a21oi that drives the clamps and an
  inverter, after the clock edge meant to take it, and A opened a period
  late (ss). Raising the request from ``injrep`` through an a21o, held by
  that a21oi's output, let it sag to zero between the ``injrep`` fall and the
  a21oi's slow rise. The latch output behind two buffers took 404 ps at ss.
  The request now comes from ``injrep`` and the latch's own output through one
  a21o and one a21oi, 129 ps after the ``injrep`` rise at tt and 180 ps at ss.
- The widest codes at ss close the switch before A's ring interval opens
  (``close_margin`` -7 ps at pw 2 and -17 ps at pw 3), because the interval
  can only start on the 200 ps grid of ph0-ph4 crossings (see Window
  placement). The track code at ss, pw 0, has 35 ps. This is listed.

Operating point
---------------

``benches/enable_op.sp`` holds the enable generator alone with its inputs
driven by sources (the divider in its reset state 5, ``ckp`` 0.4 V above
``ckn``, ``clk78`` and ``injrep`` low through kit buffers, 100 uA into
``ibias``) and asks for a plain ``.op``. ``python3 -m aalu.enable --op plain
ibias`` runs it with the solver's own options, or with ``.nodeset
v(ibias)=1.0``.

.. list-table::
   :header-rows: 1

   * - Run (tt, schematic)
     - Result
   * - plain, ``en`` high
     - no operating point: the npn13G2 temperature limiter receives NaN at
       the first iteration, then dynamic and true gmin stepping, source
       stepping and the transient operating point fail (about 150 s)
   * - plain, ``en`` low
     - the same, ending on the bias diode
   * - plain, the converters' follower sinks moved above their 0.73 V drop
     - the same
   * - ``.nodeset v(ibias)=1.0``, ``en`` high
     - the same, about 200 s

The first three runs were made on the first form of the new stages (the
200 uA lock-phase master), the last on the netlist as it stands. The NaN
comes from the first Newton step, before any stepping, so the
bistable latches are not what stops it. We did not find the device that
starts it. ss and ff were not run. A transient with the supplies ramped
from zero (``uic``) is what every testbench here uses.

Limits
------

- The testbench clock is an ideal-timed CML stage. The runt case holds the
  clock at zero for 80 ps before the crossing, but the loop deck must still
  show the ring phase at which the injection locks.
- The switch's closing and release come from the pulse generator testbench
  (conduction widths per code and the worst code's ``injrep`` lags), not from
  a switch in this testbench. The per-code margins move the lock point cases'
  figures by each code's lock point and width, which holds while the release
  request and the lock-phase sample stay between their clock edges, as the
  printed release and lock-phase margins show.
- At ss, pw 2 and pw 3 close the switch 7 and 17 ps before A's ring interval
  opens. A placement finer than 200 ps needs a quadrature phase at the block.
- ``endet`` also reads high for the window one ring period late. The aligner
  swallows towards later windows, so it stops on the right one from any
  earlier start. A release that took the later clock edge would not be
  caught, and its request has at least 225 ps to that edge.
- The lock-phase sample does not reach 50 ps of margin at every corner and
  code (64 ps at tt, 13 ps at ss for pw 3 with 78 ps for the track code pw 0, and 28 ps at ff for the track code pw 1). The lock points of the codes span 95 ps over the
  corners, so even a sample instant that did not move with the corner would
  leave at most about 50 ps. The sample now also selects the clock of the
  divider and the windows, so a wrong sample moves A by half a ring period.
- The lock points come from phase-transfer runs at a reference interval of
  about 2 ns, where the gate is narrower than at 6.4 ns, and a frequency
  offset moves them further (about 50 ps for 1%).
- A lock-phase change while the divider runs inverts its clock and moves the
  count by half a period. The logic treats it as a slip, and the loop deck
  has not yet shown it.
- The current is 3.07 mA for the divider and 3.87 mA for the enable
  generator at tt, against 4 mA and 0.8 mA in the plan (see Enable current).
  The ``vddd`` current was not measured.
- The loop deck (``benches/loop.sp``) has not been run with the selected
  clock, so ``correction_share`` is not yet shown on transistors.
- The operating-point testbench (``enable_op.sp``) was not run again on the
  present netlist, and the standby one only at tt.
- The crossings (slow and cold, fast and hot at low supply) and mismatch have
  not been run.
