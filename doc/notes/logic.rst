Loop logic
==========

The loop logic runs on clk78, which an always-on flop makes from refclk. The
first reference edge after reset is odd by definition, so clk78 rises on odd
edges and both TDC captures of the even cycle are at least 2 ns old when they
are sampled. Every module is synthesisable SystemVerilog under ``rtl/``.

.. list-table::
   :header-rows: 1

   * - Module
     - Job
   * - clock_divider
     - refclk divided by two into clk78
   * - correlator
     - decodes capA and capB, forms D each cycle, sums D over 2^m cycles in
       the track gear
   * - tracking
     - saturating integrator (6 integer and 12 fraction bits) with an acquire
       gear and a track gear, preset by a synchronous load
   * - dsm
     - first-order delta-sigma from the integrator fraction to code[5:0]
   * - loop_logic
     - top level with the presets, the reset synchroniser and the divider
       controls

Period difference
-----------------

Window A holds the injection and window B does not. The TDC ring holds its
state between windows, so the two window lengths are differences of
consecutive captures::

    length A = capA(k) - capB(k-1)      (modulo 112)
    length B = capB(k) - capA(k)        (modulo 112)
    D        = length A - length B = 2 capA(k) - capB(k-1) - capB(k)

Each length is taken modulo 112, and D is wrapped once more into -56 to 55.
A capture that the decode rejects (count 127) makes the correlator drop
that frame, so ``d_valid`` stays low and neither gear moves.

Gain and sign
-------------

We work the gain from the numbers that exist today and keep the shifts as
parameters, because the ring gain will come from the fits.

- A DAC code moves vtune by (2.0 - 1.0) V / 63 = 15.9 mV.
- With a ring gain of 100 MHz/V that is 1.59 MHz, or 0.254 ps of the 400 ps
  period.
- In lock the injection must undo 16 periods of error each reference cycle,
  and all of it lands in window A. One code of error is therefore 4.06 ps
  of A minus B, which is 0.203 D LSB at 20 ps a stage.
- The acquire gear adds -D / 4 codes every clk78 cycle. The loop gain per
  cycle is 0.203 / 4 = 0.051, and the bandwidth is
  0.051 x 78.125 MHz / 2 pi = 0.63 MHz.
- The track gear adds -S / 128 codes per dump, where S sums 16 values of D.
  The mean gain per cycle is 0.203 / 128, and the bandwidth is 19.7 kHz.

``aalu.cosim.loop_gain(kvco)`` gives these numbers and
``aalu.cosim.gear_shifts(kvco)`` picks the shifts that keep the gears in
0.5 to 1 MHz and 10 to 30 kHz.

.. list-table::
   :header-rows: 1

   * - kvco
     - ACQUIRE_SHIFT
     - acquire bandwidth
     - TRACK_SHIFT
     - track bandwidth
   * - 100 MHz/V
     - 2
     - 0.63 MHz
     - 7
     - 19.7 kHz
   * - 400 MHz/V
     - 4
     - 0.63 MHz
     - 9
     - 19.7 kHz

The sign follows from the injection. A ring that is slow is pulled forward
by the short, so window A comes out shorter than B and D is negative. The
integrator subtracts D, so the code rises, vtune rises and the ring speeds
up. A fast ring gives a positive D and a falling code. The behavioural loop
below starts fast and shows exactly that.

Divider release
---------------

The divider reset moves on the falling refclk edge while clk78 is high, in
the middle of the odd cycle. A clk78 edge would race the injection of the
same reference edge. With ``arm`` high the divider then starts on the
following even injection. ``hold`` stays high from reset until the
modulator gives the preset code, so the filter keeps its voltage.

Co-simulation
-------------

``aalu.cosim.build(workdir, presets)`` writes ``presets.svh`` into the run
folder, compiles ``benches/cosim/loop_cosim.sv`` with ``rtl/*.sv`` through
iverilog, and returns the ``.model logic_cosim d_cosim`` line for
``simulation="ivlng"``. ``aalu.cosim.run_loop`` adds that line, the shared top
level, the lane loads and the behavioural blocks to an ordinary runner call.
The wrapper has one input vector and one output vector, declared ``[0:N-1]``
so that the first node in the SPICE list is bit 0.

.. list-table::
   :header-rows: 1

   * - Preset
     - Default
     - Meaning
   * - band
     - 32
     - band code
   * - code
     - 31.5
     - integrator preset in codes, with fraction
   * - pw
     - 3
     - injection width
   * - inj_en, hold, arm
     - 1, 0, 1
     - control levels
   * - inject_after
     - 4
     - clk78 cycles before the first injection
   * - release_cycles
     - 12
     - clk78 cycles the divider stays in reset
   * - track_after
     - 0
     - clk78 cycles before the track gear, 0 for never
   * - acquire_shift, track_shift, dump_log2
     - 2, 7, 4
     - gear gains and dump length

Top-level nodes
---------------

``benches/loop_top.spice`` is shared by the behavioural and the transistor
loop decks. It needs the params ``vdd``, ``vddd`` and ``tref`` and the
subcircuit ``lane_load`` (ports ``inp inn vdda vss``), plus the d_cosim
model line. Ground is node 0.

.. list-table::
   :header-rows: 1

   * - Group
     - Nodes
   * - supplies and enable
     - ``vdda vddd en``
   * - reference
     - ``refsource`` (source), ``ref`` (after 50 ohm), ``refclk``
   * - ring and phases
     - ``s0p .. s3n``, ``ph0 .. ph7``
   * - injection
     - ``inj_b injrep pw0 pw1 inj_en``
   * - divider
     - ``d2p d2n d4p d4n d8p d8n d16p d16n rst arm swallow``
   * - windows
     - ``en_a en_b endet divclk clk78``
   * - TDC
     - ``capa0 .. capa9``, ``capb0 .. capb9``
   * - DAC
     - ``code0 .. code5 hold vtune``
   * - logic observation
     - ``band0 .. band5``, ``corr0 .. corr6`` (D, two's complement),
       ``out_of_range track logic_rst_n``
   * - bias
     - ``ib_ring ib_buf ib_pg ib_div ib_en ib_dac``

Behavioural reference loop
--------------------------

``benches/behavioural.spice`` holds every block under its own name and
ports. The ring is four tanh transconductors into RC loads. Band and vtune
scale the load conductance and the tail current together, with the band law
of a binary capacitor bank (1.75 to 3.6 GHz) and 100 MHz/V of vtune at
2.5 GHz. A 25 ohm conductance shorts stage 0 while ``inj_b`` is low. The
pulse generator times its pulse with ideal lines, the DAC is a B-source
into a 3.5 MHz RC with a hold switch, and the divider, the enable decode
and the TDC are XSPICE logic. The enable puts window A on counts 15 and 0
and window B on counts 7 and 8 after the release injection, qualified by
clk78 sampled at count 12.

``benches/loop_behavioural.sp`` starts at band 37, code 36.5 and
vtune 1.579 V, which is about 8 codes (0.5%) fast, with the first edge at
``tref`` = 1.9 ns, and runs 1.1 us. Results are from the behavioural blocks
at tt, run by ``test_behavioural_loop_locks`` through ``aalu.cosim.run_loop``
with the capacitive lane stand-in:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - phase error at the first injection, from the settled phase
     - 106 degrees
   * - phase capture
     - 4 reference cycles
   * - correction per injection (A minus B), first frame
     - 32.3 ps
   * - correction per injection, last 8 frames
     - 1.7 ps
   * - correction under 8 ps from
     - 0.37 us after the first window
   * - reference-to-ring delay within 3 ps of its settled 161.5 ps from
     - 0.60 us after the first injection (93 cycles)
   * - delay change over the last 20 cycles
     - 0.13 ps per cycle
   * - final code and vtune
     - 28.3, 1.450 V
   * - run time
     - 100 s

The correction fell by 30.6 ps over 8.2 codes, 3.7 ps per code against the
4.06 ps worked out above.

The shorting switch is symmetric, so the ring can lock at either of two
phases half a period apart. From ``tref`` = 1.6 ns it settles 200 ps away,
where the injection lies 690 ps into the 800 ps window A instead of 470 ps.
The pulse then touches the closing edge of A, and the loop settles about two
codes higher (30.3). Centring the injection in A is the aligner's job.

Limits
------

- The track gear and the dump path are checked in Icarus only. The
  behavioural loop runs the acquire gear.
- The behavioural loop uses the capacitive lane stand-in from
  ``aalu.cosim.lane_load_text``. With the HBT fixture from
  ``benches/lane_load.spice`` the 0.9 us run took 244 s instead of 80 s. It
  locks there too (correction 40.7 ps down to 5.9 ps, final code 27.7), but
  the heavier buffer load moves the measured phase, and the same ``tref``
  gives a phase error of only 28 degrees.
- D has a dead zone of about one LSB (20 ps of A minus B), so the acquire
  gear leaves a few ps of correction. The track gear with its sums is meant
  to remove it.
- Only typical conditions were run.

Failures met
------------

- Flops whose reset was low from time 0 stayed unknown in Icarus, because no
  falling edge occurred. The testbench and the cosim wrapper now drive a
  falling reset edge at 1 ps.
- d_cosim maps the first node of a SPICE vector to the most significant bit
  of a ``[N-1:0]`` port. The wrapper declares ``[0:N-1]``.
- The ring nodes had only B-source currents and made the matrix singular at
  the operating point. Each node now has 1 Mohm to vdda.
- With 8 ps steps and XSPICE devices present the behavioural ring ran 1.4%
  fast (391.8 ps against 397.4 ps at 2 ps). At 5 ps it is within 0.01%.
- With a 100 ohm short and a 25 mV tanh scale the injection did not stop
  stage 0 and the ring never locked. The short is now 25 ohm and the scale
  52 mV.
- Captures taken 50 ps after a window tore the ripple counter and gave
  D = -54 about once a microsecond, which threw the code by 13. They are now
  taken after 100 ps.
- A divider released before the ring had locked slipped against the
  reference, and the injection left window A. The injection now starts after
  ``inject_after`` cycles and the divider is released later.
- The filter fell towards 1.0 V during reset while the code was 0. ``hold``
  now stays high until the preset code is out.
