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
     - -40 to 125 C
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
     - pw 0, +12.5 ps, 42.1 ps, 1.02
     - not fitted (the gate width drifts from 162 to 82 ps in the run)
     - pw 2, -13.4 ps, 94.4 ps, 1.47
     - model (phase_transfer)
   * - TDC stage delay (one count)
     - 39.6 ps
     - 55.4 ps
     - 28.9 ps
     - tdc sweep
   * - TDC missing and repeated counts over the sweep
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - tdc sweep
   * - TDC captures ready before the odd reference edge
     - 2.30 ns
     - 2.08 ns
     - 2.37 ns
     - tdc sweep
   * - DAC range, code 0 to 63
     - 1.00 to 1.99 V
     - 1.11 to 2.18 V
     - 0.90 to 1.79 V
     - dac
   * - DAC filter pole
     - 3.38 MHz
     - 2.40 MHz
     - 4.66 MHz
     - dac

The pulse generator was also run at ss with -40 C (conduction 139 to
273 ps) and at ff with 125 C and the low supplies (77 to 160 ps), and
switches at every code at both. Between pulses each driver gate is held at
a replica level, so the first pulse after a gap of two reference cycles is
within 2.9 ps of the train at every corner. The TDC sweep spans
windows of 16 to 21 counts in quarter-count steps, and two other ss sweeps
of the same netlist gave a ready time of 1.98 and 1.89 ns.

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
cycles of a divider period, and checks the lock-phase sample at the two
ring phases at which the injection can lock.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Samples more than one state off
     - 0 of 96
     - 8 of 64
     - 0 of 96
   * - Lock-phase sample after the ring crossing
     - 69 ps
     - not run
     - 31 ps
   * - vdda current
     - 2.77 mA
     - 2.61 mA
     - 2.84 mA

Closed loop
-----------

The loop bench runs every analog block as transistors with the loop logic in
d_cosim, 124 ns from a supply step, at the null code with the track width
from the phase transfer and the hold switch open (``doc/notes/loop.rst``).
An operating-point start with the hold closed does not converge in ngspice
yet (``doc/notes/startup.rst``), so the tracking path through the DAC is not
exercised by this run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Track width from the phase transfer
     - pw 0
     - fit stops (DR-40)
     - pw 2
   * - Phase error at the first injection
     - 102 degrees
     -
     - 43 degrees
   * - Lock drift, last 8 reference cycles
     - 28.8 ps
     -
     - 97.9 ps
   * - Reference spur, last 8 reference cycles
     - -28.1 dBc
     -
     - -15.2 dBc
   * - Analog power of the IP, both supplies
     - 51.7 mW
     -
     - 63.1 mW
   * - Lane loads, own source
     - 18.9 mW
     -
     - 23.3 mW
   * - Injection position in window A
     - 428 ps
     -
     - 804 ps
   * - Capture-to-sample margin
     - 1.93 ns
     -
     - 2.45 ns
   * - D from the captures against D from the window lengths
     - within 0.12 counts
     -
     - within 0.09 counts
   * - CPU time of the bench
     - 1606 s
     -
     - 2486 s

At tt the ring locks from 102 degrees and settles near 320 ps by the fifth
cycle, then slides as the bias settles with vtune 59 mV above the null after
the supply step. At ff the injection falls at the closing edge of window A.
The figures are from the ``signoff run`` on a clean clone.

Power is specified at tt only, and covers the IP's own supplies. The lane
loads hang on their own source.

.. list-table::
   :header-rows: 1

   * - Block
     - vdda
     - vddd
   * - Phase buffers
     - 21.40 mW
     -
   * - Ring
     - 14.45 mW
     -
   * - Divider
     - 7.69 mW
     -
   * - Pulse generator
     - 2.40 mW
     - 1.50 mW
   * - Enable generator
     - 1.95 mW
     - 0.17 mW
   * - Bias
     - 1.64 mW
     -
   * - DAC
     - 0.31 mW
     -
   * - TDC
     -
     - 0.17 mW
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
     - 1.88 ps
     - not run
     - 1.81 ps
   * - of which ring, reference x16, DAC, TDC
     - 1.68, 0.61, 0.11, 0.55 ps
     -
     - 1.58, 0.81, 0.09, 0.35 ps
   * - Cold-start lock, worse of the two sides (RTL around the model)
     - 12.5 us
     - not run
     - 13.1 us
   * - Wake-up lock, 1% above and below (RTL around the model)
     - 1.66 us
     - not run
     - lock falls about 33 cycles after it rises (listed)
   * - Width law, rms misfit of the correction fraction
     - 0.09
     -
     - 0.34
   * - Model's own fitted slope at the null
     - 0.80
     -
     - 2.62

At ff the model's two-harmonic fit of the phase transfer has a slope of 2.62
at the null, where the bench's points give 1.47, so the model's lock rings
from cycle to cycle there, and its wake-up cases lose the lock flag. At ss
the phase-transfer fit stops, so the model has no parameter set there and
the logic bench keeps its stand-in plant at ss.

.. image:: plots/phase_noise_tt.png
