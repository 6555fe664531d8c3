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
- A kick pulls the mirror gate (``pgate``) down from ``vdda`` after ``en``
  rises, until an eight-unit copy of the diode carries 0.4 of its settled
  current (Start and wake-up, below).

Because the filter capacitor is also the hold capacitor, ``vtune`` is the
node that stores the state. The internal node ``vdac`` is resistive, so a
loop deck that presets the DAC sets ``.ic`` on ``vtune`` (and may set
``xdac.vdac`` to the same value to skip the first few hundred nanoseconds).
A deck that presets ``xdac.pgate`` must also preset ``xdac.ksense`` and
``xdac.kvdd`` to ``vdda`` and ``xdac.kick`` to 0. Otherwise ``ksense`` starts
at 0 under ``uic`` and the kick pulls the preset gate down until the copy has
charged ``ksense`` (19 mV down at 21 ns in a ``uic`` run of the DAC-alone
testbench at tt and code 32, none with the three presets).

``vtune`` sees only the gates of the tune stage, the off switch and the
capacitor. While held, ``vdac`` falls to 0 V once ``en`` goes low, so the
whole of ``vtune`` stands across the off switch.

Measured figures
----------------

All figures are from the schematic, with the fast start in place:
testbenches dac, dac_hold (code 63) and dac_noise (code 32, fed by the bias
block), run at each corner through ``aalu.spice``.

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
     - 3.39 MHz
     - 2.40 MHz
     - 4.66 MHz
   * - ``ibias`` pin voltage at 100 uA
     - 0.94 V
     - 0.86 V
     - 0.99 V
   * - vdda current with the 100 uA of ``ibias``, code 32
     - 227 uA
     - 226 uA
     - 227 uA
   * - Step on ``vtune`` when hold opens, code 63
     - +0.9 mV
     - +1.3 mV
     - +0.4 mV
   * - Droop over 100 us with the DAC off, code 63
     - 13 uV
     - 1.0 mV (125 C)
     - below 1 uV
   * - vdda current with the DAC off
     - 0.19 uA
     - 0.20 uA
     - 0.19 uA
   * - vtune noise at 1 kHz / 1 MHz, code 32
     - 810 / 183 nV/rtHz
     - 856 / 203 nV/rtHz
     - 768 / 162 nV/rtHz
   * - vtune noise, 10 kHz to 78 MHz, code 32
     - 370 uV rms
     - 377 uV rms
     - 356 uV rms

Against the DAC without the fast start, on the same testbenches, the static
transfer moves by at most 0.16 mV (ss), the pole by 0.1 %, the hold figures
by under 1 uV and 0.3 nA, and the noise by under 1 %. The vdda current is 2 to
3 uA higher, most of it the sink of the kick comparator. The testbench loads
``vtune`` with four sg13_hv_nmos gates (10 um by 0.5 um) as a stand-in for
the tune stage and 10 fF of route. The DNL carries no mismatch, since no
mismatch run was made.

The range scales with the load resistor, because the testbench's ``ibias``
is a fixed 100 uA. At ss only 0.2 V is left across the PMOS cells at code
63. That is the likely cause of the -0.44 LSB step at ss, which was not
traced further. The pole is treated below (Pole).

In the hold testbench ``ibias`` stops with ``en``, as in standby, and the
vdda current then is 0.2 uA, most of it the 10 Mohm output resistance of the
stand-in source.

Start and wake-up
-----------------

In standby ``xpoff`` holds ``pgate`` at ``vdda``. About 10 pF of hv PMOS gate
hangs on it, and the 25 uA reference branch alone slews it down by 0.7 to
0.8 V, so the cells stay off for 50 to 70 ns after ``en`` rises. From there
``pgate`` settles with a time constant of about 20 ns (its capacitance over the
diode's transconductance at 25 uA). Within 1 mV on a 1.5 V output means
``pgate`` within about 35 uV, which takes some six time constants.

The fast start compares an eight-unit copy of the diode (``xpsense``) with an
npn13G2 sink of about 2.5 uA on ``ksense``. The sink mirrors ``ibias`` with a
104 kohm emitter resistor, so it carries 0.4 of the copy's settled current at
every corner (2.41 uA at ff, 2.48 uA at tt, 2.56 uA at ss). While the copy is
short, an hv inverter raises ``kick`` and an hv NMOS pulls ``pgate`` down
through 40 kohm of rppd. The kick has brought ``pgate`` to its lowest point
30 to 37 ns after ``en``, 18 to 37 mV below its operating point (DAC-alone
testbench, every corner and code), and the diode pulls it back from there. An hv NMOS cascode with its gate on ``vddd`` holds the sink's collector
near 0.45 V. In standby ``en_hvb`` holds ``ksense`` and ``kick`` low, opens the
inverter's supply and takes the sink's base off ``ibias``.

On the start testbench's operating point the settled output moves by at most
0.25 mV at every corner and code (base current of the sink) and the enabled
power rises by 6 to 7 uW. The DAC's standby power moves by under 0.02 nW at tt
and ff and rises from 13.6 to 14.2 nW at ss (leakage at 125 C), and the bias
block's standby power is unchanged. No kick fires in standby, because
``kick`` is held low there and the inverter has no supply.

DAC-alone testbench
~~~~~~~~~~~~~~~~~~~

The DAC's own part of a wake-up is measured by ``benches/dac_wake.sp``, which
``python3 -m aalu.settle`` runs at each of its codes. A current source stands
in for the bias output, steps to 100 uA with ``en`` at 20 ns over 1 ns, and
leaves out the bias block's own settling. The hold switch is open, and the
figure is the time after ``en`` from which ``vdac`` stays within 1 mV of its
value at the end of the 0.6 us run. The run fails if ``vdac`` still moves by
more than 0.1 mV over its last 200 ns.

Start figures
~~~~~~~~~~~~~

From the schematic, start testbench (``python3 -m aalu.settle --corner NAME``),
every figure in ns after ``en`` rises (wake-up) or after the supply step
(start), at codes 0 / 32 / 63.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss (125 C)
     - ff (-40 C)
   * - ``vdac`` within 1 mV, DAC alone, without the kick
     - 
     - 179 / 232 / 285
     - 206 / 262 / 287
     - 163 / 206 / 255
   * - ``vdac`` within 1 mV, DAC alone
     - 150
     - 125 / 164 / 75
     - 147 / 161 / 187
     - 112 / 153 / 169
   * - ``vdac`` within 1 mV after ``en``, with the bias block, without the kick
     - 
     - 289 / 326 / 349
     - 358 / 400 / 428
     - 254 / 287 / 308
   * - ``vdac`` within 1 mV after ``en``, with the bias block
     - 150
     - 290 / 328 / 355
     - 360 / 403 / 433
     - 255 / 289 / 313
   * - ``vtune`` within 1 mV after the supply step, without the kick
     - 
     - 360 / 376 / no run
     - no run / 425 / no run
     - 333 / 291 / 382
   * - ``vtune`` within 1 mV after the supply step
     - 
     - 394 / 446 / no run
     - no run / 545 / no run
     - 345 / 392 / 416

"No run" marks a start that ngspice stopped at its first time points, as
before the kick (start-up notes, Start figures).

With the bias block in place the DAC's figures are no better than before,
because they follow the bias block's ``ib_dac`` output. The output of the
DAC is proportional to ``ibias``, so 1 mV at 1.5 V needs ``ib_dac`` within
0.07 % of its final value. At tt and code 32 the wake-up run reads ``ib_dac``
21 % high 10 ns after ``en``, 5.4 % at 60 ns, 1.8 % at 120 ns, 0.7 % at 180 ns
and 0.28 % at 280 ns. Without the kick ``vdac`` rose late and met this
tail from below, and with the kick it follows it from above (16 mV high at
180 ns). The start after a supply step is slower than before for the same
reason. At ss and code 32 ``ib_dac`` is still 1.6 % high 200 ns after the step,
so ``vtune`` stands 21 mV high and settles within 1 mV only at 545 ns. The
DAC alone meets 150 ns at 4 of the 9 points and takes at most 187 ns (ss, code
63). The DAC cannot settle within 1 mV at 150 ns until the bias block's
``ib_dac`` settles within 0.07 % by then.

The attempts, each on the schematic with the DAC-alone testbench:

.. list-table::
   :header-rows: 1

   * - Design
     - Result
   * - Without a fast start
     - 179 / 232 / 285 ns at tt, 206 / 262 / 287 ns at ss, 163 / 206 / 255 ns
       at ff
   * - Replica diode and a 1 um hv PMOS pull-down one gate-source voltage
       below it (start testbench, tt, code 32)
     - wake-up 326 ns as without it, and ``vtune`` 5 mV lower at rest
   * - Kick as kept, but a sink of 0.85 of the copy, 20 kohm, sink collector
       straight on ``ksense``
     - tt code 32 186 ns, ``pgate`` 67 mV below its operating point when
       the kick released, ``vtune`` 1.0 mV higher at rest (Design failures)
   * - Kick as kept, with the reference doubled (50 uA into a 64-unit diode)
     - 83 / 109 / 141 ns at tt, 97 / 104 / 149 ns at ss, 74 / 106 / 74 ns at
       ff, but the second branch's base current moves ``vtune`` by -0.39 /
       -0.58 / -0.75 mV at tt, -1.2 / -1.8 / -1.2 mV at ss and -0.15 / -0.22 /
       -0.29 mV at ff, not kept
   * - A second reference branch, switched at its base, and a second 32-unit
       diode, switched at its drain, on only until about 60 ns after the kick
     - tt code 32 216 ns, code 63 253 ns, because the second diode's drain
       switching off threw ``pgate`` 10 mV up at 90 ns, not kept
   * - PMOS pull-down gated by ``ksense`` directly, 20 kohm
     - tt code 32 150 ns, code 63 208 ns, lands above the operating point
   * - Kick resistor 25 or 30 kohm, or a sink of 0.6 of the copy
     - 169 to 209 ns at tt, codes 32 and 63
   * - Kick resistor 50 kohm
     - worst 207 ns (ss, code 63)
   * - Kept: sink of 0.4 of the copy, 40 kohm
     - worst 187 ns (ss, code 63)

Doubling the reference halves the time constant of the final approach at the
same unit current, and it is the only change that met 150 ns at every point.
Its base current takes 0.25/beta of ``ibias`` from the input diode, which at
ss (hbt worst case, 125 C) is 0.1 % of the output, so it would move the
transfer by more than the 0.5 mV allowed. A base-current-free way to add the
second branch was not found.

Pole
----

The pole is 3.39 MHz at tt, 2.40 MHz at ss and 4.66 MHz at ff (testbench dac,
schematic), against 3 to 4 MHz. It is not changed. The load resistor reads
20.2 kohm at tt, 22.6 kohm at ss and 18.0 kohm at ff, the hold switch 2.65,
4.84 and 1.13 kohm at 1.5 V, and cap_cmim moves by 10 % with the corner, in
the same direction as rppd. With a hold switch of no resistance at all, the
ratio of the ss to the ff time constant would still be (22.6 x 1.1) / (18.0 x
0.9) = 1.53, while 3 to 4 MHz allows 1.33. The range of the DAC stays put
because ``ibias`` scales as 1/rppd, but every element that sets the pole moves
the same way at the corners, and the port list has no trim input. Moving the
tt pole would change the tt figures, so that was not tried either.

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
- The first kick sink had its collector straight on ``ksense``, which stands
  near 2.4 V at rest, above the BVceo of npn13G2. Avalanche current reversed
  its base current and raised ``vtune`` by 1.0 mV at tt, code 32. An hv NMOS
  cascode with its gate on ``vddd`` now holds the collector near 0.45 V.
- With ``ksense`` floating in standby and the sink's base on ``ibias``, the
  standby operating point of the DAC-alone testbench did not converge at ff
  for two of three kick resistors (NaN in the npn13G2 temperature limiter).
  ``ksense`` is now held low in standby and the sink's base is switched off
  ``ibias``. With that switch 1 um wide, the hold testbench stopped at ss at
  the power-down ("timestep too small" on ``xqin``). It is 2 um wide now, and
  the hold testbench runs at all three corners. This is a numerical margin, not
  an understood cause.
