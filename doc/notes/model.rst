Loop model
==========

``aalu/model.py`` is an edge-by-edge model of everything analog in the loop:
ring, injection, DAC and filter, divider, enable generator and TDC. The
logic is not modelled. The cocotb bench closes the RTL around ``Plant``, one
call a reference cycle, so the lock times come from the RTL itself.

Every parameter comes from a block simulation at the corner, made by
``fit_corner`` in the same run (``python3 -m aalu.model --corner NAME``).
Nothing is carried between runs. ``--write FILE`` also stores the parameter
set. ``tests/cases/model_tt.json`` and ``model_ff.json`` are written that
way for the logic bench and the tests. The ss set is missing, because the
phase-transfer bench does not complete at ss (see the failures below).

Equations
---------

We take the reference edge at the pad as the start of each cycle. The
injection falls at the switch release, ``injection_delay_s`` later.

- Ring. The natural frequency is the corner's ring table (64 bands, vtune
  1.0, 1.5 and 2.0 V) interpolated linearly in vtune, and extrapolated by at
  most 0.25 V beyond the table. The period is held for a whole reference
  cycle at the mean of vtune over that cycle.
- Injection. The error e is the time from the release to the nearest rising
  ring crossing, positive when the ring is late. Each injection advances
  every later crossing by the net step

  s(e) = c + r(e),  r(e) = sum over k of a_k sin(k x) + b_k cos(k x),  x = 4 pi e / T,

  the fit of the phase-transfer bench with two harmonics. Because r repeats
  every half period, the ring has two stable lock points 200 ps apart. The
  error of the next cycle is e - s(e) + 16 T - Tref.
- Width law. The correction fraction of each code is fitted to
  alpha = 1 - exp(-w / tau) over the four widths. Where the law's rms
  misfit is at most 0.1, r of each code is scaled to the law's fraction.
  Where it is larger, each code keeps its own measured transfer and the law
  is only reported.
- TDC. The gated ring's phase, in stage delays, grows by the window length
  over the stage delay in every captured window and is never reset, so the
  residue of one window is carried into the next. A capture is
  ``aalu.tdc.encode`` of the whole count modulo 112.
- DAC and filter. vtune approaches the DAC's transfer at the code with the
  pole of the DAC bench, once a reference cycle. With ``hold`` high vtune
  stays. In standby with the hold closed vtune decays towards 0 V.
- Divider. The state steps on every ring edge. ``div_rst`` clamps it at 7.
  With ``div_arm`` low the count resumes at the first ring edge
  ``release_s`` after the reference edge, and with it high at the first ring
  edge ``release_s`` after the next injection. That edge enters state 8. A
  rising ``swallow`` drops the third ring edge after it.
- Enable. The decode is high in states 2 and 3 (A) and 10 and 11 (B), and
  a latch clocked on the falling ring edge half a period before state 4
  (12) retimes it. Window A opens ``window_lag_s`` after that falling edge
  and closes ``window_lag_s`` plus ``window_a_extra_s`` after the falling
  edge before state 6 (14). An injection between those two falling edges
  therefore changes the length of A. A window is captured only if it closes
  in a cycle marked even. ``endet`` is A open at the even
  injection. ``lock_phase`` is a ring phase sampled by the even injection,
  chosen on the nearest 45 degree phase a quarter period from both lock
  points. ``divclk`` rises ``window_lag_s`` after the edge that enters
  state 8, and ``divstate`` is the Gray code of the state held
  ``window_lag_s`` before the next reference edge.
- Noise. The ring's free-running timing takes a Gaussian step of
  ``ring_jitter_s`` every reference cycle (seeded), which is the white part
  of the jitter estimate below.

Plant interface
---------------

``Plant(params, seed=1, fnat_scale=1.0, start_phase_s=0.0)`` starts with the
filter settled at mid code, the divider in a random state and a random TDC
residue. ``plant.fnat_scale`` and ``plant.reference_running`` may change
between steps. ``step(pins)`` takes one reference cycle.

.. list-table::
   :header-rows: 1

   * - Pin
     - Meaning
   * - ``band``, ``code``, ``pw``
     - ring band (0 to 63), DAC code (0 to 63), width code (0 to 3)
   * - ``hold``
     - 1 opens the hold switch, vtune kept
   * - ``inj_en``
     - injection on
   * - ``div_rst``, ``div_arm``, ``swallow``
     - divider reset, release on an injection, one-cycle swallow
   * - ``analog_en``
     - 0 in standby: ring, divider, enable, TDC and DAC mirror off
   * - ``even``
     - this reference cycle is the even one, so A and B are captured and
       ``endet`` and ``lock_phase`` update

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - ``capa``, ``capb``
     - 10-bit capture words, changed only in even cycles
   * - ``endet``, ``lock_phase``
     - injection inside A, sampled ring phase
   * - ``divstate``
     - Gray code of the divider state at the next reference edge
   * - ``divclk_edges``
     - times of ``divclk`` rising edges inside the cycle, in s
   * - ``fnat_hz``, ``vtune``, ``phase_error_s``, ``net_step_s``, ``slipped``
     - for checks only: natural frequency, filter voltage, e of this cycle,
       s of this cycle (0 without injection), 1 when the phase crossed the
       unstable point between two lock points

One step takes 30 to 40 us of CPU (figure ``plant_step_us``), so a 60 us
cold start of 9400 reference cycles costs under half a second in the model.

Phase step
----------

``phase_step_response(params, band, code, step_s, cycles)`` gives the delay
from each reference edge to the ring edge at its injection, after the
reference steps late by ``step_s`` from lock, with band and code frozen.
``agreement_pct(model, transistors, step_s)`` is the largest difference of
two such responses, each taken from its own first (locked) delay, as a
share of the step. ``linear_step`` is the largest step whose response,
divided by the step, stays within 0.1 of a 1 ps step's.

Random jitter estimate
----------------------

ngspice devices are silent in a transient, so the random jitter is an
estimate from simulated sensitivities and device noise, never a measured
jitter. It is made at the corner's ring null (band and vtune from the ring
table) and integrated from 10 kHz to 78 MHz.

- Impulse sensitivity. ``benches/ring_isf.sp`` runs the ring with its
  buffers and lane loads and gives stage 0 32 differential charge kicks of
  2 fC, each 20 ps long and five periods apart, in one transient at 200
  steps a cycle. The shift of the rising crossings after each kick, fitted
  against a line of common period through the crossings before and after
  it, gives the sensitivity in s/C against the kick's phase.
- Sources. ``benches/ring_noise.sp`` holds stage 3's outputs at eight
  levels that the running ring passes through, so stage 0 sits at that
  instant's bias point, and runs ``.noise`` and ``.ac`` of the stage 0
  differential. Noise voltage over transimpedance gives the noise current
  density at each bias point. The solver is Sparse, because KLU breaks
  ``.noise``.
- Ring. The white part (density at 100 MHz) adds as the cycle mean of
  sensitivity squared times density, and the excess at lower frequencies
  as the square of the cycle mean of sensitivity times its amplitude. The
  four stages add alike. The injection passes the ring's timing noise
  through (1 - 1/z) / (1 - (1 - beta)/z), beta being the phase-transfer
  slope at the null as read from the bench's points. Outside 0 < beta < 2
  no steady lock exists and no estimate is printed.
- Reference. The specification's -130 dBc/Hz at 100 kHz, on a slope of
  20 dB a decade that we assume, down to the -150 dBc/Hz floor. It is
  multiplied by 16 and passed through beta / (1 - (1 - beta)/z).
- DAC. ``benches/dac_noise.sp`` gives the vtune noise at the null code with
  the bias block in place. It moves the ring's frequency through the fine
  gain at the null and is shaped like the ring's own noise.
- TDC. The model's own TDC at lock gives the rms error of D in counts. It
  is taken as white at the frame rate, low-passed by the track gear (shift
  from ``rtl/tracking.sv``, DAC step, fine gain and stage delay, one update
  a frame) and moved into the lock point by 1/beta.

The refrx and pulse generator noise is not in the estimate.
``python3 -m aalu.model_plots build/model/tt/phase_noise.json`` draws
``doc/plots/phase_noise_tt.png``.

Parameters
----------

Each field of ``CornerParams`` comes from one block bench of the same run.

.. list-table::
   :header-rows: 1

   * - Fields
     - Bench (schematic)
   * - ``ring_vtunes``, ``ring_table_hz``
     - ring sweep, ``aalu.fits.ring_table``
   * - ``tdc_stage_s``
     - TDC sweep, ``aalu.tdc.characterise``
   * - ``pulse_width_s``, ``advance_s``, ``transfer_sin``, ``transfer_cos``,
       ``alpha``, ``fit_rms_s``, ``tau_s``, ``law_rms``, ``track_pw``
     - phase transfer, ``aalu.injfit.phase_transfer`` at the ring null
   * - ``injection_delay_s``
     - the same runs, reference edge at the source to the switch release of
       the track code
   * - ``dac_vtune``, ``dac_pole_hz``
     - ``benches/dac.sp``
   * - ``window_lag_s``, ``window_a_extra_s``, ``window_b_extra_s``,
       ``release_s``
     - ``benches/enable.sp``, divider released on an injection with arm high
   * - ``ring_jitter_s``
     - ``benches/ring_isf.sp`` and ``benches/ring_noise.sp``

The enable bench gives one release only, at its own ring phase. We centre
``release_s`` half a ring period before the counted edge it measured, so
the model puts the injection within half a period of the bench's place in
window A.

Results
-------

All figures are from the model bench, ``python3 -m aalu.model --corner NAME``
with two processes, on the schematic blocks of the corner. The random jitter
is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - Natural frequency, lowest and highest
     - 1.760 and 3.697 GHz
     - 2.169 and 4.564 GHz
   * - Least band overlap, in band steps
     - 1.31
     - 1.84
   * - Null (band, code), fine gain there
     - 34, 40, 108 MHz/V
     - 14, 37, 124 MHz/V
   * - Track width code, its gate width
     - 0, 80 ps
     - 2, 107 ps (pw 0 never switched the gate)
   * - Fixed step c at the track code (advance positive)
     - +12.5 ps
     - -13.4 ps
   * - Lock margin and slope, from the bench's points
     - 42.1 ps, 1.01
     - 94.4 ps, 1.47
   * - Lock margin and slope of the model's fit
     - 37.4 ps, 0.80
     - 94.4 ps, 2.62
   * - Width law: tau, rms misfit of the fraction
     - 0.5 ps, 0.070 (law used)
     - 0.5 ps, 0.34 (per-code transfers used)
   * - TDC stage delay
     - 39.1 ps
     - 28.9 ps
   * - DAC pole, DAC step
     - 3.38 MHz, 15.7 mV
     - 4.66 MHz, 14.2 mV
   * - Window A and B less two ring periods
     - +9.3 ps, +10.3 ps
     - +24.9 ps, +25.8 ps
   * - Largest linear reference step
     - 5 ps
     - 0 (the fit rings, see the limits)
   * - Peak impulse sensitivity
     - 1.38 ps/fC
     - 1.33 ps/fC
   * - Free-running jitter over one reference cycle
     - 1.92 ps
     - 1.75 ps
   * - D error at lock, track gear bandwidth
     - 0.76 counts, 10.8 kHz
     - 0.92 counts, 15.1 kHz
   * - Random jitter estimate: ring, reference, DAC, TDC
     - 1.68, 0.61, 0.11, 0.44 ps
     - 1.58, 0.81, 0.09, 0.35 ps
   * - Random jitter estimate, total (specification: at most 4 ps)
     - 1.85 ps
     - 1.81 ps
   * - Plant.step CPU
     - 37 us
     - 40 us

The ff column is the second ff run. The first ff run, on an earlier pulse
generator netlist, tracked at pw 2 with c = -50.5 ps, a
margin of 28.8 ps and slopes of 1.57 (points) and 2.17 (fit). It printed
2.51 ps with the fit's slope, at which no steady lock exists, and 1.91 ps
when its outputs were recomputed with the points' slope.

At tt the ring noise dominates the estimate. The free-running ring gathers
about 1.9 ps of timing jitter every reference cycle, and the injection
removes it only at the slope of the phase transfer. The phase noise by
source at tt is in ``doc/plots/phase_noise_tt.png``.

CPU of one corner
-----------------

.. list-table::
   :header-rows: 1

   * - Runs
     - tt
     - ff
   * - Ring table (64 bands, three vtunes)
     - 472 s
     - 711 s
   * - TDC sweep, phase transfer, DAC and enable
     - 486 s
     - 776 s
   * - Impulse sensitivity, ring and DAC noise
     - 260 s
     - 317 s
   * - Whole model bench
     - 1221 s
     - 1807 s

The noise benches stay under the 6 CPU minutes allowed. The TDC sweep takes
most of the block time.

Limits
------

- The width law says little. At tt its misfit is 0.070 only because tau
  ends on the lower bound of its scan (0.5 ps), where alpha is 1 at every
  width, and every measured fraction lies between 0.99 and 1.10. Under the
  law each code's fitted restoring step is scaled from its measured fraction
  to 1. At ff the misfit is 0.34, and each code keeps its own fitted
  transfer.
- The two-harmonic fit follows a near sawtooth in level but not in slope.
  At ff the fit's slope at the null of the track code is 2.62 against 1.47
  read from the bench's points, so the model's lock rings with a period of
  two reference cycles, ``linear_step_ps`` is 0 and a 20 ps step does not
  settle. The jitter estimate uses the slope read from the points.
- The ring noise bench holds stage 3 at static levels, so each bias point
  is quasi-static. The bias block's own noise is not in the ring term (see
  the failures below). The refrx and pulse generator noise is not in the
  estimate at all.
- The TDC term takes the D error as white at the frame rate. The track
  gear's shift is read from ``rtl/tracking.sv``, so an override at the top
  level is not seen.
- The release is fitted at one ring phase, and the injection's place in A
  can differ from the transistors' by up to half a ring period.

Runs
----

- tt, first run: the parameter set was written and the logic bench took
  it. Its window model was blind to the step (first failure below), and it
  printed 1.94 ps of random jitter with the fit's slope of 0.88.
- ff, first run: written, then replaced (see below the results table).
- tt, second run: written, figures above. It replaces the first set.
- ff, second run: written, figures above.
- ss: stopped three times, first at the enable check and then twice in the
  phase transfer (last two failures below). No ss set exists.

Design failures
---------------

- The first window model opened A one and a half periods plus the CMOS path
  after the rising edge that enters state 2. Both edges that set its length
  then came before the injection, so D read zero at every frequency. The
  window edges now follow the falling edge that clocks the retiming latch,
  which puts the injection between them.
- Ring noise moved a ring edge to just before the reference edge, and
  folding the edge time into one period dropped it. The divider lost a
  count and ``endet`` toggled from frame to frame with no slip. Edges are
  no longer folded.
- The first noise fit averaged over the kicks. Each kick moves the ring, so
  the kick phases are uneven, and the averages are now trapezoid means over
  the phase.
- ``.noise`` of the ring fed by the bias block never reached an operating
  point (NaN in the HBT temperature node, then six minutes of gmin
  stepping). The ring noise bench feeds the ring and buffers from 100 uA
  sources like the other ring benches. The DAC noise bench keeps the bias
  block, whose operating point converges there.
- The enable bench's second A and B openings fell after the end of the run
  with 13.3 ns after the measure start. The run now lasts 17.8 ns after it.
- At ss the enable bench's injection falls 41 ps before A opens. The check
  first required it inside A and stopped the fit. It now takes any place
  within two periods before A, which still times the release.
- The phase-step bench of the first fits stopped at one width code with
  "timestep too small" in the pulse generator. The fit now comes from the
  phase-transfer bench.
- At ss the phase-transfer bench stops with "only 6 pulses within 10% of the
  median width" (gate widths from 74 to 110 ps), and on a later pulse
  generator netlist with "only 4 pulses" (82 to 162 ps). The pulse widths
  at ss wander from pulse to pulse, so no ss parameter set was written.
