Tuning DAC
==========

Design
------

The DAC is a steered PMOS current DAC on ``vdda`` into an rppd load
resistor, with the filter capacitor on the far side of the hold switch.

- ``ibias`` (100 uA) sinks into a diode-connected npn13G2 (Nx=4, 2 kohm
  emitter resistor). A second npn13G2 (Nx=1, 8 kohm) mirrors a quarter of it
  at equal current density into a diode of 32 unit sg13_hv PMOS devices, so
  one unit carries about 0.78 uA.
- A fixed cell of 63 units sets 1.0 V at code 0. Six binary cells of 1 to 32
  units are steered either to ``vdac`` or to ``vss``, so the supply current
  does not move with the code.
- The load resistor (about 20 kohm) and the 1.6 pF cap_cmim on ``vtune``
  set the pole. The hold switch (sg13_hv transmission gate, W = 4 um) sits
  between them and carries no DC current, so its resistance only adds to the
  pole's resistance and does not move the static transfer.
- The code bits, ``hold`` and ``en`` go through cross-coupled sg13_hv level
  shifters to ``vdda``. ``en`` low opens the reference branch and pulls the
  mirror gate to ``vdda``.

Because the filter capacitor is also the hold capacitor, ``vtune`` is the
node that stores the state. The internal node ``vdac`` is resistive, so a
loop deck that presets the DAC sets ``.ic`` on ``vtune`` (and may set
``xdac.vdac`` to the same value to skip the first few hundred nanoseconds).

``vtune`` sees only the gates of the tune stage, the off switch and the
capacitor. While held, ``vdac`` falls to 0 V once ``en`` goes low, so the
whole of ``vtune`` stands across the off switch.

Measured figures
----------------

All figures are from the schematic, testbenches dac and dac_hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vtune at code 0
     - 1.001 V
     - 1.114 V
     - 0.898 V
   * - vtune at code 63
     - 1.990 V
     - 2.175 V
     - 1.790 V
   * - LSB
     - 15.7 mV
     - 16.8 mV
     - 14.2 mV
   * - DNL, no mismatch
     - +0.011 / -0.016 LSB
     - +0.047 / -0.44 LSB
     - +0.007 / -0.009 LSB
   * - Pole, step of code 0 to 32
     - 3.38 MHz
     - 2.40 MHz
     - 4.66 MHz
   * - ``ibias`` pin voltage at 100 uA
     - 0.94 V
     -
     -
   * - vdda current with the 100 uA of ``ibias``
     - 224 uA
     - 224 uA
     - 224 uA
   * - Step on ``vtune`` when hold opens, code 63
     - +0.9 mV
     - +1.3 mV
     -
   * - Droop over 100 us with the DAC off, code 63
     - 13 uV
     - 1.0 mV (125 C)
     -

The testbench loads ``vtune`` with four sg13_hv_nmos gates (10 um by
0.5 um) as a stand-in for the tune stage and 10 fF of route. The DNL carries
no mismatch, since no mismatch run was made.

The range scales with the load resistor, because the testbench's ``ibias``
is a fixed 100 uA. At ss only 0.2 V is left across the PMOS cells at code
63. That is the likely cause of the -0.44 LSB step at ss, which was not
traced further. The pole holds
3 to 4 MHz at tt only. The corners move rppd and cap_cmim together by about
20% each way, so the pole spans 2.4 to 4.7 MHz.

In the hold testbench ``ibias`` stops with ``en``, as in standby, and the
vdda current then is 0.2 uA, most of it the 10 Mohm output resistance of the
stand-in source.

Start and wake-up
-----------------

In standby ``xpoff`` holds the mirror gate (``pgate``) at ``vdda``. After
``en`` rises, the 25 uA reference branch slews about 10 pF of hv PMOS gate
down by 0.7 to 0.8 V, so the cells stay off for 50 to 70 ns and the output
settles within 1 mV only after 250 to 430 ns. The figures by corner are in
the start-up notes (start testbench, schematic). This misses the 300 ns
target at tt and ss.

One attempt at a faster start was simulated at tt (code 32, start testbench)
and not kept. A four-unit replica diode fed about 3 uA from ``ibias`` set a
level one PMOS gate-source voltage below it, and a 1 um hv PMOS from
``pgate`` to ``vss`` with its gate on that level was to pull ``pgate`` down
while it stood above the replica. The pull-down was too weak to matter (wake-up
326 ns against 326 ns without it), and at rest it took enough current to move
``vtune`` at code 32 by 5 mV (0.35 %). A pull-down that is strong while far
from the target and off at it needs more than one device, and it was not
tried further.

Design failures
---------------

- The first bench stepped the code bits with ``alter`` inside a loop of
  ``op`` runs, and the loop variables disappeared, because every ``op``
  opens a new plot. The static transfer now uses one DC sweep of a code
  voltage that bench-side sources split into bits.
- The bits were taken with ``floor`` of the swept value, and a sweep point
  a hair below an integer gave the wrong code and a DNL of 31 LSB. Half an
  LSB is added before ``floor``.
- With a 1 um hold switch the pole came out at 2.5 MHz, because the switch
  added about 8 kohm to the load resistor. The switch is now 4 um and the
  capacitor was resized for 3.4 MHz.
- The rppd resistors were first written with an R prefix, which ngspice
  reads as a plain resistor with unknown parameters. They are subcircuits
  and need an X prefix.
