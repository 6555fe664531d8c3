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
the placement below is set once for both. The select is loaded only while
``rst`` holds the divider and is held from the release on, so the clock of
a running divider never changes its sense.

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

``endet`` reads whether the injection sits in window A's ring interval, from
two samples that must both be high. The late sample takes the slot, which is
the window signal half a ring period ahead of its delay latch (the output of
the retiming pair, which leads A's ring interval by exactly 200 ps), ANDed
with the retimed ``d16`` low. A CML master-slave flop samples it on the fall
of ``injrep`` stretched by a chain of three kit buffers and an OR and a NOR,
215 to 464 ps after the ``injrep`` fall over the corners. The slot leads A's
ring interval by 200 ps and its gate adds 105 to 180 ps, so the sample reads
A's interval 310 to 484 ps after the fall, near the end of the injection's
step, and is low for the window one ring period earlier, whose interval ends
before the step settles. The early sample takes the CML window itself (the
delay latch's output) in a second master-slave flop on the lock-phase clock,
about 120 ps after the ``injrep`` fall. There A has been open for about
200 ps, while a window one ring period late opens about 200 ps later, so
the early sample is low for it. A CML AND of the two slaves goes to CMOS
through one converter. Both samples are taken at every injection, odd or
even.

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

The same sample, held, selects the clock. A kit latch with a clear
(sg13g2_dlhrq_1) is transparent to ``lock_phase`` while ``rst`` is high and
holds the last sample as ``rst`` falls. A kit flop (``seen``), set at the
``injrep`` rise and cleared while ``rst`` is low or ``en`` is low, marks an
injection in the present reset, and until it is set the latch is held clear.
A reset that falls before any injection therefore leaves the select low
rather than at the lock-phase flop's power-up state, and a ring at the other
lock point then sets ``slip``. The clear is the OR of ``seen`` and the
inverted ``rst``, so it lets go as ``rst`` falls, before ``seen`` clears, and
it stays off the data path. A CMOS-to-CML entry stage and a follower bring the
held value to the lower pair of a Gilbert cell at 200 uA on 1.75 kohm loads,
whose upper quad takes the ring clock. Its output, ``divckp``/``divckn``,
drives the divider and the enable generator's own clock follower. The
lock-phase flop alone keeps the plain ring clock. While ``rst`` is high the
select may change at any time and put a runt on the selected clock, but the
divider is clamped and its run flop sees no request then. Once the divider
runs, the select does not move, so a hop of the ring neither inverts the
clock nor adds half a count.

``slip`` reports a hop instead. A kit flop, clocked at every ``injrep`` rise
by the stretched ``injrep`` of the ``endet`` sampler, sets when the
``lock_phase`` left by the previous injection differs from the held select,
and keeps itself set through an OR gate until ``rst`` clears it. A phase
that flips at the odd injection and back at the even one is therefore still
seen, however seldom the logic reads.

The sample must fall near the middle between two crossings of ph0-ph4 at the
lock point of every width code. That lock point moves with the code and the
corner, and the sample instant moves with the corner. See the lock-phase
figures under Results.

Every CML-to-CMOS converter has emitter followers, a 0.73 V rppd drop
bypassed by cap_cmim, and an sg13_lv NMOS pair with a PMOS mirror on
``vddd``, followed by two kit inverters. There are seven of them (window, four
state bits, lock phase, ``endet``). With ``en`` low the bias diode is shorted and the
converter and entry tails are cut. In ``benches/enable_off.sp`` (the block
alone, supplies ramped, ``en`` low, ``rst`` high, tt) it then draws
2.8 uA from ``vdda`` and 0.17 uA from ``vddd``, averaged from 5 to
6 ns.

Interfaces
----------

Against the design with one fixed ring edge, the enable generator gains the
input ``rst`` (the divider's reset, which loads the select) and three
outputs: ``slip`` and the selected clock ``divckp``/``divckn``, which the
divider takes on its clock pins. The divider's ports are unchanged.

.. list-table::
   :header-rows: 1

   * - Block
     - Port order
   * - divider
     - ``ckp ckn swallow rst arm injrep ibias en d2p d2n d4p d4n d8p d8n d16p
       d16n vdda vddd vss``, with ``ckp ckn`` on the enable generator's
       ``divckp divckn``
   * - enable
     - ``d2p d2n d4p d4n d8p d8n d16p d16n ckp ckn clk78 injrep rst ibias en
       en_a en_b divclk endet divstate0 divstate1 divstate2 divstate3
       lock_phase slip divckp divckn vdda vddd vss``, with ``ckp ckn`` on
       ph0/ph4

.. list-table::
   :header-rows: 1

   * - Item
     - Value (schematic, tt unless noted)
   * - Enable load on ``ckp`` / ``ckn`` (ph0/ph4), the whole load of both
       blocks on the ring clock
     - 15.6 fF a side, large-signal (``divider.sp``, tt; 16.7 at
       ss, 14.4 at ff): the clock select's upper quad and the lock-phase
       master, against 20.7 fF for both blocks in the fixed-edge form
   * - Divider load on ``divckp`` / ``divckn``
     - 10.5 fF a side, large-signal (``divider.sp``, tt)
   * - ``d2`` .. ``d16``, ``divckp`` / ``divckn``
     - CML, high at ``vdda``, 0.32 to 0.35 V swing a side
   * - ``en_a``, ``en_b``, ``divclk``, ``endet``, ``divstate0`` ..
       ``divstate3``, ``lock_phase``, ``slip``, ``rst``
     - rail-to-rail on ``vddd``
   * - ``divclk`` rise to ``divstate3`` rise
     - 3.6 ps (ss 4.8 ps, ff 2.8 ps)
   * - Ring crossing that times A to ``en_a`` opening
     - 445 / 601 / 335 ps at tt / ss / ff (``fall`` and ``rise`` cases), 391 / 506 / 308 ps with
       the first form's 400 uA select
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
fall, when that comes before the lock-phase sample (about 90 to 130 ps after
the fall), and the crossing half a period earlier otherwise (ss pw 3). All
times below are from the lock crossing, from the ``fall`` case. The ``rise``
case gives the same times to within 0.2 ps (schematic).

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
     - +219 ps
     - +224 ps
     - +215 ps
   * - Early ``endet`` sample (lock-phase clock's fall at the flop)
     - +118 ps
     - +190 ps
     - +73 ps
   * - Rise of A's CML window ahead of it
     - -80 ps
     - -42 ps
     - -108 ps
   * - Late ``endet`` sample (stretched ``injrep`` fall at the flop)
     - +317 ps
     - +470 ps
     - +218 ps
   * - End of ``endet``'s slot (A's ring interval less 200 ps, plus the gate)
     - +551 ps
     - +601 ps
     - +516 ps

The switch closes one conduction width before its release, and the release
follows the ``injrep`` fall by 21, 9 and 34 ps at tt, ss and ff (the pulse
generator testbench's worst code). The step is complete 400 ps after the
release, and the interval from the release to that point must lie inside
A's ring interval. For each code with a lock point the testbench moves the
case's figures by the code's lock point and ``injrep`` width and prints:

- ``release_margin`` from the opening of A's ring interval to the switch's
  release, and ``settled_margin`` from the release plus 400 ps to the
  closing of A's ring interval, which must both be positive;
- ``close_margin`` from the opening of A's ring interval to the switch's
  closing, which shows how much of the conduction itself A holds;
- ``release_setup_margin`` and ``release_hold_margin`` from the release
  request to the clock edge that takes it and to the one before;
- ``endet_late_margin`` from the late ``endet`` sample to the end of the
  slot, and ``endet_early_margin`` from the end of the slot one ring period
  earlier to that sample;
- ``endet_open_margin`` from the rise of A's CML window to the early
  ``endet`` sample, and ``endet_next_margin`` from that sample to the rise of
  a window one ring period late.

Each figure is also printed for each lock point (``fall_`` and ``rise_``
names, worst code).

.. list-table:: Margins of each code, ps: release, settled (closing), release setup / hold, endet late / early, endet open / next
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - pw 0
     - 197, 203 (82), 234 / 166, 263 / 137, 169 / 231
     - 202, 198 (35), 244 / 157, 165 / 235, 198 / 202
     - no lock point
   * - pw 1
     - 211, 189 (60), 256 / 144, 249 / 151, 183 / 217
     - 224, 176 (16), 263 / 137, 143 / 257, 219 / 181
     - 197, 203 (94), 248 / 152, 326 / 74, 153 / 247
   * - pw 2
     - 232, 168 (48), 269 / 131, 228 / 172, 204 / 196
     - 243, 157 (-7), 286 / 114, 124 / 276, 239 / 161
     - 220, 180 (86), 257 / 143, 304 / 96, 176 / 224
   * - pw 3
     - no lock point
     - 267, 133 (-17), 296 / 104, 100 / 300, 263 / 137
     - 228, 172 (65), 278 / 123, 295 / 105, 184 / 216

The margins at the two ends of the step add to 400 ps whatever the edge,
because A's ring interval is two ring periods between crossings of ph0-ph4,
which lie on a 200 ps grid against the lock crossing. The interval that opens
200 ps before the lock crossing leaves about 200 ps at the release and about
170 ps after the step has settled. The switch's closing falls before A at
ss for the widest codes (``close_margin``), which is outside the step as the
release defines it.

The loop bench can start aligned by holding ``rst`` with ``arm`` high while
injections run and letting it fall at least 1 ns before an ``injrep`` pulse
and at least 0.8 ns after the previous one, so that the held select has
taken that injection's lock phase. The windows are then in place from the
first even injection after the releasing one, with no swallow.

State and lock-phase testbench
------------------------------

``benches/enable_cases.sp`` holds the divider and the enable generator behind
the same ring-clock stand-in as ``benches/enable.sp`` (a 2 mA pair on 170 ohm
loads), with the TDC and logic input loads. Its driver ``aalu/enable.py``
(``python3 -m aalu.enable --corner NAME``) writes the stimulus for each case,
runs six cases on two cores and prints the figures. The ring clock inputs are
PWL sources with the edges of the ``enable.sp`` pulse sources, so the
crossings of ``ckp``-``ckn`` fall 22 ps after every multiple of 200 ps. The
divider is released by the first ``injrep`` pulse after the reset falls, with
``arm`` high. One pulse 2 ns before the releasing one sets the lock phase, as the
injections before the release do in the loop, and the reset falls 1 ns
after it. Every pulse has the track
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
   * - ``hop``
     - as ``fall`` with no state samples, and every ring crossing from 2 ns
       after the second injection on comes half a ring period late, so the
       ring moves to the other lock point while the divider runs

The figures are defined as follows.

- A state sample is read 1 ns after the rising edge of its flop clock. The
  true state at that edge is 8 plus the whole ring periods since the last
  ``divclk`` rise, which is how the logic's ring counter reads ``divstate``.
  ``gray_errors`` counts samples more than one state from it, over the
  ``fall``, ``rise`` and ``sweep`` cases. The sweep moves the lock phase but
  not the held select, so every sweep sample is scored. ``gray_offsets`` is
  the number of samples scored and ``gray_largest_step_ps`` the largest gap between their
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
- ``slip_fall``, ``slip_rise``, ``slip_sweep`` and ``slip_hop`` are ``slip``
  at the end of each case. It must stay low at a fixed lock point and be set
  where the lock phase has changed after the release.
  ``lock_phase_hop_before`` and ``lock_phase_hop_after`` are read after the
  first and the last injection of the hop case, and
  ``select_shortest_half_ps`` is the shortest time between two crossings of
  the selected clock after the release, over every case run. A runt from a
  change of the select would show as a few tens of picoseconds.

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
two processes): 1902, 1891 and 2439 CPU seconds at tt, ss and ff, on a
shared machine, on the netlist as it stands. The tt cases with the select's
first clear (Design failures) gave the same figures to within 0.01 ps.

.. list-table::
   :header-rows: 1

   * - Figure (enable cases)
     - tt
     - ss
     - ff
   * - A's ring interval from the lock crossing, ``fall`` / ``rise``
     - -200 to +600 ps
     - -200 to +600 ps
     - -200 to +600 ps
   * - ``release_margin_ps``, worst code
     - 197.3 (pw 0)
     - 202.4 (pw 0)
     - 197.4 (pw 1)
   * - ``settled_margin_ps``, worst code
     - 168.4 (pw 2)
     - 132.8 (pw 3)
     - 172.0 (pw 3)
   * - ``close_margin_ps``, worst code
     - 47.6 (pw 2)
     - -16.8 (pw 3)
     - 65.0 (pw 3)
   * - ``release_setup_margin_ps`` / ``release_hold_margin_ps``
     - 233.9 / 131.2
     - 243.5 / 104.5
     - 248.3 / 122.5
   * - ``endet_late_margin_ps`` / ``endet_early_margin_ps``
     - 226.6 / 139.0
     - 96.4 / 238.8
     - 294.8 / 74.5
   * - ``endet_open_margin_ps`` / ``endet_next_margin_ps``
     - 169.3 / 196.4
     - 197.9 / 137.2
     - 153.4 / 215.9
   * - ``endet`` after the even injections, ``fall`` / ``rise``
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - ``slip`` at the end of ``fall`` / ``rise``
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``slip`` at the end of ``sweep`` / ``hop``
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - ``lock_phase`` before / after the hop
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - ``select_shortest_half_ps`` (selected clock after the release, every case)
     - 180
     - 178
     - 182
   * - ``window_parity_errors``
     - 0
     - 0
     - 0
   * - ``even_sample_margin_ps``
     - 2157
     - 2285
     - 2063
   * - ``gray_errors`` (samples scored)
     - 0 (96)
     - 0 (96)
     - 0 (96)
   * - ``gray_largest_step_ps``
     - 100.7
     - 101.2
     - 100.8
   * - ``retime_margin0_ps`` to ``retime_margin3_ps``
     - 100, 191, 149, 190
     - 136, 136, 133, 75
     - 76, 146, 70, 103
   * - ``divclk`` rise to ``divstate3`` rise
     - 3.6 ps
     - 4.8 ps
     - 2.8 ps
   * - ``lock_phase`` at the falling / rising crossing lock point
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - ``lock_phase`` sample after the ``injrep`` fall
     - 88.1 and 88.1
     - 116.0 and 116.0
     - 64.6 and 65.3
   * - ``lock_phase_margin_pwN_ps``, pw 0 / 1 / 2 / 3
     - 64.4 / 78.2 / 98.7 / no lock point
     - 90.6 / 69.1 / 49.9 / 25.8
     - no lock point / 28.0 / 50.3 / 58.6
   * - ``runt_errors``, largest edge shift
     - 0.0, 43.0
     - 0.0, 52.1
     - 0.0, 41.4
   * - ``vdda`` current (``fall``, last two reference cycles), plus 0.1 mA ``ibias``
     - 4.25 mA
     - 3.91 mA
     - 4.42 mA

At ss the lock-phase sample falls 116 ps after the ``injrep`` fall, against
128 ps in the first form, because its clock follower now runs at 100 uA a
side for the two flops it carries. That leaves pw 3 26 ps from its lock
point, against 13 ps before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
   * - divider (``arm`` high, ``rst`` falling at 2.5 ns, a ``swallow`` edge
       at 24 ns, 40 ns)
     - tt / ss / ff
     - 16 ring periods per ``d16`` period and 17 once after the ``swallow``
       edge at every corner; first ``d2`` edge 999 / 1394 / 1000 ps and
       first ``d16`` rise 2070 / 2556 / 2009 ps after the releasing
       ``injrep`` rise; 3.07 / 2.88 / 3.17 mA from ``vdda``, plus 0.1 mA
       ``ibias``. Large-signal load of the divider on ``divckp`` /
       ``divckn`` 10.5 / 12.4 / 8.8 fF a side, and of the enable generator
       on ph0/ph4 15.6 / 16.7 / 14.4 fF a side
   * - divider (``arm`` high, no ``swallow``, 30 ns)
     - tt
     - first ``d16`` rise 2071 and 2072 ps after the releasing ``injrep``
       rise for ``rst`` falling at 5.8 ns and at 11.0 ns, each after an
       injection that loads the select. With ``rst`` falling at 3.0 ns,
       before the first injection, the select kept the lock phase's
       power-up value and the first rise came 1870 ps after, half a period
       earlier, so the reset must fall after an injection. The decks' later
       edge measures fall after their ends, so these figures were read from
       the logs. These runs came before the select's clear, which this
       bench has not run
   * - divider with ``en`` low and ``rst`` held high (16 ns)
     - tt
     - 0.84 uA from ``vdda`` from 3.2 to 16 ns, against 0.29 mA with the
       clamps driven by the reset alone, read from the log because the
       deck's edge measures find no edge
   * - enable (``enable.sp``, the model bench's enable fit, run alone, with
       the reset falling 1 ns after the priming pulse and 1 ns before the
       releasing injection, and the deck 2 ns longer than before)
     - tt / ss / ff
     - tt: A 806.1 ps, B 805.6 ps, A minus B +0.5 ps, B opens 3200.9 ps
       after A, A and B repeat every 12.8 ns, ``injrep`` rises 378 ps
       before ``en_a`` opens, ``endet`` high, ``lock_phase`` low, 4.25 mA.
       ss: A 783.6 ps, B 785.3 ps, A minus B -1.7 ps, B 3198.1 ps after A,
       12.8 ns, ``injrep`` 908 ps before ``en_a``, ``endet`` low, 3.91 mA.
       ff: A 825.5 ps, B 824.7 ps, A minus B +0.8 ps, B 3201.2 ps after A,
       12.8 ns, ``injrep`` 284 ps before ``en_a``, ``endet`` high, 4.42 mA.
       The deck's injection comes at the same time at every corner, and at
       ss it falls about 300 ps ahead of A's ring interval, so the
       two-sided ``endet`` reads that window low. The fit completes at all
       three corners.
   * - enable, three ``swallow`` edges before the measured A
     - tt
     - A opens 1200.8 ps later than with no ``swallow`` (31.269 against
       30.068 ns), and ``endet`` reads low for it. The deck's second-B
       measure falls after its end in this run, so the figures were read
       from its log
   * - enable with ``en`` low (``enable_off.sp``)
     - tt
     - 2.8 uA from ``vdda`` and 0.17 uA from ``vddd``, 5 to 6 ns

Enable current
--------------

The enable generator draws 4.25, 3.91 and 4.42 mA from
``vdda`` at tt, ss and ff (``fall`` case, last two reference cycles), against
a share of 0.8 mA in the plan. By design it holds these loads on ``vdda``:

.. list-table::
   :header-rows: 1

   * - Group
     - Count
     - Nominal current
   * - CML gates and latches at 100 uA (window decode and three window
       latches, three Gray latches, eight state retiming latches, the
       lock-phase master and slave, the ``endet`` slot gate, the two
       ``endet`` flops and their AND)
     - 23
     - 2.3 mA
   * - Clock select
     - 1
     - 0.2 mA
   * - Emitter-follower pairs at 50 uA a side (selected clock, ``d2``, ``d4``,
       ``d8``, held select, retimed ``d16``, ``endet`` clock, early ``endet``
       sample)
     - 8
     - 0.8 mA
   * - Lock-phase clock follower at 100 uA a side, which carries two flops
     - 1
     - 0.2 mA
   * - Follower pairs of the CML-to-CMOS converters
     - 7
     - 0.7 mA
   * - Entry pairs (lock-phase and ``endet`` clocks, held select)
     - 3
     - about 0.3 mA

The nominal sum is 4.5 mA. Against the first form of the clock select
(3.87 mA at tt) the select runs at half its current, and the held select's
entry, the early ``endet`` sample and the faster lock-phase clock follower
add about 0.6 mA. No reduction was tried. By count, halving the state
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
  (``close_margin`` -7 ps at pw 2 and -17 ps at pw 3 in the first form),
  because the interval can only start on the 200 ps grid of ph0-ph4
  crossings (see Window placement). The step starts at the release, which A
  holds with about 200 ps to spare, so only the conduction itself begins
  outside A.
- In the first form the lock-phase sample drove the select directly. A
  change of ``lock_phase`` while the divider ran, which comes within 13 to
  28 ps of a ring edge at the worst codes, inverted the clock of the divider
  and of every retiming latch with no retiming and could leave a runt on it.
  Each change also added half a count, so a phase that flipped at the odd
  injection and back at the even one moved the windows while the logic,
  reading ``lock_phase`` at even injections, saw no slip. The select is now
  a latch that takes ``lock_phase`` only while ``rst`` is high, and ``slip``
  holds any later difference until ``rst``.
- In the first form ``endet`` was the late sample alone, which also reads a
  window one ring period late as high, so a late A passed the aligner's
  check. The early sample of the CML window on the lock-phase clock now
  reads such a window low.
- The first netlist of the held select named its inverted output ``selb``,
  the node of the B-window select gate. The two outputs fought at 0.36 V,
  the select pair sat balanced, and the selected clock carried no swing
  (tt, ``fall``). The held select's nodes are now named ``held`` and
  ``heldb``.
- The first form's select ran at 400 uA on 0.88 kohm. At 200 uA on
  1.75 kohm the load on ph0/ph4 fell only from 15.9 to 15.6 fF a side (tt,
  ``divider.sp``), because the junction capacitance of the quad and of the
  lock-phase master, not the quad's stored charge, sets it. The slower
  select moved ``en_a`` from 391, 506 and 308 ps after its ring crossing to
  445, 601 and 335 ps at tt, ss and ff, and changed no margin of the enable
  cases by more than a few picoseconds. The half current is kept for the
  0.2 mA it saves.
- With the reset falling 0.3 ns after the priming pulse, as in the first
  form's testbench, the priming pulse's lock phase had not yet reached the
  held select at the ``rise`` lock point. The divider ran on the clock of the
  other lock point, A's ring interval opened at the lock crossing instead of
  200 ps before it, ``endet`` read low and ``slip`` was set (tt). The reset
  now falls 1 ns after the priming pulse.
- The select's clear was first an AND of ``lock_phase`` and ``seen`` ahead of
  a plain latch. At ss the AND's delay held back the priming pulse's lock
  phase past the reset's fall in the ``rise`` case, where the reset falls
  0.8 ns after that pulse. The divider ran on the other lock point's clock,
  A's ring interval opened at the lock crossing (0 to 800 ps), ``endet``
  read low and ``slip`` was set, and ``runt_errors`` read 1. tt passed in
  that form with the figures of the table. The clear now acts on the
  latch's reset pin, off the data path, and the ss ``rise`` case places A
  from -200 to +600 ps again.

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
- A placement finer than 200 ps, which would also hold the conduction of the
  widest codes at ss inside A, needs a quadrature phase at the block.
- The lock-phase sample does not reach 50 ps of margin at every corner and
  code (64 ps at tt, 26 ps at ss for pw 3 with 91 ps for the track code pw 0, and 28 ps at ff for the track code pw 1). The lock points of the codes span 95 ps over the corners,
  so even a sample instant that did not move with the corner would leave at
  most about 50 ps. The sample also loads the select, so a wrong sample at
  the release moves A by half a ring period. ``endet`` then reads low and
  ``slip`` is set at the next injection whose sample differs.
- The lock points come from phase-transfer runs at a reference interval of
  about 2 ns, where the gate is narrower than at 6.4 ns, and a frequency
  offset moves them further (about 50 ps for 1%).
- After a hop the windows stay half a ring period off until the logic
  raises ``rst`` and releases again. The loop deck has not shown a hop.
- The clock select and the lock-phase master load ph0/ph4 with 15.6 fF a
  side at tt (16.7 fF at ss), against 20.7 fF for the divider and the enable generator of the
  fixed-edge form (11.3 and 9.4 fF, ``divider.sp`` on that netlist, tt), but
  the imbalance against buffers 1 to 3 (DR-67) stays. A follower ahead of the quad does not fit
  the 2.5 V stack with the select pair below it. Static NMOS switches in
  the select's tails, in place of that pair, would leave room for one.
- The model's enable fit takes the windows at ss from an injection that is
  not at an ss lock point (``endet`` low, injection 908 ps ahead of
  ``en_a``), so the model's ss window placement and release come from that
  placement, not from the ``fall`` and ``rise`` cases.
- The current is 3.07 mA for the divider and 4.25 mA for the
  enable generator at tt, against 4 mA and 0.8 mA in the plan (see Enable
  current). The ``vddd`` current was not measured.
- In the loop deck (loop notes) A held 1.12 and 1.18 of the injection's
  step in the ss tracking runs at lock points 0 and 1 and 1.02 in the ff
  fast run, but no main run has shown ``correction_share``, because its
  step stayed under 10 ps. The ss main run missed the lock row (2.60 ps,
  ff 1.28 ps) and the tt bench stopped on the lane fixture.
- The operating-point testbench (``enable_op.sp``) was not run on the
  present netlist, and the standby one only at tt.
- The crossings (slow and cold, fast and hot at low supply) and mismatch have
  not been run.

Earlier forms
-------------

Window timing from one fixed ring edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The divider and the retiming latches ran on ph0/ph4 directly, from the
  reset state 7, and ``endet`` was ``en_a`` sampled at the ``injrep`` rise.
  The ``injrep`` rise fell 466 and 266 ps into the ``en_a`` pulse at the
  falling- and rising-crossing lock points at tt (549 and 349 ps at ff), and
  at ss the falling-crossing case put the injection before A with ``endet``
  low (``enable_cases.sp``, schematic). A's ring interval ends about 400 ps
  before ``en_a`` falls, so at one lock point the step fell after it. In the
  loop runs every fast tracking run locked at lock point 1 with the injection
  537 to 626 ps into ``en_a``, A held none of the step and D read zero. The
  divider drew 3.07 mA, the enable generator 2.77 mA at tt, and the two
  loaded ph0/ph4 with 11.3 and 9.4 fF a side (``divider.sp`` on that
  netlist, tt, run again beside this form).
  This form is in the project's history.

Clock select by the lock phase, first form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The same clock select at 400 uA on 0.88 kohm, with its lower pair driven
  by the lock-phase slave through a follower at every injection, and
  ``endet`` from the late sample alone. On the enable testbench A's ring
  interval sat from 200 ps before to 600 ps after the lock crossing at both
  lock points at tt, ss and ff, ``settled_margin`` was 168, 133 and 172 ps
  and ``close_margin`` 48, -17 and 65 ps (worst codes), and the lock-phase
  margin 64, 13 and 28 ps. It drew 3.87, 3.58 and 4.01 mA and loaded
  ph0/ph4 with 15.9 fF a side (tt).
- It was not taken. In the clean-clone sign-off run with it and the product
  logic in the deck, the tt main run gave 2.87 ps of lock drift against 2 ps
  (0.55 ns of capture margin), and the tt slow tracking run at lock point 1
  held none of the step in A. A reading of the change found a runt on the
  selected clock, a dither that moves the windows with no slip, and a late
  window that ``endet`` reads high (DR-73 to DR-75, see Design failures). The
  model bench's enable fit also stopped at ss, because ``en_a`` rose 858 ps
  after the fit deck's injection (``en_a`` follows A's ring interval by about
  510 ps there) and its second B fell after the deck's end.

Select held from the release without its clear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The present form without the select's clear met the same enable cases at
  tt, ss and ff, but was not taken. The model's enable fit stopped at ss
  because the second B of its deck opened after the deck's end, a reset
  that fell before any injection kept the lock-phase flop's power-up value
  as the select, and the loop deck and the logic did not yet connect
  ``rst``, ``slip`` and the selected clock. The fit's deck now runs 2 ns
  longer with the reset 1 ns from the injections either side, the select is
  cleared until an injection in the same reset, and the loop deck carries
  every connection, with the reset falling one logic cycle after the
  injections start (loop notes, third attempt).
