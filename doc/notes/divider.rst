Divider and enable generator
============================

Design
------

The divider is a ripple chain of four CML toggle stages on ``vdda``. Every
latch has its data and hold pairs on top and its clock pair one level down,
driven through emitter followers, which is all the stacking that 2.5 V allows.
Stage 1 runs at 200 uA a latch and the rest at 100 uA. The chain counts up in
binary with ``d2`` as the least significant bit, and each output changes
after a falling edge of its clock.

The swallow is a clock gate in front of stage 1, so stage 1 with its gate is
the 2/3 cell. ``swallow`` is brought to CML and passed through two flops on
the ring clock. For the one ring cycle in which the first flop is high and the
second still low, the gate holds the stage 1 clock low, so stage 1 misses one
rising edge and the chain divides by 17 once. The gate enable is held in a
latch that is transparent while the ring clock is low, so the gated clock
never carries a runt pulse.

``rst`` clamps every divider latch with a sg13_hv NMOS and an rppd resistor
that pull one output about 1.5 latch currents below the rail. The clamped
state is 7 (``d16`` low, the rest high), and it is self-consistent while the
gate is closed. The same signal keeps the gate closed through a run flop on
the ring clock. With ``arm`` low the clamps let go as ``rst`` falls. With
``arm`` high a NOR latch waits for the first ``injrep`` pulse after ``rst``
falls. The clamps let go at once, and the gate opens on a later rising ring
edge that the run flop picks (the first ``d2`` edge comes 1.25 ns after the
``injrep`` edge at tt). The count after release is therefore fixed relative to
the releasing injection.

The enable generator decodes ``d4`` and not ``d8``. That decode is high twice
in each divider cycle, eight ring periods apart, and it is the only signal
that sets window timing. It is retimed by a latch pair on the falling ring
edge and delayed by half a ring period in a third latch, then converted to
CMOS once. The CMOS window signal drives the same pin of two equal AND gates,
whose other inputs select A (``d16`` low) or B (``d16`` high) and the even
cycle. A and B thus share every edge-setting stage, and only the two AND
gates differ.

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
     - falling ring edge, one period after the edge that starts the ripple
   * - ``divstate1``
     - ``d4`` xor ``d8``, latch clocked by ``d4``
     - falling ring edge, one period after
   * - ``divstate2``
     - ``d8`` xor ``d16``, latch clocked by ``d8``, 15 fF across its loads
     - rising ring edge, one and a half periods after
   * - ``divstate3``
     - ``d16`` through 3.5 kohm and 8 fF
     - rising ring edge, one and a half periods after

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

``clk78`` is sampled on the falling edge of the retimed ``d16``. That is about
two ring periods before A opens, and far from both ``clk78`` edges. The sample
(``even``) then holds for sixteen ring periods, which cover A and B of the
even cycle and no injection of the odd one. ``endet`` is ``en_a`` sampled on
the rising edge of ``injrep`` and is loaded only while ``even`` is high.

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

The sample must fall near the middle between two crossings of ph0-ph4 at the
lock point of every width code. That lock point moves with the code and the
corner, and the sample instant moves with the corner. See the lock-phase
figures under Results.

Every CML-to-CMOS converter has emitter followers, a 0.73 V rppd drop
bypassed by cap_cmim, and an sg13_lv NMOS pair with a PMOS mirror on
``vddd``, followed by two kit inverters. There are six of them (window, four
state bits, lock phase). With ``en`` low the bias diode is shorted and the
converter and entry tails are cut. In ``benches/enable_off.sp`` (the block
alone, supplies ramped, ``en`` low, tt) it then draws 2.1 uA from ``vdda``
and 0.15 uA from ``vddd``, averaged from 5 to 6 ns.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value (schematic, tt unless noted)
   * - Divider load on ``ckp`` / ``ckn``
     - 11.1 fF a side (12.2 fF ss, 9.9 fF ff), large-signal
   * - Enable load on ``ckp`` / ``ckn``
     - 3.0 fF a side (3.5 fF ss, 2.6 fF ff) before the state and lock-phase
       stages were added, not measured since. The lock-phase master now hangs
       one more pair on ``ckp`` / ``ckn``.
   * - ``d2`` .. ``d16``
     - CML, high at ``vdda``, 0.32 to 0.35 V swing a side
   * - ``en_a``, ``en_b``, ``divclk``, ``endet``, ``divstate0`` ..
       ``divstate3``, ``lock_phase``
     - rail-to-rail on ``vddd``
   * - ``divclk`` rise to ``divstate3`` rise
     - 3.7 ps (ss 4.9 ps, ff 2.8 ps)
   * - Rising ``ckp``-``ckn`` crossing to ``en_a`` / ``en_b`` opening
     - 398 / 394 ps at tt (``enable.sp``, the model bench's enable fit).
       Before the state stages: 375 / 371 ps (ss 523 / 517 ps, ff 279 /
       276 ps)
   * - Rising ``ckp``-``ckn`` crossing to ``en_a`` / ``en_b`` closing
     - 408 / 405 ps at tt. Before: 384 / 381 ps (ss 509 / 504 ps, ff 304 /
       302 ps)
   * - ``rst`` fall to first ``d2`` edge, ``arm`` low
     - 0.98 ns
   * - ``ibias``
     - 100 uA into each block, pin near 1.0 V

Both blocks contain kit standard cells, so a deck that instantiates them must
include ``stdcell.spice``.

Alignment
---------

The decode is high in states 2 and 3 (A, ``d16`` low) and 10 and 11 (B), and
the windows follow the state by one and a half ring periods plus the CMOS
delay. The reset state is 7, chosen so that after an armed release with no
swallow, window A opens 0.4 to 0.8 ns before
each later injection, and ``even`` picks the even one. The loop bench can
therefore start aligned by holding ``rst`` with ``arm`` high and letting it
fall at least 1 ns before an ``injrep`` pulse. In the testbench the windows
were in place at the first even injection after the releasing one. The table
gives where the rising
edge of ``injrep`` falls inside A in the enable testbench for the two ring
phases at which the injection can lock, with the ``injrep`` pulse centred
90 ps before a falling or a rising crossing of ``ckp``-``ckn``. The first
rows are from ``enable_cases.sp`` with the Gray state and lock-phase stages
in place, the last from ``enable.sp`` before them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling crossing
     - Rising crossing
     - A length
   * - tt
     - 466 ps
     - 266 ps
     - 810 ps
   * - ss
     - injection before A (``endet`` low)
     - 151 ps (``endet`` low)
     -
   * - ff
     - 549 ps
     - 349 ps
     -
   * - tt, before
     - 483 ps
     -
     - 809 ps

The spread has three parts. The lock phase moves the injection by half a ring
period. The CMOS window path is 150 ps slower at ss and 100 ps faster at ff.
At ff the release path is short enough that the run flop takes the earlier
ring edge, which moves A by a whole ring period. At ss the falling-crossing
case puts the injection 89 ps into A, inside the setup time of the ``endet``
flop, so ``endet`` reads low there. A stored swallow offset found at a given
corner and temperature stays valid only while the release path does not cross
a ring edge.

The Gray latches load ``d4`` and ``d8`` a little differently from the xor
gates they replaced, and A now opens 2.0, 4.3 and 0.8 ps earlier at tt, ss
and ff than with the xor gates (``fall`` case, same stimulus). Because
``divclk`` now comes from a rising-edge retiming one and a half periods after
the step, it rises 196 ps later at tt and 201 ps later at ff. At ss it rises
189 ps earlier, because there the old path took ``d16`` a whole period late.

State and lock-phase testbench
------------------------------

``benches/enable_cases.sp`` holds the divider and the enable generator behind
the same ring-clock stand-in as ``benches/enable.sp`` (a 2 mA pair on 170 ohm
loads), with the TDC and logic input loads. Its driver ``aalu/enable.py``
(``python3 -m aalu.enable --corner NAME``) writes the stimulus for each case,
runs five cases on two cores and prints the figures. The ring clock inputs are
PWL sources with the edges of the ``enable.sp`` pulse sources, so the
crossings of ``ckp``-``ckn`` fall 22 ps after every multiple of 200 ps. The
divider is released by the first ``injrep`` pulse with ``arm`` high.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
   * - ``fall``, ``rise``
     - ``injrep`` every 6.4 ns, centred 90 ps before a falling (``fall``) or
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
  ``fall``, ``rise`` and ``sweep`` cases. ``gray_offsets`` is the number of
  samples scored and ``gray_largest_step_ps`` the largest gap between their
  positions in the divider cycle.
- ``retime_margin0_ps`` to ``retime_margin3_ps`` are the least distance from
  a change of each Gray bit ahead of its retiming latch (the latch output,
  and ``d16`` after its RC) to the ring crossings of the retiming sense on
  either side, over the ``fall``, ``rise`` and ``sweep`` cases. They are
  taken at ``ckp``-``ckn``, one follower ahead of the latch clocks.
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

All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
   * - divider
     - tt, ss, ff
     - 16 ring periods per ``d16`` period, 17 once after a ``swallow`` edge
   * - divider
     - tt
     - same first ``d16`` edge (1.57 ns after ``injrep``) for ``rst``
       falling at 3.0 ns and at 5.8 ns with ``arm`` high
   * - divider
     - tt / ss / ff
     - 3.07 / 2.88 / 3.17 mA from ``vdda``, plus 0.1 mA ``ibias``
   * - enable cases
     - tt / ss / ff
     - 2.77 / 2.61 / 2.84 mA from ``vdda`` over the last two reference cycles
       of ``fall``, plus 0.1 mA ``ibias`` (0.78 / 0.76 / 0.78 mA before the
       state and lock-phase stages)
   * - enable cases
     - tt, ss, ff
     - ``gray_errors`` 0 of 96 samples at each corner (64 in 100 ps steps of
       the divider cycle, 32 at 8 ps either side of each bit change),
       ``gray_largest_step_ps`` 101 / 105 / 101 as measured at the flop
       clocks
   * - enable cases
     - tt / ss / ff
     - ``retime_margin0_ps`` to ``retime_margin3_ps``: 97, 190, 147, 190 /
       132, 137, 134, 58 / 75, 146, 69, 101
   * - enable cases
     - tt / ss / ff
     - ``divclk`` rise to ``divstate3`` rise 3.7 / 4.9 / 2.8 ps
   * - enable cases
     - tt, ss, ff
     - ``lock_phase`` 0 at the falling-crossing lock point and 1 at the
       rising one
   * - enable cases
     - tt / ss / ff
     - ``lock_phase`` sample 89 and 102 / 112 and 119 / 66 and 66 ps after
       the ``injrep`` fall, ``lock_phase_margin_ps`` 66 (pw 0) / 23 (pw 3,
       with pw 0 to 2 at 88, 66 and 47) / 29 (pw 1), against the 50 ps aimed
       for
   * - enable cases
     - tt / ss / ff
     - ``runt_errors`` 0 at both lock points, largest edge shift 40 / 48 /
       34 ps
   * - enable
     - tt
     - model bench enable fit (``enable.sp``, run alone on the present
       netlist): A 809.7 ps, B 810.7 ps, A minus B -1.1 ps, injection 466 ps
       into A, ``endet`` high, ``lock_phase`` low, 2.77 mA. A and B open
       398 and 394 ps after a rising crossing (2 ps earlier than with the
       xor gates), so ``window_lag_s`` is 198 ps and ``release_s`` 936 ps
   * - enable, before the state stages
     - tt / ss / ff
     - A length minus B length -1.1 to -1.2 / -1.2 to -1.3 / -0.8 to -1.0 ps
   * - enable
     - tt / ss / ff
     - B opens 3196 ps after A
   * - enable
     - tt
     - A and B repeat every 12.8 ns, with no window in the odd cycle
   * - enable
     - tt
     - three ``swallow`` edges move A by 1200 ps
   * - enable cases
     - tt, ff / ss
     - ``endet`` high at both lock points / low at both (see Alignment)

Enable current
--------------

The enable generator draws 2.77 mA from ``vdda`` at tt (``fall`` case, last
two reference cycles), against a share of 0.8 mA in the plan. By design it
holds these loads on ``vdda``:

.. list-table::
   :header-rows: 1

   * - Group
     - Count
     - Nominal current
   * - CML gates and latches at 100 uA (window decode and three window
       latches, three Gray latches, eight state retiming latches, the
       lock-phase master and slave)
     - 17
     - 1.7 mA
   * - Emitter-follower pairs at 50 uA a side (ring clock, ``d2``, ``d4``,
       ``d8``, lock-phase clock)
     - 5
     - 0.5 mA
   * - Follower pairs of the CML-to-CMOS converters
     - 6
     - 0.6 mA
   * - Lock-phase entry pair
     - 1
     - about 0.1 mA

The nominal sum is 2.9 mA. The Gray bits and the lock-phase stages (latches,
their followers and converters) take about 2.2 mA of it, so the share cannot
be reached while four bits are retimed in CML. This round changed no current
(three Gray latches replaced three xor gates and one follower moved from
``d16`` to ``d2``), and no reduction was tried. By count, halving the state
retiming slaves or the converter followers would save about 0.2 mA each, at
the cost of slower outputs at ss.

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

Operating point
---------------

``benches/enable_op.sp`` holds the enable generator alone with its inputs
driven by sources (the divider in its reset state 7, ``ckp`` 0.4 V above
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
- The lock-phase sample does not reach 50 ps of margin at every corner and
  code. The least margins are 66 ps at tt, 23 ps at ss (47 ps without pw 3,
  which locks with a slope of 0.43) and 29 ps at ff. The lock points of the
  codes span 95 ps over the corners (ff pw 1 latest, ss pw 3 earliest), so
  even a sample instant that did not move with the corner would leave at most
  about 50 ps, while every form we ran samples later at ss than at ff. A
  quadrature sample (ph2-ph6 beside ph0-ph4) or a sample instant taken from
  the pulse generator's own CML gate would need a port of the block.
- The lock points come from phase-transfer runs at a reference interval of
  about 2 ns, where the gate is narrower than at 6.4 ns, and a frequency
  offset moves them further (about 50 ps for 1%).
- Bit 3 is retimed 58 ps after ``d16`` settles at ss, against 101 ps at ff,
  because the RC that delays it is slower at ss.
- The current is 3.1 mA for the divider and 2.8 mA for the enable generator,
  against 4 mA and 0.8 mA in the plan (see Enable current). The ``vddd``
  current was not measured.
- The ``en`` pin and the odd-cycle absence of windows were not exercised by a
  dedicated testbench case.
- The sweep case takes about 5.6 CPU minutes at tt, over the 4 minutes the
  other cases keep to (3.7 for ``fall`` and ``rise``, 2.7 for the runt cases).
- The operating-point testbench (``enable_op.sp``) was not run again on the
  present netlist, and the standby one only at tt.
- The crossings (slow and cold, fast and hot at low supply) and mismatch have
  not been run.

Clock select by the lock phase (not in the design)
--------------------------------------------------

- An enable generator that inverts ph0/ph4 by its own lock-phase sample
  (a Gilbert XOR at 400 uA) for the divider and every retiming latch, with
  reset state 5, a release request through one gate pair, ``endet``
  sampling A's slot near the end of the step and a two-flop even sample,
  was built and run on the enable bench at tt, ss and ff (DR-65). A's ring
  interval sat from 200 ps before to 600 ps after the lock crossing at both
  lock points, with 133 to 172 ps of settled margin. The switch closed 6.9
  and 16.8 ps before A at ss pw 2 and pw 3, the lock-phase sample kept 13 ps
  at ss pw 3, and the block drew 3.9 mA. The divider's clamps were released
  with ``en`` low (0.85 uA at tt, DR-69).
- It is not taken yet. In the clean-clone sign-off run with it and the
  product logic in the deck, the tt main run gave 2.87 ps of lock drift
  against 2 ps (0.55 ns of capture margin), the tt slow tracking run at lock
  point 1 held none of the step in A, and a reading of the change found a
  runt on the selected clock, a dither that moves the windows with no slip
  and a late window that ``endet`` reads high (DR-73 to DR-75). The model
  bench's enable fit also stopped at ss with it, because en_a rose 858 ps
  after the fit deck's injection (en_a follows A's ring interval by about
  510 ps there) and its second B fell after the deck's end. The design is in
  the project's history.
- A second attempt holds the select from the release. A kit latch takes
  ``lock_phase`` only while the divider's ``rst`` is high and feeds the
  Gilbert cell (200 uA on 1.75 kohm) through an entry stage and a follower,
  so the selected clock never moves after the release and gets no runt
  (DR-73). A kit flop sets a sticky ``slip`` at the next ``injrep`` whenever
  ``lock_phase`` differs from the held select, until ``rst`` (DR-74), and
  ``endet`` is the AND of the late sample and a second CML flop that samples
  the window about 120 ps after the ``injrep`` fall, so a window one period
  late reads low (DR-75). The enable cases (``python3 -m aalu.enable``,
  schematic, worst code) at tt, ss and ff gave A's ring interval from
  200 ps before to 600 ps after the lock crossing at both lock points, 197
  to 202 ps from the release to A's opening, 133 to 172 ps from the release
  plus 0.4 ns to A's closing, the shortest selected clock half 178 to 182 ps,
  ``slip`` set by a sweep and a hop and clear at both lock points, no Gray,
  runt or window parity error, 64, 26 and 28 ps of lock-phase margin and
  4.25, 3.91 and 4.42 mA from vdda. The divider counted 16 and once 17
  after a swallow at every corner, and ph0/ph4 carried 15.6 fF a side at tt
  against 20.7 fF for the divider and the enable generator of the design.
- It is not taken yet. The ``enable.sp`` deck at ss stopped because its
  second B opened after the deck's end, as with the first attempt, a reset
  that falls before any injection keeps the power-up select and gives the
  first edge half a period early, the model's enable fit would stop at ss,
  and it has not run in the loop deck, which needs the selected clock on the
  divider, ``rst`` and ``slip`` on the enable generator and ``slip`` in the
  logic, whose aligner must release the reset after an injection. The design
  is in the project's history.
- A third attempt clears the select through the kit latch's reset pin until
  a flop marks an injection in the same reset, so a reset with no injection
  leaves the select low. A first form cleared it through an AND in the
  latch's data path, and at ss the rise case (reset falling 0.8 ns after
  the priming injection) kept the wrong select, with A a period late,
  ``endet`` low and ``slip`` set. The clear on the reset pin, off the data
  path, passes that case. The model's enable fit ran 2 ns longer with the
  reset 1 ns from the injections on either side and finished at every
  corner. The enable cases kept the second attempt's figures (close margin
  48, -17 and 65 ps at tt, ss and ff). In the loop deck with ``relock_logic``
  the ss lock drift was 2.60 ps and the tt bench stopped on the lane fixture
  (loop notes), so it is not taken. The design is in the project's history.
- The third form ran again in the loop deck with the speed-dithered TDC.
  A held the step at lock point 1 (1.14 of it at ss, 1.02 at ff) and D took
  the right sign there, but the ss lock drift was 2.49 ps against the
  design's 1.76 ps and the tt tracking runs stopped on the lane fixture
  at every code they tried (loop notes), so it is still not taken.
