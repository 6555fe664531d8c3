Start-up of the transistor loop deck
===================================

Method
------

The closed-loop transistor deck (``benches/loop.sp`` with the shared top level
``benches/loop_top.spice``) starts from ``uic`` and takes no operating point:

- The supplies step at t = 0 to ``supply_start`` of their value and ramp to
  full value over ``tramp`` (1 ns). ``supply_start`` is 0.7, or more where the
  preset vtune needs it, so that vdda always stays 0.25 V above vtune.
- vtune is preset to the start code's DAC output on the filter capacitor's
  inner node (``xdac.xcf.1``) as well as on ``vtune`` and ``xdac.vdac``.
- Only the bias block, the DAC and the pulse generator (with ``inj_en`` low)
  come up with the supplies. The ring, phase buffers, divider and enable
  generator stay in standby on their own enable (``en_core``) for a lead-in
  of 300 ns, while the bias lines, the DAC's mirror gate and the pulse
  generator's held driver gates settle. The driver gates' followers charge
  their clamp nodes from 6 uA and need 40 to 80 ns, so a pulse generator
  woken with the ring would release the divider on pulses that do not yet
  switch the ring.
- The reference and the logic's reset start 22 reference cycles before the
  wake. The logic loads the code and closes the hold switch three logic
  cycles after its reset, about 100 ns before the wake, and the DAC then holds
  vtune.
- At the wake a 0.5 mA, 60 ps kick into ``s0p`` starts the ring, as in the
  ring testbench. The logic injects from its eleventh cycle, about 15 ns after
  the wake.

The divider and enable latches start wherever the ramp leaves them. The logic
holds the divider in reset until its first injection, and the windows are
decoded from the divider, so the start state is lost by the first window.

The vtune preset relies on the DAC's filter capacitor being the instance
``xcf`` of cap_cmim, whose inner node the kit names ``1``. A renamed capacitor
needs the same change in the deck.

Fast start of the bias block
----------------------------

The output mirror gate lines (``core_g``, ``ctat_g``) carry a few pF, and the
0.5 uA start devices alone slew them for about a microsecond. We added a kick
circuit:

- A small replica of the PTAT core (one-emitter diode, eight-emitter device
  with the same 10.8 kohm emitter resistor) is fed 1.2 times the core mirror
  current and compared with a plain copy of that current on the node
  ``sense``.
- While the core is below its operating point, the replica wins, ``sense``
  is low and an hv inverter drives ``kick`` high. Two hv NMOS then discharge
  ``core_g`` and ``ctat_g`` through 2.6 kohm and 13.5 kohm rppd resistors.
- ``en`` switches the replica's emitter and ``en_off`` its feed and the
  inverter's supply. Standby current is therefore unchanged, and no kick can
  fire in standby.

The resistors set the kick current. With the hv NMOS alone, the -40 C fast
corner kicked too hard and the 125 C slow corner too little, so one sizing
left the outputs 25 % high at ff and 33 % low at ss.

The kick brings the sum of the two shares near its settled value within about
15 ns, but not each share. The lines were then left to the core's 5 uA and
the follower's 10 uA, and relaxed over several hundred ns. While ``en`` is
high, a five-times copy of the core and the CTAT cell now drives both lines
(bias generator notes, Design), which shortens that relaxation about sixfold. The
kick is still needed: without it the outputs start near zero and settle only
after 580 ns, and with the kick on ``core_g`` alone they start 40 % low.

Start testbench
~~~~~~~~~~~~~~~

``python3 -m aalu.settle --corner NAME`` runs the start testbench
(``benches/bias_start.sp``, ``benches/bias_wake.sp`` and the operating point
``benches/bias_settled.sp`` around the fixture ``benches/bias_loads.sp``). The
bias block drives five diode loads as in ``benches/bias.sp`` and the DAC as in
``benches/loop_preset.sp``, whose ``vtune`` carries the tune-stage gates.
Every control input comes through two kit inverters. At each of the codes 0,
32 and 63 it runs:

- the operating point with ``en`` high and the hold switch closed, which
  gives the settled values, and with ``en`` low for the standby power,
- a start from a supply step as in the loop deck (0.7 of the supplies or
  more, 1 ns ramp, ``uic``) with ``vtune`` preset and the hold switch closed,
- a wake-up from the standby operating point, ``en`` rising at 20 ns with the
  hold switch open, so that the DAC's own output (``xdac.vdac``) shows when
  the switch may close.
- the DAC alone (``benches/dac_wake.sp``) with a current source for its
  ``ibias`` that steps to 100 uA with ``en``, hold switch open, which shows the
  DAC's own part of the wake-up.

An output has settled from the time after which it stays within 0.5 % of its
operating point. The DAC has settled once ``vtune`` (start) or ``vdac``
(wake-up) stays within 1 mV. The traces are averaged over neighbouring time
steps first, because at ff the trapezoidal rule leaves a step-to-step ringing
of 1 % on the output currents. A run that stops is reported and counted in
``failed_runs``, and a trace still outside its band at the end prints as
``inf``.

Start figures
~~~~~~~~~~~~~

From the schematic, the start testbench at each corner, with the line drivers.
Bias figures are the worst of the six outputs over the codes that ran.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss (125 C)
     - ff (-40 C)
   * - Outputs settled after the supply step
     - 30 ns
     - 228 ns
     - 272 ns
     - 206 ns
   * - Largest output error after 30 ns
     - 0.5 %
     - 11.6 %
     - 10.9 %
     - 12.0 %
   * - Outputs settled after ``en`` rises
     - 300 ns
     - 182 ns
     - 230 ns
     - 159 ns
   * - ``vtune`` within 1 mV after the supply step, codes 0 / 32 / 63
     - 300 ns
     - 394 / 446 / no run
     - no run / 545 / no run
     - 345 / 392 / 416
   * - ``vdac`` within 1 mV after ``en`` rises, codes 0 / 32 / 63
     - 150 ns
     - 290 / 328 / 355
     - 360 / 403 / 433
     - 255 / 289 / 313
   * - ``vdac`` within 1 mV after ``en`` rises, DAC alone, codes 0 / 32 / 63
     - 150 ns
     - 125 / 164 / 75
     - 147 / 161 / 187
     - 112 / 153 / 169
   * - Bias vdda and vddd power, ``en`` high
     - 
     - 1.91 mW
     - 1.68 mW
     - 2.19 mW
   * - Bias standby power
     - 64 uW at tt
     - 64.1 uW
     - 60.7 uW
     - 69.9 uW
   * - CPU time of the testbench, with the DAC-alone runs
     - 180 s
     - 162 s
     - 147 s
     - 185 s

The CPU times are for one ngspice run at a time (``--processes 1``), and
the three DAC-alone runs take about 30 s of them. "No run" marks a start
that ngspice stopped at its first time points ("timestep too small" on an npn13G2 of the bias core). At code 63 the start
steps from 0.9 of the supplies, and it stops at tt with the bias block as it
was before the line drivers too (on the DAC's ``xqref``). At ss and code 0 the
start steps from 0.7, and it runs with the earlier block but stops at its
initial time point with the line drivers in place. It still stops without the
copy's filter capacitor, with a capacitor on ``drv_g``, with copies of three,
four or six times, and with either half of each transmission gate. It runs
with either half of the copy (core or CTAT cell) removed. The cause is not
found, and the loop deck at ss may stop the same way.

Before the line drivers, the wake-up took 956 ns at tt (code 32), because the
six output switches pull about 0.4 pC out of each line as they close, and the
start left the outputs 9 % high at 200 ns and 0.6 % high at 1 us. The
remaining start error comes from the kick's split between the two lines in
the first 30 ns, which the drivers cannot undo faster than their own time
constant of about 50 ns on ``core_g``. The DAC now starts its mirror gate with a
kick, and its figures with the bias block follow the bias block's ``ib_dac``
output, which must settle within 0.07 % for 1 mV at the DAC's output. The DAC
alone, fed by a stepped stand-in source, is in the last DAC row (tuning DAC
notes, Start and wake-up).

The attempts, each on the schematic at tt and code 32 of the start testbench:

.. list-table::
   :header-rows: 1

   * - Design
     - Result
   * - Kick only, as before
     - start settled after more than 1 us (0.6 % high at 1 us), wake-up 956 ns
   * - Ten-times copies of the eight-emitter branch and of the follower,
       bases on the core's nodes, emitter switches on ``en``
     - outputs 4.2 % low, standby 28 uW with the core nearly off, 64 % error
       after 30 ns, start 191 ns, wake-up 402 ns
   * - Five-times copy of the core and the CTAT cell through transmission
       gates (kept)
     - start 228 ns, 11.6 % error after 30 ns, wake-up 182 ns
   * - The same without the kick
     - outputs near zero until 100 ns, start 577 ns
   * - The same with the kick on ``core_g`` only
     - 43 % error after 30 ns, start 220 ns

The switched variants between the second and third rows failed the standby
operating point (bias generator notes, Design failures).

Measured figures
----------------

All figures are from the schematic. The start figures come from a testbench
with supplies stepped to 0.7 of their value and ramped over 1 ns, with each
output in a diode-connected npn13G2 with 1.5 kohm of emitter resistance. The
figures are the ring output current as a fraction of its settled value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (125 C)
     - ff (-40 C)
   * - Output at 10 ns
     - 0.85
     - 0.21
     - 1.07
   * - Output at 15 ns
     - 1.03
     - 0.92
     - 1.03
   * - Output at 20 ns
     - 1.02
     - 1.09
     - 1.00
   * - Output at 50 ns
     - 0.98
     - 1.09
     - 0.93
   * - Output at 200 ns
     - 1.09
     - 1.12
     - 1.11
   * - Output at 400 ns
     - 1.07
     - 1.09
     - 1.07
   * - Output at 800 ns
     - 1.02
     - 1.02
     - 1.01
   * - Standby power, en low (``benches/bias.sp``)
     - 64 uW
     - 61 uW
     - 70 uW
   * - Output pushing (``benches/bias.sp``)
     - 2.2 %/V
     - 3.1 %/V
     - 2.3 %/V

The settled output currents, their temperature drift and the standby power
from ``benches/bias.sp`` are the same as before the kick was added, to within
0.1 %.

Loop deck figures
~~~~~~~~~~~~~~~~~

From the schematic, ``benches/loop.sp`` with presets band 35, code 30, one
release cycle, pw 0, vtune0 1.47 V and tref 1.5 ns at every corner. The ring
counts as running once its period is within 5 % of its final period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (125 C)
     - ff (-40 C)
   * - Ring running
     - 9.5 ns
     - 13 ns
     - 6.4 ns
   * - Stage 0 swing at 90 % of final
     - 10 ns
     - 15.5 ns
     - 7.5 ns
   * - Ring period at 20 ns
     - 412 ps
     - 507 ps
     - 319 ps
   * - CPU time per ns of simulated time
     - 7.7 s
     - 5.6 s
     - 13 s

The tt CPU figure comes from a 95 ns run (729 s of CPU), the others from
20 ns runs. A 200 ns run at tt therefore needs about 26 minutes of CPU. The ss
and ff periods differ from tt because the presets are those of the tt null.

At tt the logic holds the divider in reset and injects first after four logic
clock cycles, at 66 ns. The enable windows follow from 78.9 ns (A, 0.84 ns
long) and 82.2 ns (B, 0.84 ns long), and A repeats at 92.1 ns. The wait comes
from the logic's start sequence, not from the deck's start. ss and ff were not
run long enough to reach their windows.

Open points
-----------

- The kick brings the sum of the two shares close to its settled value, but
  not each share. At tt the core gate is left at 0.86 V (settled 1.22 V) and
  the CTAT gate at 1.86 V (settled 1.58 V). Both then relax with a time
  constant of a few hundred ns, because the core's own 5 uA and the follower's
  10 uA drive a few pF. The outputs rise to about 1.1 times their settled value
  near 200 ns, so the closed-loop run sees ring and divider tail currents that
  still move by several percent.
- The long-channel (L = 4 um) mirrors respond to a gate step with a delay of a
  few ns, which sets a floor of about 10 ns on any start that relies on them.
- vtune reads 1.513 V from 1 ns on at tt for a 1.47 V preset, because the
  supply step and ramp couple into the filter node. The 43 mV is about three
  DAC codes.

Operating-point start
---------------------

The plan asks for a deck that starts from its operating point, with ``.ic``
holding the latch outputs and a stage-0 unbalance during the operating point
only, so that the bias, the DAC and vtune start settled and the hold switch
can be closed. We tried it again with the per-block supplies of the loop
deck, at tt. Each run below is the loop deck or a part of it, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - Operating point of the whole deck, logic in d_cosim
     - gmin and source stepping fail, then the transient operating point
       stops with NaN on the bias core (over 10 min of CPU)
   * - The same with the logic pins as sources at their start values
     - fails the same way
   * - Every block but the divider and the enable generator, logic pins as
       sources
     - converges in a few seconds
   * - Divider alone, inputs driven (ring phases unbalanced, reset high)
     - converges
   * - Enable generator alone, inputs driven, ``.nodeset`` on its three CML
       latches, or its flip-flops held in reset
     - no convergence in 60 s
   * - Enable generator's CML section alone, or its CML-to-CMOS stages and
       flip-flops alone with their CML inputs driven
     - each converges, but any CML-to-CMOS stage together with the CML
       section does not
   * - Enable generator alone, ``.nodeset`` on its inner nodes from the two
       converged halves
     - converges in 6 s
   * - Whole deck, logic pins as sources, stage 0 held by ``.ic``,
       ``.nodeset`` on every node from the converged part, the divider alone
       and the enable generator above
     - gmin stepping starts and does not finish within 150 s
   * - Whole deck with ``.ic`` on every node, values from the converged part
       and from a 6 ns settling run of the divider and enable generator
     - gmin stepping starts and does not finish within 100 s
   * - Whole deck with ``.nodeset`` on every node from the same values, and
       stage 0 held by ``.ic``
     - the same
   * - Transient operating point of the whole deck (``optran`` with
       0.2 ns steps for 1 us, no Newton, gmin or source stepping first),
       ``.ic`` on stage 0 and the latches
     - stops with "timestep too small" and NaN in the bias core
   * - ``uic`` with ``.ic`` on every node from the converged part
     - stops at the first time point with NaN in the bias core's
       temperature limiter, because ngspice ignores ``.ic`` on the devices'
       internal nodes and the VBIC transistors start with those at zero

A second series of runs at tt, on the same deck with the logic pins as
sources and stage 0 held by a 2 mA current source into ``s0n`` (the start
kick), narrowed the failure down. It is not the enable generator alone:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - Bias, reference receiver, ring, phase buffers, lane loads and DAC
     - converges, through dynamic gmin stepping
   * - The same with the pulse generator, or with the TDC
     - converges
   * - The same with the enable generator, powered down by its own ``en``
     - converges
   * - The same with the enable generator on, or with the divider on or
       powered down
     - fails: gmin, source stepping and the transient operating point
   * - The divider alone, clocks and ``ibias`` from sources
     - converges, but only through true gmin stepping (dynamic gmin stepping
       fails)
   * - The first set with the divider beside it, every divider input from
       its own source, so that the two circuits share only ideal supplies
     - fails every method
   * - The same with ``.nodeset`` on every node from the two separate
       operating points
     - fails every method
   * - The whole deck with the divider's nodes held by ``.ic`` at their own
       operating point
     - dynamic and true gmin stepping fail, over 6 min of CPU
   * - The whole deck with ``rshunt`` 1e8, ``gmin`` 1e-10, ``gminfactor``
       1.5 to 3, ``itl1`` 1000, ``gminsteps`` 10, 50 or 100, or KLU
     - fails
   * - ``optran`` with its supply ramp of 30 ns or 100 ns
     - the transient operating point stops with "timestep too small"

Two circuits that each converge fail together, even with exact node sets,
because each needs a different stepping method and ngspice applies one to
the whole matrix. The node sets do not reach the devices' internal nodes,
which ngspice starts at zero. We did not find a setting that converges both.
The loop deck therefore keeps the supply-step start, with the standby
lead-in below standing in for the operating point. The item stays in
``signoff/pending``.

Standby lead-in
---------------

With every block running from the supply step, the lock point followed the
settling bias by several ps a cycle, and the hold switch could not close
before the DAC's mirror gate had settled (loop notes). In the lead-in only the
bias block, the DAC, the pulse generator and the reference receiver run, so
ngspice takes long steps. The transient's maximum step holds for the whole run, so it is left at
1 ns and the running ring's truncation error sets its steps. ngspice lowers
``trtol`` to 1 for a deck with XSPICE devices, and the ring runs at a median
step of 8.9 ps at tt (14 ps at ss).

The lead-in runs below are the loop deck at code 25 with every block but the
bias and the DAC held in standby, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (125 C)
     - ff (-40 C)
   * - ``core_g`` at 300 ns against 600 ns
     - 1.223 / 1.223 V
     - 0.9676 / 0.9701 V
     - 1.452 / 1.453 V
   * - ``xdac.pgate`` at 200 ns against 600 ns
     - 1.705 / 1.706 V
     - 1.642 / 1.644 V
     - 1.820 / 1.821 V
   * - CPU of a 600 ns lead-in, 1 ns maximum step
     - 48 s
     - 47 s
     - 53 s

The same lead-in with an 8 ps maximum step takes 7.4 s of CPU a ns, as much
as the running deck, because the device evaluation of the whole netlist sets
the cost of a step. KLU (``.options klu``) halves the CPU of a step on this
deck against the default sparse solver (62 s against 33 s for the same
10 ns at tt, stopping at the same time point).

The lead-in also showed that the divider draws 0.29 mA from vdda at tt and
0.45 mA at ff with its ``en`` low, which the standby figures must not carry.

Failures met
------------

- Operating point with the supplies up. ngspice fails with gmin and source
  stepping after about 60 s. The CML latches of the divider and enable have no
  unique operating point.
- Operating point with ``.ic`` on the outputs of the divider's and enable's CML
  latches, the divider's reset SR latch and the ring's stage 0. It still fails after
  about 120 s, ending with NaN on every node of the bias block.
- ``.ic`` on the bias nodes at their operating point with ``uic`` and the
  supplies up at t = 0. The run stops at the initial time point ("Timestep too
  small; initial timepoint: trouble with xbias.xq_core1").
- vtune preset with ``.ic v(vtune)`` alone. vtune is at 0.05 V after 1 ns,
  because ``uic`` takes the cap_cmim start from its inner node, which was at
  zero. The preset now goes on the inner node as well. vdda starts at 0.7 of
  its value, because at 0 V the preset would forward-bias the DAC's PMOS
  junctions.
- The first kick compared a copy of the mirror current with a fixed hv NMOS
  sink. The sink does not track the PTAT current over corners, and the release
  point moved from 70 % to 150 % of the settled output.
- Kicks through a wide hv NMOS alone (8 um) pulled the core gate to 0.45 V
  (settled value 1.22 V) before the release, and the outputs started 60 % high
  at tt and twice the settled value at ff. The L = 4 um mirrors answer the gate
  a few ns late, so the replica sees the current only after the gate has gone
  too far. A faster or larger replica did not help, and the rppd-limited kick
  did.
- The first own-diode replica pulled its feed to ground in standby and added
  16 uW of standby power. The feed now has a series hv PMOS switch on
  ``en_off``.
- The DAC's mirror gate (``xdac.pgate``) carries several pF of hv PMOS gate
  fed by 25 uA, and it took about 150 ns to come down from vdda. The hold
  switch closed after about 45 ns onto a DAC that was still off, and vtune
  fell from 1.56 V to 0.75 V, about 3% of ring frequency, so the first
  closed-loop run at tt and ss never locked. The loop bench now runs a short
  operating point of the bias and DAC alone (``benches/loop_preset.sp``) and
  presets ``xdac.pgate`` from it. A product DAC wants a fast start of its own,
  because the wake-up sequence closes the hold switch after a counted wait.
- With ``xdac.pgate`` preset, ss stopped at 1.25 fs with "Timestep too small"
  on the DAC's level shifter for code bit 4. The shifters now start in the
  state that the logic drives at reset (code 0, hold high, enabled).
- The shared top level first put four ``lane_load`` fixtures on each phase
  pair, but one fixture already stands for the four lane inputs of a pair, so
  the phases carried four times their load. It now has one a pair.
- In the lead-in start at ss, a free run at code 29 stopped at its first time
  points with NaN in a VBIC device's temperature limiter, while runs at
  neighbouring presets started. The cause is not found. The loop bench now
  runs a deck that stops again with the supplies ramped over 2 ns, from
  0.8 of their value, or over 0.5 ns, in that order (the sign-off run at ss
  needed none of them, an earlier bench run the last).
- The loop deck at first woke the pulse generator with the ring, and its
  held driver gates needed 40 to 80 ns to reach their rest levels, so the
  first injections did not switch the ring while ``injrep`` already pulsed
  (design review DR-53). The pulse generator now wakes at the start of the
  lead-in.
