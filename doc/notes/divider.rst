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

``clk78`` is sampled on the falling edge of ``d16``. That is about three and
a half ring periods before A opens, and far from both ``clk78`` edges. The sample
(``even``) then holds for sixteen ring periods, which cover A and B of the
even cycle and no injection of the odd one. ``endet`` is ``en_a`` sampled on
the rising edge of ``injrep`` and is loaded only while ``even`` is high.

The CML-to-CMOS converter has emitter followers, a 0.73 V rppd drop bypassed
by cap_cmim, and an sg13_lv NMOS pair with a PMOS mirror on ``vddd``,
followed by two kit inverters.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value (schematic, tt unless noted)
   * - Divider load on ``ckp`` / ``ckn``
     - 11.1 fF a side (12.2 fF ss, 9.9 fF ff), large-signal
   * - Enable load on ``ckp`` / ``ckn``
     - 3.0 fF a side (3.5 fF ss, 2.6 fF ff)
   * - ``d2`` .. ``d16``
     - CML, high at ``vdda``, 0.32 to 0.35 V swing a side
   * - ``en_a``, ``en_b``, ``divclk``, ``endet``
     - rail-to-rail on ``vddd``
   * - Rising ``ckp``-``ckn`` crossing to ``en_a`` / ``en_b`` opening
     - 375 / 371 ps (ss 523 / 517 ps, ff 279 / 276 ps)
   * - Rising ``ckp``-``ckn`` crossing to ``en_a`` / ``en_b`` closing
     - 384 / 381 ps (ss 509 / 504 ps, ff 304 / 302 ps)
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
90 ps before a falling or a rising crossing of ``ckp``-``ckn``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling crossing
     - Rising crossing
     - A length
   * - tt
     - 213 ps
     - 413 ps
     - 809 ps
   * - ss
     - 89 ps (``endet`` low)
     - 289 ps
     - 786 ps
   * - ff
     - 693 ps
     - 493 ps
     - 825 ps

The spread has three parts. The lock phase moves the injection by half a ring
period. The CMOS window path is 150 ps slower at ss and 100 ps faster at ff.
At ff the release path is short enough that the run flop takes the earlier
ring edge, which moves A by a whole ring period. At ss the falling-crossing
case puts the injection 89 ps into A, inside the setup time of the ``endet``
flop, so ``endet`` reads low there. A stored swallow offset found at a given
corner and temperature stays valid only while the release path does not cross
a ring edge.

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
   * - enable
     - tt / ss / ff
     - 0.78 / 0.76 / 0.78 mA from ``vdda``, plus 0.1 mA ``ibias``
   * - enable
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
   * - enable
     - tt, ss, ff
     - ``endet`` high with the injection inside A, except the ss case above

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

Limits
------

- The testbench clock is an ideal-timed CML stage. The ring stalls stage 0
  near a crossing during each injection, and that stall is not modelled here.
  It must be checked in the loop deck, together with the ring phase at which
  the injection locks.
- The current is 3.1 mA for the divider and 0.8 mA for the enable generator,
  against 4 mA and 0.5 mA in the plan. The ``vddd`` current was not measured.
- The ``en`` pin and the odd-cycle absence of windows were not exercised by a
  dedicated testbench case.
- The crossings (slow and cold, fast and hot at low supply) and mismatch have
  not been run.
