Injection strength and phase transfer
=====================================

Design
------

Each injection shorts stage 0 of the ring through an sg13_hv PMOS switch
(W = 120 um, L = 0.4 um, ng = 24) while ``inj_b`` is low. On its own the
switch fights the stage's 1.29 mA tail through the 280 ohm loads, so it only
attenuates the stage. The step that each injection gives the ring then has a
large fixed part and a small restoring part, and the tracking null sits near
the edge of the lock window.

We therefore take the drive away from stage 0 for the length of the pulse.
A second sg13_hv PMOS (``XPst0``, W = 20 um, L = 0.45 um) has its gate on
``inj_b`` and its drain on the emitter of stage 0's fixed tail transistor.
While ``inj_b`` is low it feeds about 2 mA into the 97 ohm emitter resistor,
which lifts the emitter and cuts the tail current by 87% at ss, 96% at tt and
more than 99% at ff (50 ps rail-to-rail gate, probe of the phase-transfer
testbench). The switch then meets almost no drive and empties the stage.

- Stages 1 to 3 carry the same PMOS on their tail emitters with the gate at
  ``vdda``, so all four tails see the same load.
- No ring node gains any load, so the band table and the supply pushing are
  those of the ring without the steering device.
- The gate load on ``inj_b`` grows from the 120 um switch alone to the
  equivalent of a 143 um switch, inside the 200 um that the pulse
  generator's driver is sized for.
- The ring's port order is unchanged, and its average supply current moves
  by under 0.1 mA over the width codes.

Phase transfer
--------------

The net step ``s(e)`` is the advance that one injection gives the ring,
against the phase error ``e`` before it. ``e`` is the time from the switch
release to the crossing that the free-running ring would have made, positive
when the ring is late. The switch acts alike on both polarities, so ``s``
repeats every half ring period. The error after an injection is ``e - s``,
so a null is stable where ``ds/de`` lies between 0 and 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - c
     - fixed step, the mean of ``s`` over every phase, advance positive
   * - r_max
     - largest restoring step that opposes ``c``
   * - lock margin
     - distance from zero to the nearer edge of the window
       [min s, max s], which is r_max less abs(c)
   * - lock slope
     - ``ds/de`` where ``s`` rises through zero, 1 for a full correction
   * - alpha
     - ``ds/de`` where the restoring part ``s - c`` rises through zero

The specification asks for a lock margin of at least 8 ps and a slope of at
least 0.5 at the track width and every corner. Among the codes that meet
both with a slope under 2, the track width is the one with the least
abs(c). With no code passing, it is the code nearest to passing.

Testbenches
-----------

``benches/phase_transfer.sp`` holds the ring, its phase buffers with lane
loads and the divider input, and the pulse generator, which is driven from a
50 ohm reference source through the pad and refrx. The reference intervals
are five ring periods less a seeded random part of up to half a ring period,
so every injection meets a phase error anywhere in the half period, whatever
the step before it. One 30 ns run gives 13 or 14 injections a code. The ring
settles to within 0.2 ps of its new line 0.4 ns after a release, and the
crossings from 0.45 ns after a release to the next pulse serve as the line
after one injection and before the next.

``benches/phase_transfer_gate.sp`` is the same testbench with ``inj_b`` driven
by a rail-to-rail source through 50 ohm, low for 50, 100, 150 or 200 ps with
40 ps edges at codes 0 to 3. It judges the ring against the width span that
the pulse generator is to give.

``aalu.injfit.phase_transfer(corner, workdir, processes=2, codes=None,
null=None, driver="pulsegen")`` runs the codes, fits each and returns the
figures of every code, the track code with its margin and slope, and the
width law, and writes them to ``transfer.json``. Without ``null`` it first
finds the corner's 2.5 GHz band and vtune with ``fits.ring_null``.
``python3 -m aalu.injfit --corner tt --driver source`` prints the figures,
and ``--result`` with ``--plot`` draws the plot from a run's
``transfer.json``.

- The fit is a Fourier series in ``4 pi e / T`` up to the second harmonic.
  It gives ``c``, the window and r_max.
- The slopes are read from a parabola through the five measured points
  nearest each zero, because a strong injection gives a near sawtooth whose
  slope a short series gets wrong.
- A code whose pulse takes ``inj_b`` through vdda/2 too few times for a fit
  is listed as missed, and the track width is chosen from the others. The
  bench fails when no code injects.
- The maximum time step is 8 ps, 50 steps a ring cycle. Against 5 ps it moved
  the margin by 0.4 ps and the slope by 0.001 at tt and cut the CPU time by
  a third.

Results
-------

All figures are from the schematic with estimated wire loads, at the corner's
2.5 GHz null as ``fits.ring_null`` finds it (tt band 35 at 1.374 V, ss band
54 at 1.335 V, ff band 14 at 1.420 V). Each entry gives c, r_max, the lock
margin and the lock slope, and for the rail-to-rail gate the fit misfit.

.. list-table:: Rail-to-rail gate, testbench phase_transfer_gate
   :header-rows: 1

   * - Gate low
     - tt
     - ss
     - ff
   * - 50 ps
     - +15.2, 45.2, 30.1 ps, 1.00, 0.4 ps
     - +11.3, 36.6, 25.3 ps, 0.85, 0.8 ps
     - +17.3, 54.6, 37.3 ps, 1.11, 1.1 ps
   * - 100 ps
     - -12.2, 118.3, 106.2 ps, 1.48, 13.7 ps
     - -7.3, 83.2, 74.7 ps, 1.01, 10.8 ps
     - -25.0, 126.6, 101.6 ps, 1.52, 22.3 ps
   * - 150 ps
     - -48.6, 97.7, 49.1 ps, 1.45, 12.1 ps
     - -26.9, 84.7, 57.8 ps, 1.24, 14.1 ps
     - -52.4, 149.9, 97.5 ps, 1.92, 42.0 ps
   * - 200 ps
     - -90.3, 96.3, 6.0 ps, 1.78, 15.4 ps
     - -53.2, 90.1, 37.0 ps, 1.22, 11.9 ps
     - -89.8, 104.2, 14.4 ps, 1.68, 42.7 ps
   * - Track width
     - 100 ps, margin 106.2 ps, slope 1.48
     - 100 ps, margin 74.7 ps, slope 1.01
     - 50 ps, margin 37.3 ps, slope 1.11
   * - Ring current from vdda, with the 100 uA of ``ibias``
     - 5.87 to 5.94 mA
     - 5.00 to 5.06 mA
     - 6.34 to 6.46 mA
   * - CPU time, two processes, null search included
     - 216 s
     - 251 s
     - 308 s

.. figure:: ../plots/phase_transfer_tt.png

   Net step against phase error at tt, rail-to-rail gate. The points of each
   code are joined and its Fourier fit is dashed.

From 100 ps on the transfer is a steep sawtooth. The step rises with a slope
of 1.0 to 1.9 and falls back over a few picoseconds, which the Fourier fit
cannot follow, so its misfit grows to 11 to 43 ps while the slopes, read from
the points, stay sound. The fixed step turns from an advance into a retard
that grows with the width, and at 200 ps it leaves 6 ps of margin at tt.
A slope above 1 overcorrects, so the error changes sign from one injection
to the next as it decays.

Through the pulse generator of the current cut the gate does not swing fully
at the narrow codes, so the ring sees a weaker pulse than the width suggests.

.. list-table:: Pulse generator of the current cut, testbench phase_transfer
   :header-rows: 1

   * - Code, gate width below vdda/2
     - tt
     - ss
     - ff
   * - pw 0
     - 46 ps: +18.0, 22.3, 4.2 ps, 0.42
     - no injection
     - 55 ps: +21.2, 41.0, 19.8 ps, 0.90
   * - pw 1
     - 109 ps: +18.9, 46.7, 27.8 ps, 0.71
     - 92 ps: +22.3, 16.9, -5.4 ps, no lock
     - 97 ps: +7.6, 73.2, 65.6 ps, 1.22
   * - pw 2
     - 162 ps: +6.8, 48.5, 41.7 ps, 1.00
     - 171 ps: +33.3, 12.3, -21.0 ps, no lock
     - 132 ps: -21.7, 96.6, 74.9 ps, 1.45
   * - pw 3
     - 211 ps: -14.1, 85.6, 71.5 ps, 1.36
     - 247 ps: +43.9, 9.4, -34.5 ps, no lock
     - 161 ps: -39.9, 96.3, 56.4 ps, 1.51
   * - Track width
     - pw 2, margin 41.7 ps, slope 1.00
     - none locks
     - pw 1, margin 65.6 ps, slope 1.22
   * - CPU time, one process, null search included
     - 261 s
     - 261 s
     - 338 s

At ss this pulse generator's driver takes ``inj_b`` down only to 1.28 V at
pw 0 and to 0.97, 0.72 and 0.49 V at pw 1 to 3, on slow edges. Neither the
switch nor the steering device turns fully on, and every code gives a fixed
advance of 22 to 44 ps with under 17 ps of pull.

The pulse generator under redesign was run once through the same testbench,
with its netlist of that moment and the null given.

.. list-table:: Pulse generator under redesign, testbench phase_transfer
   :header-rows: 1

   * - Code, gate width below vdda/2
     - tt
     - ff
   * - pw 0
     - 101 ps: +5.8, 62.7, 56.8 ps, 1.09
     - 66 ps: +14.3, 66.8, 52.5 ps, 1.19
   * - pw 1
     - 140 ps: -17.3, 92.9, 75.6 ps, 1.43
     - 108 ps: -14.2, 116.7, 93.4 ps, 1.59
   * - pw 2
     - 174 ps: -41.4, 84.6, 43.3 ps, 1.30
     - 140 ps: -49.8, 84.6, 34.8 ps, 1.54
   * - pw 3
     - 203 ps: -56.4, 108.1, 51.7 ps, 1.37
     - 165 ps: -55.6, 124.9, 69.3 ps, 1.56
   * - Track width
     - pw 0, margin 56.8 ps, slope 1.09
     - pw 1, margin 93.4 ps, slope 1.59
   * - CPU time, null given
     - 268 s
     - 398 s

At ss its gate width drifted through each 30 ns run, from 110 to 74 ps at
pw 0 and from 249 to 173 ps at pw 3, so fewer than eight pulses of a code
stayed within 10% of one width and the corner gave no figure.

Width law
---------

The specification's law is alpha(w) = 1 - exp(-w / tau), with tau set by the
switch resistance and the node capacitance. With the tail steered away the
stage empties through the switch alone, with tau near R C / 2 = 53 ohm times
130 fF, about 7 ps at band 35. The narrowest pulse is seven such time
constants long, so the law predicts a full correction from 50 ps on.

The ring corrects more than that. alpha is 0.90 to 1.30 at 50 ps and 0.93
to 1.42 at the wider codes, mostly above 1, which the law cannot give. Its
tau therefore runs to the short end of the search or leaves a large misfit. A
scaled form A (1 - exp(-w / tau)) fits within 0.08 to 0.13.

.. list-table:: Fits of alpha over the four codes, rail-to-rail gate
   :header-rows: 1

   * - Form
     - tt
     - ss
     - ff
   * - 1 - exp(-w / tau)
     - tau 0.5 ps, rms 0.28
     - tau 22 ps, rms 0.12
     - tau 0.5 ps, rms 0.23
   * - A (1 - exp(-w / tau))
     - A 1.31, tau 23 ps, rms 0.08
     - A 1.14, tau 37 ps, rms 0.08
     - A 1.19, tau 0.5 ps, rms 0.13
   * - A abs(sin(2 pi w / T))
     - rms 0.61
     - rms 0.61
     - rms 0.67

Supply pushing
--------------

The steering device sits on no ring node, and the pushing with it in place
is that of the ring alone. It is measured with ``fits.supply_pushing``, which
moves every analog supply of the ring sweep testbench by 50 mV either way
with an ideal ``ibias``. The bias block and the DAC are not in that
testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - At the null
     - Band 32, 1.5 V
   * - tt
     - +0.16 %/V (band 35, 1.374 V)
     - +0.26 %/V
   * - ss
     - +0.76 %/V (band 54, 1.335 V)
     - +0.73 %/V
   * - ff
     - +0.01 %/V (band 14, 1.420 V)
     - +0.10 %/V

The ss figure misses the specification's 0.6 %/V. At band 54 it grows from
0.77 %/V at a vtune of 1.0 V to 1.71 %/V at 2.0 V, so part of it comes with
the tune current.

Attempts
--------

Every attempt below keeps the ring nodes' loads, so the range rows of each
are those of the ring sweep (tt 1.760 to 3.697 GHz, ss 1.409 to 2.896 GHz,
ff 2.169 to 4.564 GHz, overlap at least 0.98 of a step) and its pushing is
that of the table above. The ring current is 5.87 mA at tt in each. The
runs with the pulse generator at ss and the first row used 36 ns runs, and
the first row 5 ps steps.

.. list-table::
   :header-rows: 1

   * - Ring
     - Gate
     - Figures (c, r_max, margin, slope)
   * - 120 um switch, no steering
     - pulse generator, tt
     - pw 0 (60 ps): +21.3, 22.8, 1.5 ps, 0.28. pw 1 (121 ps): +33.0, 25.1,
       -8.0 ps, no lock
   * - 120 um switch, no steering
     - rail-to-rail
     - tt 50 ps: +20.3, 32.5, 12.2 ps, 0.75. tt 100 ps: 27.4 ps, 0.87.
       tt 200 ps: no lock. ss 50 ps: +15.0, 28.2, 13.2 ps, 0.74
   * - steering, 40 um PMOS
     - pulse generator
     - tt pw 0 (28 ps): +14.5, 24.1, 9.6 ps, 0.54. ff pw 0 (46 ps): +16.6,
       52.3, 35.7 ps, 1.05. ss pw 0 no injection, pw 1 (68 ps): 3.6 ps, 0.35
   * - steering, 40 um PMOS
     - rail-to-rail
     - tt 50 ps: +9.7, 54.0, 44.4 ps, 1.15. ss 50 ps: +6.4, 45.0, 38.6 ps,
       1.00. tt 100 ps: -52.9, 152.3, 99.3 ps, 1.47. tt 150 and 200 ps:
       retards of 80 and 119 ps, no lock
   * - steering, 20 um PMOS (kept)
     - both
     - the results tables above

The 40 um device passes at 50 ps, but its retard at the wider codes outgrows
the pull, so we halved it. A 60 um device at ss and 50 ps gave 45.3 ps and
1.15 and was not taken further.

Failures met
------------

- When no width code met the slope bound, the track code's fallback scored
  a steeper slope as nearer to passing, so at ff with the bias block's
  currents it took pw 3 (slope 1.59, fixed step -55 ps) over pw 2 (1.50,
  -20 ps). The fallback now scores a slope over the bound by its distance
  from it, and breaks a tie on the fixed step.

- The earlier step testbench used a reference eight ring periods plus
  100 ps long. The injections then pulled the ring towards a lock with the
  reference, and three of eight points fell at one phase. The reference
  intervals are now seeded random, which spreads the errors evenly whatever
  the steps are.
- A Fourier fit read a slope of 0.60 where the points of a near sawtooth
  rise with a slope of 1.0. Slopes now come from the points themselves.
- With the steering device on ``inj_b`` the narrowest code of the current
  pulse generator never took the gate through vdda/2 at ss, and the missing
  fit failed the whole corner. Such a code is now listed as missed, and the
  ring was judged with the rail-to-rail gate as well.
- The pulse generator under redesign gave no pulse in this testbench when it
  was tried (``inj_b`` stayed at vdda for 36 ns at tt), so the runs above use
  the pulse generator of the current cut.
- With the 40 um steering device the 150 and 200 ps codes lost lock at tt,
  see the attempts.

Open points
-----------

- The pulse generator must swing ``inj_b`` fully at its narrowest code at
  ss and hold its width through a run. Through the pulse generator under
  redesign the phase transfer has figures at tt and ff only.
- Codes of 100 ps and wider overcorrect (slope 1.0 to 1.9) and retard the
  ring. Acquisition on a wide code needs its own run with the loop.
- Supply pushing at ss is 0.76 %/V against 0.6 %/V, with an ideal bias. The
  pushing with the bias block and the DAC in place is not measured.
- In the loop bench at ff (bias block's currents, null given) pw 0 was
  listed as missed, because its gate width fell from 67 to 28 ps over the
  train, and pw 1 passed the slope bound (1.57), so the track width was pw 2
  (margin 88.5 ps, slope 1.50, fixed step -19.8 ps). The same bench took
  pw 0 at tt (72.9 ps, 1.27, -5.5 ps) and ss (68.0 ps, 1.34, -12.8 ps), in
  315, 322 and 504 s of CPU at one process.
- The loop bench compares its reference step with the model through the
  model's own curve through these points, not through the two-harmonic fit,
  whose slope at the null of the near sawtooth runs well above the points'.
- One corner takes under 5 CPU minutes only with the null given. At ff it
  takes 208 s with the rail-to-rail gate and 279 s with the pulse generator
  of the current cut, against 308 s and 338 s when the null is searched
  first. Through the pulse generator under redesign it takes 398 s with the
  null given.
