aalu-relock datasheet
=====================

aalu-relock multiplies a 156.25 MHz CMOS reference by 16 and gives eight
CML phases of 2.5 GHz, 45 degrees apart, for a four-lane 10 Gb/s
quarter-rate receiver. A four-stage npn13G2 CML ring is injection locked by
an sg13_hv PMOS switch across stage 0, and a digital loop keeps its natural
frequency on the 16th harmonic from the period difference of two windows
measured by one gated ring oscillator TDC.

Every figure below is from the schematic with estimated wire loads (no
layout is drawn yet) and names the testbench that produced it. "model" and
"loop" are the command benches that ``signoff run`` runs at each corner.
Rows of the specification that are not met or not measured stand in
``signoff/pending``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Reference
     - 156.25 MHz CMOS through 50 ohm, 50 ps edges
   * - Analog supply ``vdda``
     - 2.5 V, 5% either way
   * - Digital supply ``vddd``
     - 1.2 V, 5% either way
   * - Temperature
     - -40 to 125 C (a band search holds only near its own temperature, see
       the logic notes)
   * - Corners simulated
     - tt (2.5 V, 1.2 V, 27 C), ss (2.375 V, 1.14 V, 125 C, worst-case
       passives and HBT), ff (2.625 V, 1.26 V, -40 C, best-case passives and
       HBT)

Ring and phases
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Lowest free-running frequency
     - 1.760 GHz
     - 1.409 GHz
     - 2.169 GHz
     - model (ring sweep)
   * - Highest free-running frequency
     - 3.697 GHz
     - 2.896 GHz
     - 4.564 GHz
     - model (ring sweep)
   * - Least band overlap, in band steps
     - 1.31
     - 0.98
     - 1.84
     - model (ring sweep)
   * - Null for 2.5 GHz (band, vtune)
     - 35, 1.37 V
     - 54, 1.34 V
     - 14, 1.42 V
     - loop (ring null fit)
   * - Fine-tune gain at the null
     - 114 MHz/V
     - 98 MHz/V
     - 135 MHz/V
     - loop (ring null fit)
   * - Supply pushing, ideal bias, 120 um switch and tail cut
     - +0.16 %/V
     - +0.76 %/V
     - +0.01 %/V
     - ring_sweep
   * - Swing per side, 40 um switch
     - 0.34 V
     - 0.31 V
     -
     - ring_free
   * - Ring and phase buffer current, 40 um switch
     - 5.87 mA and 8.63 mA
     -
     -
     - ring_free

Injection and windows
---------------------

The pulse-generator figures come from its own testbench
(``python3 -m aalu.pulsegen --corner NAME``), driven through refrx and
loaded by the ring's 120 um switch and 150 um of route. The conduction width
is the time the switch current stays above half its peak.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Switch conduction, pw 0 to 3
     - 115, 151, 184, 215 ps
     - 167, 208, 250, 284 ps
     - 68, 103, 134, 163 ps
     - pulsegen
   * - Width spread over a 12-pulse train, pw 0
     - 0.62 ps
     - 0.66 ps
     - 0.18 ps
     - pulsegen
   * - Release-edge pushing for 10 mV of vdda at 20 MHz, worst code
     - 0.26 ps (pw 0)
     - 0.26 ps (pw 0)
     - 0.73 ps (pw 0)
     - pulsegen
   * - vdda current
     - 1.36 mA
     - 1.23 mA
     - 1.53 mA
     - pulsegen
   * - Phase transfer at the track width: code, fixed step c (advance
       positive), lock margin, slope
     - pw 0, -5.2 ps, 73.0 ps, 1.27
     - pw 0, -13.0 ps, 56.6 ps, 1.17
     - pw 1, -6.2 ps, 85.8 ps, 1.49
     - model (phase_transfer)
   * - TDC stage delay (one count), dither code 0
     - 44.4 ps
     - 62.6 ps
     - 32.2 ps
     - tdc sweep
   * - TDC missing and repeated counts over the sweep
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - tdc sweep
   * - TDC captures ready before the odd reference edge
     - 2.24 ns
     - 1.49 ns
     - 2.33 ns
     - tdc sweep
   * - TDC mean of D against eighth-count steps of A - B, largest error
     - 0.15 count
     - 0.12 count
     - 0.07 count
     - tdc step bench
   * - TDC captures ready before the odd edge, dither stepped
     - 2.08 ns
     - 1.66 ns
     - 2.23 ns
     - tdc step bench
   * - DAC range, code 0 to 63
     - 1.00 to 1.99 V
     - 1.11 to 2.18 V
     - 0.90 to 1.79 V
     - dac
   * - DAC filter pole
     - 3.39 MHz
     - 2.40 MHz
     - 4.66 MHz
     - dac
   * - DAC alone within 1 mV after ``en``, worst of codes 0, 32, 63
     - 164 ns
     - 187 ns
     - 169 ns
     - dac_wake

The pulse generator was also run at ss with -40 C (conduction 139 to
273 ps) and at ff with 125 C and the low supplies (77 to 160 ps), and
switches at every code at both. Between pulses each driver gate is held at
a replica level, so the first pulse after a gap of two reference cycles is
within 2.9 ps of the train at every corner. The TDC sweep spans
windows of 16 to 21 counts in quarter-count steps with the dither word at
code 0. The step bench steps A against B in eighths of a count over two
counts, 64 frames a step, with the word stepped every frame as the logic
steps it. Its figures come from ``aalu.tdc.step_bench`` at each corner on
the schematic with kit inverters driving the dither lines, which the design
now drives through long devices, and it is not in CI. The sweep figures are
from the model bench in the clean-clone ``bash .ci/run``, schematic. At ss
the captures are ready only 1.66 ns (step bench) and 1.49 ns (sweep) before
the odd edge, against 2 ns (``signoff/pending``, tdc_resolution).

The phase transfer by width at tt is drawn below, from the phase-transfer
testbench with the switch gate driven rail to rail through 50 ps edges
(``benches/phase_transfer_gate.sp``). The figures in the table come from the
same testbench driven through the pulse generator. The exponential law of width against
switch resistance times node capacitance does not describe it: the
correction fraction runs from 0.99 to 1.42, above what the law allows, so
the model uses each code's own measured transfer and states the law's
misfit.

.. image:: plots/phase_transfer_tt.png

Bias and standby
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Output current, each block
     - 99.9 uA
     - 90.3 uA
     - 110.5 uA
     - bias
   * - Bias block in standby (``en`` low)
     - 64 uW
     - 61 uW
     - 70 uW
     - bias
   * - Bias block power, ``en`` high
     - 1.91 mW
     - 1.68 mW
     - 2.19 mW
     - settle
   * - Outputs within 0.5%, after ``en`` rises
     - 182 ns
     - 230 ns
     - 159 ns
     - settle
   * - Outputs within 0.5%, after a supply step from 0.7 of the supplies
     - 228 ns
     - 272 ns
     - 206 ns
     - settle

The standby figure covers the bias block alone. The standby bench of every
analog block is not built yet. The settle figures come from
``python3 -m aalu.settle --corner NAME``, with each output in its block's
input diode.

Enable generator
----------------

The enable generator's own testbench (``python3 -m aalu.enable --corner
NAME``) drives it from a CML ring clock and the divider, samples
``divstate`` with a kit flip-flop at offsets across each of the 16 ring
cycles of a divider period, and sweeps the ring's phase at the ``injrep``
fall over the lock points of every width code to give the lock-phase
sample's margin. Figures from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Samples more than one state off
     - 0 of 96
     - 0 of 96
     - 0 of 96
   * - Least retime margin of the four state bits
     - 97 ps
     - 58 ps
     - 68 ps
   * - Lock-phase margin, worst width code (50 ps wanted)
     - 66 ps
     - 23 ps
     - 29 ps
   * - vdda current
     - 2.77 mA
     - 2.61 mA
     - 2.84 mA

Closed loop
-----------

The loop bench runs every analog block as transistors with the loop logic in
d_cosim (``doc/notes/loop.rst``). The ring wakes from a 300 ns standby lead-in
in which the bias block, the DAC and the pulse generator settle and the logic
closes the hold switch, so the DAC holds vtune through the run. Two short
tracking runs on either side of the lock window place the locked ring's
null, and the main run starts there in the track gear with the track width
from the phase transfer. The reference steps 15 ps late at the seventh edge
after the wake, and the ring's response is compared with the model's from
the same phase transfer. Beside the main run, two runs of the same length
start 0.3% fast and 0.3% slow of the null with the logic tracking in the
acquire gear, where pretune can leave the ring, and the bench's spur is the
worst of the three.

The figures are from the loop bench in a clean-clone ``bash .ci/run``
(``signoff run``) on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bias output to the ring, buffers and pulse generator
     - 99.9 uA
     - 90.3 uA
     - 110.5 uA
   * - Track width from the phase transfer (margin, slope, fixed step)
     - pw 0 (72.9 ps, 1.27, -5.5 ps)
     - pw 0 (68.0 ps, 1.34, -12.8 ps)
     - pw 2 (88.5 ps, 1.50, -19.8 ps)
   * - Free run's null, tracking runs' null, start code
     - 28.2, 26.9, 27
     - 43.3, 42.6, 39
     - 31.3, 30.7, 30
   * - Phase error at the first injection
     - 27 degrees
     - 21 degrees
     - 14 degrees
   * - Lock drift, last 8 reference cycles
     - 1.58 ps
     - 1.76 ps
     - 1.38 ps
   * - Reference spur, worst of the three runs (failing)
     - -24.8 dBc
     - -23.5 dBc
     - -22.0 dBc
   * - Reference spur, main run preset at the null
     - -38.5 dBc
     - -32.9 dBc
     - -31.8 dBc
   * - Reference spur, runs 0.3% fast and slow
     - -24.8 and -25.4 dBc
     - -23.5 and -24.9 dBc
     - -23.9 and -22.0 dBc
   * - Step at each injection, runs 0.3% fast and slow
     - 18.2 and -17.3 ps
     - 17.7 and -15.2 ps
     - 19.7 and -24.0 ps
   * - Lock point, runs 0.3% fast and slow
     - 0 and 1
     - 0 and 0
     - 0 and 1
   * - D's mean and the code's move, runs 0.3% fast and slow
     - +0.29, -0.37 and +0.12, -0.25
     - 0, 0 and -0.23, +0.11
     - +0.17, -0.25 and +0.12, -0.25
   * - Response to the 15 ps step against the model
     - 12.8%
     - 6.1%
     - 37.2%
   * - Analog power of the IP, both supplies
     - 57.9 mW
     - 43.8 mW
     - 72.0 mW
   * - Lane loads, own source
     - 18.9 mW
     - 15.6 mW
     - 23.3 mW
   * - Capture-to-sample margin
     - 1.75 ns
     - 1.11 ns
     - 1.94 ns
   * - CPU time of the bench, wall time
     - 6228 s, 2899 s
     - 4829 s, 2294 s
     - 8048 s, 3514 s

The spur meets -30 dBc only in the runs preset at the tracking null. Off
the null the spur is failing at every corner, because the tracking loop has
not taken the injection's net step out of the ring within the run. A code
moves the step by 3.4 to 4.8 ps, so the four to five codes of a 0.3% offset
take the acquire gear longer than the 116.7 ns run. Where a run locked at
lock point 0, D took the right sign and the code moved towards the null,
except in the ss fast run, where the seven frames read zero. Where it locked
at lock point 1, window A holds none of the step (design review DR-65), D
took the wrong sign and the code moved away from the null. The row stands
in ``signoff/pending`` as unmet after three recorded attempts. An enable
generator with a clock select gave D the right sign at lock point 1, but
it raised the ss lock drift to 2.49 ps and is not in the design (loop
notes).

Power is specified at tt only, and covers the IP's own supplies. The lane
loads hang on their own source.

.. list-table::
   :header-rows: 1

   * - Block
     - vdda
     - vddd
   * - Phase buffers
     - 21.33 mW
     -
   * - Ring
     - 14.43 mW
     -
   * - Divider
     - 7.67 mW
     -
   * - Enable generator
     - 6.91 mW
     - 0.45 mW
   * - Pulse generator
     - 3.10 mW
     - 1.65 mW
   * - Bias
     - 1.91 mW
     -
   * - DAC
     - 0.32 mW
     -
   * - TDC
     -
     - 0.16 mW
   * - Reference receiver
     -
     - 0.01 mW

Model
-----

The model bench fits the edge-by-edge model to the block benches at each
corner and runs the logic's RTL in cocotb around it for the lock times. The
random jitter is an estimate from the ring's impulse sensitivity (charge
kicks in one transient) and .noise at the cycle's bias points, the
reference's phase noise times 16 shaped by the injection, and the TDC and DAC
through the loop. ngspice has no periodic noise analysis, so it is not a
measured jitter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Random jitter, 10 kHz to 78 MHz (estimate)
     - 1.81 ps
     - 2.03 ps
     - 1.71 ps
   * - of which ring, reference x16, DAC, TDC
     - 1.67, 0.70, 0.07, 0.09 ps
     - 1.91, 0.68, 0.07, 0.11 ps
     - 1.48, 0.84, 0.07, 0.12 ps
   * - Cold-start lock, worse of the two sides (RTL around the model)
     - 12.5 us
     - 13.0 us
     - 12.5 us
   * - Wake-up lock, 1% above and below (RTL around the model)
     - 1.66 us
     - 1.81 us
     - 1.73 us
   * - Width law, rms misfit of the correction fraction (tau at its bound)
     - 0.24
     - 0.07
     - 0.38
   * - Slope at the null: model curve, bench points
     - 1.271, 1.272
     - 1.222, 1.226
     - 1.509, 1.509

The model is fitted at the bias block's own outputs (99.9, 90.3 and
110.5 uA), as the loop runs. It steps the ring by a monotone curve through
the phase-transfer bench's own points that keeps the bench's slope at the
null within 0.3%. It places window A by the lock phase, as an enable
generator with a clock select would, which the transistor enable generator
does not yet do (``signoff/pending``, model_window_place). The figures are
from the model bench in a clean-clone ``bash .ci/run`` at each corner, on the
schematic, with the enable generator of the design. The model's TDC settles
its stage at every stop and takes its resolution from the speed dither, as
the transistor TDC does. The logic bench (``python3 -m benches.logic.run``,
the RTL around the parameter sets stored in ``tests/cases``, model) misses
none of its 46 cases.

.. image:: plots/phase_noise_tt.png
