Ring oscillator and phase buffers
=================================

Design
------

The ring has four differential npn13G2 stages on rppd loads (about 280 ohm a
side). Each stage has a signal pair (Nx=2) and a cross-coupled pair (Nx=1)
into the same loads. The signal pair carries a fixed 1.29 mA from the
reference mirror plus a steered share, and the cross-coupled pair carries the
rest of a constant 87 uA. Stage 0 takes stage 3's outputs crossed, so the
ring closes with one inversion and each stage delays by 45 degrees (49.9 ps at
2.5 GHz).

Fine tuning uses a single hv NMOS transconductor. Its gate is the only
device on ``vtune``, and its rppd source resistor (about 20 kohm) sets a
current that rises from 8 uA at 1.0 V to 38 uA at 2.0 V. Two hv PMOS mirrors
copy that current. One copy feeds the diode of the signal-side tails, and the
other is subtracted from a fixed current of about 67 uA to make the diode current of the
cross-side tails. The sum of the two tails is therefore constant, and a higher
``vtune`` moves current from the cross-coupled pairs into the signal pairs,
which raises the frequency.

We did not use a differential MOS pair on ``vtune``. The hv NMOS threshold is
about 0.75 V with body effect, so at 1.0 V the common source sits too low for
any tail, and an hv PMOS pair runs out of headroom at ss.

Every ring node carries the following loads.

- A 6-bit binary bank of cap_cmim units (1.42 um square, about 3.25 fF) with
  sg13_lv switches of 0.6 um a unit. A set band bit switches its capacitors
  out through a local inverter, so a higher code gives a higher frequency.
- A fixed cap_cmim of 3.2 um square (about 15 fF) that, with the switch
  junctions, places the top band.
- One hv PMOS switch (W=120u, L=0.4u, ng=24). On stage 0 its gate is
  ``inj_b``, and on stages 1 to 3 the gate sits at ``vdda``.
- One phase-buffer input pair (Nx=4) and 250 um of route (cparasitic, 25 fF).

Stage 0's fixed tail has an sg13_hv PMOS (W = 20 um, L = 0.45 um) from
``vdda`` to its emitter, with the gate on ``inj_b``. While the switch is on it
lifts that emitter and cuts the tail current, so the switch empties the stage
instead of fighting it. Stages 1 to 3 carry the same PMOS with the gate at
``vdda``. It loads no ring node. Its design and the phase transfer it gives
are in the injection notes.

From the stage delay (0.69 R C) the effective node capacitance is about
175 fF in band 63 and 355 fF in band 0 at tt. This is an estimate, not an AC
measurement.

``en`` low grounds the ``ibias`` diode and opens the tune transconductor, and
the ring then draws no current. The ``ibias`` pin sits at 0.97 V with 100 uA.

The phase buffers are npn13G2 pairs (Nx=4, about 1.9 mA) on 165 ohm rppd
loads. ``phK`` follows ring node K in the order s0p, s1p, s2p, s3p, s0n, and
so on. The pairs ph1/ph5, ph2/ph6 and ph3/ph7 each carry a divider stand-in
inside the block, an npn13G2 pair (Nx=1) with its own 0.4 mA tail. The
testbenches put the same stand-in on ph0/ph4 in place of the divider. Each
output pair is loaded by ``lane_load``, which stands for four sampler clock
inputs and 400 um of route a side.

Testbenches
-----------

- ``benches/ring_free.sp`` runs one band and vtune (``fits.ring_free``). It
  prints the ring and buffered frequency, swings, supply currents, the stage,
  buffer and phase delays, the largest base-collector forward bias and the
  least tail Vce.
- ``benches/ring_sweep.sp`` is driven by ``aalu/fits.py``. Each band gets its
  own operating point after ``alterparam`` and ``reset``, and vtune steps
  through its values in one transient at 50 steps a cycle. A short current
  kick starts the ring. Two periods are measured after each step.
- ``benches/ring_switch.sp`` gives the gate charge and on resistance of the
  injection switch.

``python -m aalu.fits --corner tt`` prints the table figures and writes
``ring_table.csv`` in its run folder. ``--processes`` sets how many ngspice
runs share the bands.

Measured figures
----------------

All figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Lowest frequency (band 0, 1.0 V)
     - 1.754 GHz
     - 1.401 GHz
     - 2.175 GHz
     - ring_sweep
   * - Highest frequency (band 63, 2.0 V)
     - 3.671 GHz
     - 2.862 GHz
     - 4.589 GHz
     - ring_sweep
   * - Least band overlap
     - 1.41 steps
     - 1.17 steps
     - 1.84 steps
     - ring_sweep
   * - Fine range, least and most
     - 3.6 to 4.4 %
     - 3.1 to 3.7 %
     - 4.2 to 5.2 %
     - ring_sweep
   * - Largest band step
     - 1.53 %
     - 1.45 %
     - 1.53 %
     - ring_sweep
   * - Null for 2.5 GHz (band, vtune, code)
     - 35, 1.481 V, 30
     - 54, 1.655 V, 41
     - 13, 1.539 V, 34
     - ring_sweep
   * - Oscillator gain at the null
     - 103 MHz/V
     - 86 MHz/V
     - 134 MHz/V
     - ring_sweep
   * - Supply pushing (band 32, 1.5 V)
     - +0.21 %/V
     - +0.74 %/V
     - +0.27 %/V
     - ring_sweep, +/-50 mV
   * - CPU time, 64 bands by 3 vtunes
     - 210 s
     - 269 s
     - 360 s
     - ring_sweep, one process

.. list-table::
   :header-rows: 1

   * - Figure (tt unless named)
     - Value
     - Testbench
   * - Ring current from vdda, with the 100 uA of ``ibias``
     - 5.87 mA (5.04 mA at ss)
     - ring_free
   * - Ring swing per side
     - 0.34 V (0.31 V at ss)
     - ring_free
   * - Largest base-collector forward bias
     - 0.34 V (0.31 V at ss)
     - ring_free
   * - Least tail Vce at ss
     - 1.28 V
     - ring_free
   * - Phase buffer current, with three stand-ins and ``ibias``
     - 8.63 mA
     - ring_free
   * - Phase buffer output
     - 2.50 V high, 2.14 V low (0.36 V a side)
     - ring_free
   * - Delay from stage 0 to ph0/ph4
     - 14 ps
     - ring_free
   * - ph1 and ph3 after ph0 at 2.505 GHz (band 35, 1.48 V)
     - 50.04 ps and 149.78 ps
     - ring_free
   * - Injection switch gate charge over 2.5 V, 40 um switch
     - 63 fF equivalent (60 fF at ss)
     - ring_switch
   * - Injection switch on resistance, 40 um switch
     - 158 ohm (234 ohm at ss)
     - ring_switch

The sweep reads about 0.3 % low at band 63 against a 2 ps step
(3.671 against 3.682 GHz at tt), and two sweeps that differ only in where the
time steps fall agree within about 0.1 %, which is under a tenth of a band
step. The pushing testbench moves every analog supply of the testbench
together, with an ideal ``ibias``. The bias block and the DAC are not in it
yet.

Failures met
------------

- ``tran ... uic`` with a partial ``.ic`` started every other node at 0 V and
  stopped on a time step too small. We dropped ``uic``.
- An ``.ic`` held through the operating point needed gmin stepping, which cost
  about 2 s a band. A 60 ps current kick into s0p starts the ring from its
  balanced operating point instead.
- With 1 um long tune mirrors, a vtune step had settled only 60 % after
  0.5 ns, so the second and third vtune of a band read low. The mirrors are
  now 2/0.5 um and settle to 95 % in the same time.
- With only the ring supply moved, the pushing read -0.86 %/V at tt and
  -1.6 %/V at ss, because the base-collector voltage of the buffer input moved
  with it. Moving all analog supplies together, as on the chip, gives the
  figures above.
- KLU reported a singular matrix at the VBIC thermal node and moved the
  frequency by 0.4 %, so the testbenches use the default solver.
- A first sweep stepped the bands inside one transient and read band 32 after
  band 31 0.34 % above band 32 from its own operating point. A later direct
  run of the same step reads 0.05 to 0.1 % high, steady from 2.5 ns to 28 ns
  after the change. The off switch drains keep the charge of the last band
  change, so the sweep now resets for every band. A weak lv PMOS pull-up to
  vddd (0.15/4 um a unit) loaded the bank (band 32 fell from 2.42 to
  2.14 GHz) and was removed.

Open points
-----------

- Supply pushing with the bias block and the DAC in place is not measured.
- The divider's own input capacitance replaces the stand-in once it is known.
- Mismatch (phase spacing) and the drift of the null with temperature have not
  been run.
- The buffers with their three stand-ins draw 21.6 mW at tt, above the 20 mW
  budget line.
- The sweep has only been run with one process at a time. It takes 3.5 to
  4.5 CPU minutes at tt and ss and 6 at ff.

The injection switch and its dummies were later widened from 40 um to
120 um, and the fixed capacitor cut from 45 fF to 15 fF, because the narrow
switch's pull was smaller than the fixed advance of each injection (see the
closed-loop notes). Stage 0's tail steering came after that. The tables
above were measured with the 40 um switch. The rows below were rerun with
the 120 um switch and the tail steering, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Lowest frequency
     - 1.760 GHz
     - 1.409 GHz
     - 2.169 GHz
     - model bench, ring_sweep
   * - Highest frequency
     - 3.697 GHz
     - 2.896 GHz
     - 4.564 GHz
     - model bench, ring_sweep
   * - Least band overlap
     - 1.31 steps
     - 0.98 steps
     - 1.84 steps
     - model bench, ring_sweep
   * - Supply pushing (band 32, 1.5 V)
     - +0.26 %/V
     - +0.73 %/V
     - +0.10 %/V
     - ring_sweep, +/-50 mV

The range rows are the same as before the steering to the last digit,
because the steering device loads no ring node.
