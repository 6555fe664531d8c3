Architecture as built
=====================

The macro follows the plan of the design review: a four-stage npn13G2 CML
ring at 2.5 GHz, shorted across stage 0 once per 156.25 MHz reference cycle,
with a period-difference tracking loop that measures two-period windows A
(with the injection) and B (without) on one gated ring oscillator TDC. This
note records where the first transistor cut departs from that plan, and why.
Port orders and signal conventions are in ``doc/blocks.rst``.

Changes from the plan
---------------------

Ring fine tune
   A differential MOS pair on ``vtune`` has no headroom (the sg13_hv NMOS
   threshold is about 0.75 V with body effect at 1.0 V of ``vtune``). One hv
   NMOS with a 20 kohm rppd source resistor turns ``vtune`` into 8 to 38 uA.
   hv PMOS mirrors add that current to the signal-pair tails and subtract it
   from a fixed current for the cross-coupled tails, so the steered sum stays
   constant. The sign and range are still set by design, as DR-1 asks.

Injection switch and pulse widths
   The switch is an sg13_hv PMOS of 120 um by 0.4 um (about 55 ohm on)
   across 280 ohm loads, with matching dummies on stages 1 to 3. It pulls
   stage 0 towards the middle of its swing rather than resetting it. The
   phase response on transistors is therefore not the plan's exponential
   law. It repeats every half ring period, because the short acts the same
   on both output polarities, and each injection also advances the ring by a
   fixed step (21 ps at the narrowest pulse). The largest pull is 25 ps, so
   the ring holds lock while it runs between about 0 and 0.7% slow, and the
   period-difference null, where the pull cancels the fixed step, exists.
   The first 40 um switch pulled at most 19 ps against a 22 ps step, so that
   null did not exist. The pull is strongest for the narrowest pulse, which
   the loop runs use. The ring can lock at either of two phases half a ring
   period apart.

Pulse generator
   An npn13G2 collector cannot swing low enough to drive the hv switch's gate
   rail to rail from a CML stage on ``vdda``. The width is therefore set in
   the 1.2 V domain by three sg13_lv inverters with cap_cmim switched by
   ``pw[1:0]`` and a NAND gate, and only the final hv inverter runs on
   ``vdda``. ``inj_en`` and ``en`` are latched while ``refclk`` is low, so the
   logic never cuts a pulse. The ``ibias`` pin is kept for the interface but
   its current is unused.

Divider reset (DR-13)
   The divider has an ``arm`` input. With ``arm`` low it leaves reset as soon
   as ``rst`` falls, for the band search and pretune. With ``arm`` high it
   leaves reset on the first ``injrep`` edge after ``rst`` falls. The reset
   state is state 7 of 16.

Window parity (DR-14)
   The enable generator takes the logic clock ``clk78``, sampled on the
   falling edge of ``d16``, and opens windows only in the cycle that ends on
   the even edge. ``endet`` is updated only on even injections. A third
   retiming latch delays the windows by half a ring period to bring the
   injection towards the middle of window A.

TDC format
   The gated ring has seven stacked-inverter stages with gated header and
   footer devices and a hold latch per stage. A three-bit counter of kit
   flip-flops counts rising edges of stage 0. Each capture is the counter
   and the seven held stage levels, decoded to a count modulo 112. The held
   stage needs the stacked devices, so one count is about 41 ps at tt, not
   the planned 20 ps.

DAC filter
   The filter capacitor sits on ``vtune`` and is also the hold capacitor.
   The hold switch (hv transmission gate) is between the 20 kohm load
   resistor and ``vtune``, so in standby ``vtune`` sees only the tune
   transconductor's gate and the off switch.

Lane load
   One fixture stands for the four lane inputs of a phase pair: an npn13G2
   Nx=4 pair with its loads and tail at a quarter of their value, and
   400 um of route a side.

Loop start and bias fast start
   The CML latches have no unique operating point with the supplies up, so
   the loop deck starts from ``uic`` with the supplies stepped to 0.7 of
   their value and ramped over 1 ns, vtune preset on the filter capacitor,
   and stage 0 unbalanced. The bias block has a fast start: a small replica
   of its PTAT core pulls the mirror gate lines down until the core reaches
   its operating point, so the mirrors come up within 10 to 15 ns instead of
   about a microsecond. Details are in ``doc/notes/startup.rst``.

Known shortfalls of the first cut
---------------------------------

- The TDC captures are ready 1.9 ns (tt) and 1.5 ns (ss) before the odd
  reference edge, short of the 2 ns of DR-4.
- At ss, with the ring locked at the phase whose injection lands early in
  window A, the injection falls 89 ps into A and inside the ``endet``
  flip-flop's setup time, so ``endet`` reads low.
- The DAC pole is 3.4 MHz at tt but 2.4 MHz at ss and 4.7 MHz at ff.
- The phase buffers draw 21.6 mW against their 20 mW share, and the enable
  generator 0.78 mA against 0.5 mA.
- After the fast start the bias outputs still drift by up to 12% over the
  first 200 ns, because the kick sets the sum of the PTAT and CTAT shares
  and not each share.
