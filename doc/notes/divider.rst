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
and be wrong by one ring cycle at most. Each Gray bit is the exclusive OR of
two neighbouring divider outputs, formed in CML before any retiming:

.. list-table::
   :header-rows: 1

   * - Bit
     - CML function
   * - ``divstate0``
     - ``d2`` xor ``d4``
   * - ``divstate1``
     - ``d4`` xor ``d8``
   * - ``divstate2``
     - ``d8`` xor ``d16``
   * - ``divstate3``
     - ``d16``

The xor gates have the latch topology, with the ``d4``, ``d8`` and ``d16``
inputs on the lower level through emitter followers. Each bit is then retimed
by a latch pair on the falling ring edge, the same edge as the window decode,
so the ripple of the divider and the xor have one ring period to settle
and all four bits leave the CML domain on one ring edge. Only one bit changes
in each ring cycle. One period is enough at tt and ff but not at ss, where
``d16`` comes too late (see Design failures). The code is the Gray code of the binary count with
``d16`` as its top bit, so state 8 is the one entered as ``divclk`` rises, as
the logic's ring counter expects.

``divclk`` now comes from the retimed ``d16`` (the ``divstate3`` converter)
through a buffer, and ``divstate3`` through an equal buffer from the same
node. The two rise within 4 ps of each other. The ``even`` flop and the A/B
selection use the same retimed ``d16``.

``clk78`` is sampled on the falling edge of the retimed ``d16``. That is about
2.4 ring periods before A opens, and far from both ``clk78`` edges. The sample
(``even``) then holds for sixteen ring periods, which cover A and B of the
even cycle and no injection of the odd one. ``endet`` is ``en_a`` sampled on
the rising edge of ``injrep`` and is loaded only while ``even`` is high.

``lock_phase`` is the ring clock (``ckp``-``ckn``) sampled by the even
``injrep`` as it falls. ``injrep`` and ``even`` go through an AND and a NAND
gate in parallel into a CMOS-to-CML stage, whose output clocks a CML
master-slave flop with the ring clock as data. The master tracks the ring
clock while ``injrep`` is high and holds as it falls. At a lock point the
ring crosses zero as the switch lets go, which is where ``injrep`` falls, so
the sample is meant to fall a quarter period after that crossing, halfway
to the next one. It falls 69 ps after it at tt and 31 ps after it at ff. A hop of the lock point by half a ring period inverts the
sample. The stretch of about 80 ps in which ph0 and ph4 sit near zero lies
before the crossing, away from the sample. The flop holds its value through
the odd reference cycle, because its clock is gated off there.

Every CML-to-CMOS converter has emitter followers, a 0.73 V rppd drop
bypassed by cap_cmim, and an sg13_lv NMOS pair with a PMOS mirror on
``vddd``, followed by two kit inverters. There are six of them (window, four
state bits, lock phase). With ``en`` low the bias diode is shorted and the
converter and entry tails are cut. In ``benches/enable_off.sp`` (the block
alone, supplies ramped, ``en`` low, tt) it then draws 2.2 uA from ``vdda``
and 0.16 uA from ``vddd``, averaged from 5 to 6 ns.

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
     - 3.7 ps (ss 4.8 ps, ff 2.7 ps)
   * - Rising ``ckp``-``ckn`` crossing to ``en_a`` / ``en_b`` opening
     - 400 / 396 ps at tt (``enable.sp``, the model bench's enable fit).
       Before the state stages: 375 / 371 ps (ss 523 / 517 ps, ff 279 /
       276 ps)
   * - Rising ``ckp``-``ckn`` crossing to ``en_a`` / ``en_b`` closing
     - 409 / 406 ps at tt. Before: 384 / 381 ps (ss 509 / 504 ps, ff 304 /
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
     - 462 ps
     - 262 ps
     - 809 ps
   * - ss
     - injection before A (``endet`` low)
     - 145 ps (``endet`` low)
     -
   * - ff
     - 547 ps
     - 347 ps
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
     - ``clk78`` held high so every pulse is even, and 32 ``injrep`` pulses
       0.8125 ns apart, which step the injection through one ring period in
       12.5 ps steps. The flops take 32 more samples, 8 ps either side of each
       state change seen in the ``fall`` case.

The figures are defined as follows.

- A state sample is read 1 ns after the rising edge of its flop clock. The
  true state at that edge is 8 plus the whole ring periods since the last
  ``divclk`` rise, which is how the logic's ring counter reads ``divstate``.
  ``gray_errors`` counts samples more than one state from it, over the
  ``fall``, ``rise`` and ``sweep`` cases. ``gray_offsets`` is the number of
  samples scored and ``gray_largest_step_ps`` the largest gap between their
  positions in the divider cycle.
- ``lock_phase_fall`` and ``lock_phase_rise`` are read after the first and
  the second even injection after the release, which must agree.
- In the sweep, ``lock_phase`` is read before each next pulse. The flips are
  the injection phases, midway between two reads that differ, where the
  sample crosses a ring edge. ``lock_phase_margin_ps`` is the distance from
  either lock point's phase (0 and 200 ps) to the nearest flip.
- ``runt_errors`` counts the edges of ``divclk``, ``en_a``, ``en_b``,
  ``endet``, ``lock_phase`` and the four state bits that have no edge of the
  same sense within 200 ps in the clean run of the same lock point, in either
  direction, plus the state samples more than one state off and a changed
  lock phase. A mis-step moves an edge by at least a ring period.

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
     - tt
     - ``gray_errors`` 0 of 96 samples (64 in 100 ps steps of the divider
       cycle, 32 at 8 ps either side of each state change),
       ``gray_largest_step_ps`` 101 as measured at the flop clocks
   * - enable cases, ``fall`` and ``rise`` only
     - ss
     - ``gray_errors`` 8 of 64 (unmet, see the failures below)
   * - enable cases
     - ff
     - ``gray_errors`` 0 of 96, ``gray_largest_step_ps`` 100.7
   * - enable cases
     - tt / ss / ff
     - ``divclk`` rise to ``divstate3`` rise 3.7 / 4.8 / 2.7 ps
   * - enable cases
     - tt, ss, ff
     - ``lock_phase`` 0 at the falling-crossing lock point and 1 at the
       rising one
   * - enable cases
     - tt / ff
     - ``lock_phase`` flips at injection phases 131.25 and 331.25 ps /
       168.75 and 368.75 ps, ``lock_phase_margin_ps`` 68.75 / 31.25 (the
       sample lies 69 / 31 ps after the crossing that follows the release,
       against 100 ps for the middle); ss not run
   * - enable cases
     - tt
     - ``runt_errors`` 0 at both lock points, largest edge shift 41 ps
   * - enable cases, ``fall_runt`` only
     - ff
     - ``runt_errors`` 0, largest edge shift 33 ps
   * - enable
     - tt
     - model bench enable fit (``enable.sp``): A 808.4 ps, B 810.2 ps, A
       minus B -1.8 ps, injection 462 ps into A, ``endet`` high,
       ``lock_phase`` low, 2.77 mA; fitted ``window_lag_s`` 200 ps,
       ``release_s`` 937 ps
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
  retimed once more on the next falling edge. It has not been built.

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
- The Gray state reads 8 of 64 samples more than one state off at ss, because
  ``d16`` arrives about one ring period after its clock edge there (see the
  failures above).
- The lock-phase sample sits 69 ps after the crossing at tt and 31 ps after
  it at ff, early of the middle by 31 and 69 ps. The ff margin of 31 ps is
  too small, because the sample moves earlier at ff. Its margin was not
  measured at ss, and the runt cases were run at tt and for the falling
  crossing at ff only.
- The current is 3.1 mA for the divider and 2.8 mA for the enable generator,
  against 4 mA and 0.8 mA in the plan. The ``vddd`` current was not measured.
- The ``en`` pin and the odd-cycle absence of windows were not exercised by a
  dedicated testbench case.
- The sweep case takes about 5.6 CPU minutes at tt, over the 4 minutes the
  other cases keep to (3.7 for ``fall`` and ``rise``, 2.7 for the runt cases).
- The crossings (slow and cold, fast and hot at low supply) and mismatch have
  not been run.
