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
     - pw 0, -5.2 ps, 73.0 ps, 1.27
     - pw 0, -13.0 ps, 56.6 ps, 1.17
     - pw 1, -6.2 ps, 85.8 ps, 1.49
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
d_cosim, 131 ns from a supply step, from the lock window's centre (on the
side that the fixed step corrects) in the acquire gear, with the track width
from the phase transfer and the hold switch open (``doc/notes/loop.rst``).
vtune is preset less the supply step's coupling, which a 10 ns run at the
corner measures. The reference steps 15 ps late at the tenth edge, and the
ring's response is compared with the model's from the same phase transfer.
An operating-point start with the hold closed does not converge in ngspice
(``doc/notes/startup.rst``), so the tracking path through the DAC is not
exercised by this run. The figures are from the ``signoff run`` on a clean
clone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Track width from the phase transfer (margin, slope, fixed step)
     - pw 0 (72.9 ps, 1.27, -5.4 ps)
     - pw 0 (57.1 ps, 1.15, -12.6 ps)
     - pw 1 (85.8 ps, 1.49, -6.3 ps)
   * - Start, codes from the null
     - +1.0
     - +3.0
     - +1.4
   * - Supply step's coupling onto vtune
     - 52.9 mV
     - 45.8 mV
     - run stops at its first time point
   * - Phase error at the first injection
     - 35 degrees
     - no injection inside window A
     -
   * - Lock drift, last 8 reference cycles
     - 5.06 ps
     -
     -
   * - Reference spur, last 8 reference cycles
     - -18.6 dBc
     -
     -
   * - Response to the 15 ps step against the model
     - 93% of the step apart
     -
     -
   * - D in the last cycles, and the code's move
     - +1 count, -0.65 code
     -
     -
   * - Analog power of the IP, both supplies
     - 61.0 mW
     -
     -
   * - Lane loads, own source
     - 18.9 mW
     -
     -
   * - Injection position in window A
     - 312 ps
     -
     -
   * - Capture-to-sample margin
     - 1.61 ns
     -
     -
   * - D from the captures against D from the window lengths
     - within 1.57 counts
     -
     -
   * - CPU time of the bench
     - 1846 s
     -
     -

At tt the lock point still follows the settling bias through the run, by
about 2 ps a cycle at the end, which hides the 15 ps step. D reads +1 count
for a ring one code fast and the logic moves the code towards the null, but
the hold switch is open. At ss the enable generator's CMOS window path is
150 ps slower and the deck's first-cut logic applies no swallow offset, so
the injection falls outside window A. At ff the run stops at its first time
point on a DAC level shifter with the DAC's mirror gate preset.

Power is specified at tt only, and covers the IP's own supplies. The lane
loads hang on their own source.

.. list-table::
   :header-rows: 1

   * - Block
     - vdda
     - vddd
   * - Phase buffers
     - 22.54 mW
     -
   * - Ring
     - 15.26 mW
     -
   * - Divider
     - 8.04 mW
     -
   * - Enable generator
     - 7.26 mW
     - 0.45 mW
   * - Pulse generator
     - 3.24 mW
     - 1.70 mW
   * - Bias
     - 2.02 mW
     -
   * - DAC
     - 0.34 mW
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
     - 1.86 ps
     - 1.95 ps
     - 1.84 ps
   * - of which ring, reference x16, DAC, TDC
     - 1.67, 0.70, 0.08, 0.43 ps
     - 1.80, 0.66, 0.06, 0.31 ps
     - 1.59, 0.82, 0.08, 0.39 ps
   * - Cold-start lock, worse of the two sides (RTL around the model)
     - 12.5 us
     - 13.7 us
     - 13.6 us
   * - Wake-up lock, 1% above and below (RTL around the model)
     - 1.69 us
     - lock lost 1% above (listed)
     - 1.69 us
   * - Width law, rms misfit of the correction fraction
     - 0.24
     - 0.07
     - 0.38
   * - Model's own fitted slope at the null
     - 1.62
     - 1.70
     - 2.49

The model's two-harmonic fit of the phase transfer gives a steeper slope at
the null than the bench's points (1.17 at ss and 1.49 at ff), and at ss its
lock rings after the wake-up 1% above the stored code, so that case loses
the lock flag. The logic bench still runs around the parameter sets stored
in ``tests/cases`` for tt and ff and a stand-in plant at ss.

.. image:: plots/phase_noise_tt.png
