Ring oscillator and phase buffers
=================================

Design
------

The ring has four differential npn13G2 stages on rppd loads (about 280 ohm a
side). Each stage has a signal pair (Nx=2) and a cross-coupled pair (Nx=1)
into the same loads. The signal pair carries a fixed 1.29 mA from the
reference mirror plus a steered share, and the cross-coupled pair carries the
rest of a constant 87 uA. Stage 0 takes stage 3's outputs crossed, so the
ring closes with one inversion.

We tune finely with a single hv NMOS transconductor. Its gate is the only
device on ``vtune``, and its rppd source resistor (about 20 kohm) sets a
current that rises from 8 uA at 1.0 V to 38 uA at 2.0 V. Two hv PMOS mirrors
copy that current. One copy feeds the diode of the signal-side tails, and the
other is subtracted from a fixed current to make the diode current of the
cross-side tails. The sum of the two tails is therefore constant, and a higher
``vtune`` moves current from the cross-coupled pairs into the signal pairs,
which raises the frequency.

We did not use a differential MOS pair on ``vtune``. The hv NMOS threshold is
about 0.75 V with body effect, so at 1.0 V the common source sits too low for
any tail, and an hv PMOS pair runs out of headroom at ss.

Every ring node carries:

- a 6-bit binary bank of cap_cmim units (1.42 um square, about 3.25 fF) with
  sg13_lv switches of 0.6 um per unit. A set band bit switches its
  capacitors out through a local inverter, so a higher code is a higher
  frequency;
- a fixed 5.4 um square cap_cmim (about 45 fF) that places the top band;
- one hv PMOS switch (W=40u, L=0.4u, ng=8). On stage 0 its gate is
  ``inj_b``, and on stages 1 to 3 the gate sits at ``vdda``;
- one phase-buffer input pair (Nx=4) and 250 um of route (cparasitic, 25 fF).

The effective node capacitance from the stage delay (0.69 R C) is about
175 fF in band 63 and 355 fF in band 0 at tt.

``en`` low grounds the ``ibias`` diode and opens the tune transconductor, so
the ring draws no current. The ``ibias`` pin sits at 0.975 V with 100 uA.

The phase buffers are npn13G2 pairs (Nx=4, about 1.9 mA) on 165 ohm rppd
loads. ``phK`` follows ring node K (s0p, s1p, s2p, s3p, s0n, ...). The
pairs ph1/ph5, ph2/ph6 and ph3/ph7 each carry a divider stand-in inside the
block, an npn13G2 pair (Nx=1) with its own 0.4 mA tail. The testbenches put the
same stand-in on ph0/ph4 in place of the divider. Each output pair is loaded
by ``lane_load``, which stands for four sampler clock inputs and 400 um of
route a side.

Testbenches
-----------

- ``benches/ring_free.sp`` runs one band and vtune and prints the ring and
  buffered frequency, swings, supply currents, the largest base-collector
  forward bias and the least tail Vce.
- ``benches/ring_sweep.sp`` is driven by ``aalu/fits.py``. Each band gets its
  own operating point after ``alterparam`` and ``reset``, and vtune steps
  through its values in one transient. A short current kick starts the ring.
- ``benches/ring_switch.sp`` gives the gate charge and on resistance of the
  injection switch.

``python -m aalu.fits --corner tt`` prints the table figures and writes
``ring_table.csv`` in its run folder.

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
     - 3.672 GHz
     - 2.863 GHz
     - 4.588 GHz
     - ring_sweep
   * - Least band overlap
     - 1.25 steps
     - 1.21 steps
     - 1.80 steps
     - ring_sweep
   * - Fine range, least and most
     - 3.6 to 4.4 %
     - 3.2 to 3.7 %
     - 4.2 to 5.2 %
     - ring_sweep
   * - Largest band step
     - 1.73 %
     - 1.49 %
     - 1.57 %
     - ring_sweep
   * - Null for 2.5 GHz (band, vtune, code)
     - 35, 1.472 V, 30
     - 54, 1.643 V, 40
     - 13, 1.529 V, 33
     - ring_sweep
   * - Oscillator gain at the null
     - 105 MHz/V
     - 79 MHz/V
     - 132 MHz/V
     - ring_sweep
   * - Supply pushing (band 32, 1.5 V)
     - +0.21 %/V
     - +0.74 %/V
     -
     - ring_sweep, +/-50 mV
   * - Sweep CPU time, 64 bands by 3 vtunes
     - 237 s
     - 267 s
     - 390 s
     - ring_sweep, one process

.. list-table::
   :header-rows: 1

   * - Figure (tt unless named)
     - Value
     - Testbench
   * - Ring current from vdda
     - 5.83 mA (5.04 mA at ss)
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
   * - Phase buffer current, with three stand-ins
     - 8.64 mA
     - ring_free
   * - Phase buffer output
     - 2.50 V high, 2.14 V low (0.36 V a side)
     - ring_free
   * - Injection switch gate charge over 2.5 V
     - 63 fF equivalent (60 fF at ss)
     - ring_switch
   * - Injection switch on resistance
     - 158 ohm (234 ohm at ss)
     - ring_switch

The pushing testbench moves every analog supply of the testbench together
with an ideal ``ibias``. The bias block and the DAC are not in it yet.

Failures met
------------

- ``tran ... uic`` with a partial ``.ic`` started every other node at 0 V and
  stopped on a time step too small. We dropped ``uic``.
- An ``.ic`` held through the operating point needed gmin stepping, which cost
  about 2 s a band. A 60 ps current kick into s0p starts the ring from its
  balanced operating point instead.
- With 1 um long tune mirrors, a vtune step had settled only 60 % after
  0.5 ns, so the second and third vtune of a band read low. The mirrors are now
  2/0.5 um and settle to 95 % in the same time.
- With only the ring supply moved, the pushing read -0.86 %/V at tt and
  -1.6 %/V at ss, because the buffer input base-collector voltage moved with
  it. Moving all analog supplies together, as on the chip, gives the figures
  above.
- KLU reported a singular matrix at the VBIC thermal node and moved the
  frequency by 0.4 %, so the testbenches use the default solver.
- A band change inside one transient left charge on the off switch drains.
  Band 32 reached after band 31 ran 0.34 % above band 32 from its own
  operating point, about a third of a band step. The sweep therefore resets
  for every band. On the chip the same charge will follow a band change until
  leakage settles it, which the band search must allow for. A weak lv PMOS
  pull-up to vddd (0.15/4 um a unit) fixed the level but loaded the bank
  (band 32 fell from 2.42 to 2.14 GHz) and was removed. A drain bias of about
  1 Mohm a unit is still to be designed.

Open points
-----------

- The supply pushing with the bias block and the DAC in place is not measured.
- The divider's own input capacitance replaces the stand-in once it is known.
- Mismatch (phase spacing) has not been run.
