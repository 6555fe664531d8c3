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
   * - Supply pushing, ideal bias, 40 um switch
     - +0.21 %/V
     - +0.74 %/V
     - +0.27 %/V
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

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Switch conduction, pw 0 to 3, 40 um switch
     - 83, 127, 165, 202 ps
     - 69 to 289 ps (gate)
     - 90 to 169 ps (gate)
     - pulsegen
   * - Delay, refclk to switch on
     - 378 to 385 ps
     - 542 to 578 ps
     - 267 ps
     - pulsegen
   * - Window A length, A minus B
     - 809 ps, -1.2 ps
     - 786 ps, -1.3 ps
     - 825 ps, -0.9 ps
     - enable
   * - TDC stage delay (one count)
     - 41.2 ps
     - 46 ps
     - 31.5 ps
     - tdc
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

The standby figure covers the bias block alone. The standby bench of every
analog block is not built yet.

Closed loop
-----------

The loop bench runs every analog block as transistors with the loop logic in
d_cosim, 124 ns from a supply step, starting 0.3% slow of the null with the
hold switch open (``doc/notes/loop.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Phase error at the first injection
     - 132 degrees
     - 155 degrees
     - 122 degrees
   * - Lock drift, last 8 reference cycles
     - 11.1 ps
     - 12.2 ps
     - 86 ps
   * - Reference spur, last 8 reference cycles
     - -35.1 dBc
     - -22.1 dBc
     - -17.6 dBc
   * - Analog power, both supplies
     - 67.1 mW
     - 54.4 mW
     - 82.2 mW
   * - Injection position in window A
     - 588 ps
     - 111 ps
     - 547 ps
   * - Capture-to-sample margin
     - 1.74 ns
     - 0.65 ns
     - 2.02 ns
   * - CPU time of the run
     - 1149 s
     - 1061 s
     - 1844 s

The capture margin is under the 2 ns of the design review at tt and ss. The
TDC's D is not usable in the loop yet (``signoff/pending``). Power is
specified at tt only.
