Loop model
==========

``aalu/model.py`` is an edge-by-edge model of everything analog in the loop:
ring, injection, DAC and filter, divider, enable generator and TDC. The
logic is not modelled. The cocotb bench closes the RTL around ``Plant``, one
call a reference cycle, so the lock times come from the RTL itself.

Every parameter comes from a block simulation at the corner, made by
``fit_corner`` in the same run (``python3 -m aalu.model --corner NAME``).
Nothing is carried between runs. ``--write FILE`` also stores the parameter
set. ``tests/cases/model_tt.json``, ``model_ss.json`` and ``model_ff.json``
are written that way for the logic bench and the tests, and
``--params FILE`` prints the transfer figures of a stored set.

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
  every later crossing by the net step s(e), and the error of the next
  cycle is e - s(e) + 16 T - Tref. s repeats every half period, so the ring
  has two stable lock points 200 ps apart. s is built for each width code
  from the phase-transfer bench, as described below.
- Width law. The correction fraction of each code is fitted to
  alpha = 1 - exp(-w / tau) over the four widths, and tau and the rms misfit
  are printed (``law_tau_ps``, ``law_rms``). The model does not use the law,
  because every code has its own measured transfer.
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

Phase transfer
--------------

The phase-transfer bench gives 8 to 13 points a width code over one half
period, and its two-harmonic fit

  f(e) = c + sum over k of a_k sin(k x) + b_k cos(k x),  x = 4 pi e / T

follows a near sawtooth neither in slope nor at its peaks. The model
therefore steps the ring by a curve through the points themselves. The fit
is kept for its fixed step c, which the logic bench's calibration takes as
the centre of the lock window, and for comparison.

- The points are split into one rising and one falling arc over the half
  period, choosing the split whose least-squares monotone fit (rising on
  one arc, falling on the other) leaves the least error. A point that lands
  on the wrong side of the fold then joins the arc that it fits, and the
  curve rises once and falls once.
- Along an arc, the step between two neighbouring points blends linearly
  the parabolas through the five points of the arc nearest to each. This is
  how the bench reads its slope at the null, so the model's slope follows
  the points' own. The two ends of an arc keep their measured levels, and
  the step is held within the arc's measured range, so the lock window is
  that of the points.
- Between the arcs (the fold) the step moves from one end level to the
  next along a smooth step, 3 t^2 - 2 t^3.
- The curve is tabulated at 2048 errors over the half period of the bench's
  ring, in fractions of the period, and read by linear interpolation at the
  running ring's period.

The set stores c, a_k, b_k and the points (``point_errors_s``,
``point_steps_s``, ``point_period_s``), and the table is made when the set
is loaded. The bench prints ``lock_margin_ps`` from its fit and
``lock_slope`` from its points. ``bench_window`` gives the points' margin
and the bench's slope, and the tests hold every stored set to a model slope
within 10% and a model margin within 1 ps of them.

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
       s of this cycle (0 without injection), 1 when e crossed a falling
       zero of the track code's transfer (an unstable point) since the last
       cycle

One step takes 27 to 58 us of CPU (figure ``plant_step_us``, depending on
the load of the machine), so a 60 us cold start of 9400 reference cycles
costs under a second in the model.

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
       ``alpha``, ``fit_rms_s``, ``point_period_s``, ``point_errors_s``,
       ``point_steps_s``, ``tau_s``, ``law_rms``, ``track_pw``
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

The block figures are from the third model bench run at each corner,
``python3 -m aalu.model --corner NAME --processes 1``, on the schematic
blocks of the corner. The transfer and phase-step figures come from
``--params`` on the set that run wrote, with the transfer described above,
and the lock times from the logic bench around the same set. The random
jitter is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Natural frequency, lowest and highest
     - 1.760 and 3.697 GHz
     - 1.409 and 2.896 GHz
     - 2.169 and 4.564 GHz
   * - Least band overlap, in band steps
     - 1.31
     - 0.98
     - 1.84
   * - Null (band, code), fine gain there
     - 35, 24, 104 MHz/V
     - 53, 35, 85 MHz/V
     - 14, 37, 124 MHz/V
   * - Track width code, its gate width
     - 0, 107 ps
     - 0, 164 ps
     - 1, 91 ps
   * - Fixed step c of the fit at the track code (advance positive)
     - -5.2 ps
     - -13.0 ps
     - -6.2 ps
   * - Lock margin and slope of the bench's points
     - 69.1 ps, 1.27
     - 51.0 ps, 1.17
     - 75.5 ps, 1.49
   * - Lock margin and slope of the model
     - 69.1 ps, 1.24
     - 51.0 ps, 1.06
     - 75.5 ps, 1.37
   * - Lock margin and slope of the two-harmonic fit
     - 73.0 ps, 1.62
     - 56.6 ps, 1.87
     - 85.8 ps, 2.49
   * - Width law: tau, rms misfit of the fraction (printed only)
     - 0.5 ps, 0.24
     - 0.5 ps, 0.073
     - 0.5 ps, 0.38
   * - Largest linear reference step, cycles to settle a 20 ps step
     - 20 ps, 2
     - 15 ps, 1
     - 15 ps, 3
   * - TDC stage delay
     - 39.6 ps
     - 55.4 ps
     - 28.9 ps
   * - DAC pole, DAC step
     - 3.44 MHz, 15.7 mV
     - 2.46 MHz, 16.8 mV
     - 4.66 MHz, 14.2 mV
   * - Window A and B less two ring periods
     - +9.1 ps, +10.8 ps
     - -11.2 ps, -9.6 ps
     - +24.3 ps, +25.5 ps
   * - Peak impulse sensitivity
     - 1.38 ps/fC
     - 1.52 ps/fC
     - 1.33 ps/fC
   * - Free-running jitter over one reference cycle
     - 1.92 ps
     - 2.08 ps
     - 1.75 ps
   * - D error at lock, track gear bandwidth
     - 0.97 counts, 10.3 kHz
     - 0.71 counts, 6.4 kHz
     - 0.94 counts, 15.1 kHz
   * - Random jitter estimate: ring, reference, DAC, TDC
     - 1.67, 0.70, 0.07, 0.44 ps
     - 1.80, 0.66, 0.06, 0.33 ps
     - 1.59, 0.82, 0.08, 0.36 ps
   * - Random jitter estimate, total (specification: at most 4 ps)
     - 1.86 ps
     - 1.95 ps
     - 1.83 ps
   * - Cold-start lock, fast and slow placement (specification: at most 60 us)
     - 12.50 and 12.50 us
     - 12.47 and 13.73 us
     - 13.05 and 13.60 us
   * - Wake-up lock, +1% and -1% (specification: at most 2 us)
     - 1.69 and 1.69 us
     - 1.66 and 1.66 us
     - 1.69 and 1.69 us

The random jitter takes the slope of the bench's points, as before. At every
corner the model's slope lies within 10% of the points' (0.97 at tt, 0.91
at ss, 0.92 at ff) and its margin equals the points'. The
two-harmonic fit's margin, which the phase-transfer bench prints as
``lock_margin_ps``, is 3.8 ps (tt), 5.6 ps (ss) and 10.4 ps (ff)
wider, because the fit overshoots the points at the fold.

At ss both wake-ups leave the window (the ring locks 0.06% fast, and 1% is
64 ps a reference cycle against a window of -59 to +51 ps), so the logic
counts and places the ring again, which it does within 1.66 us. ``endet``
at the exact ss null stays low without a swallow, because the enable bench
puts the injection 51 ps before A opens and the model's lock point leaves
it there. The logic's swallow offset of 0 puts it inside A at the 0.3%
placement, and every ss case of the logic bench passes with the stored set.

The ss +1% wake-up is marginal all the same. A fourth ss run, through the
sign-off model bench (``python3 -m aalu.bench model``, two processes),
fitted the same transfer with a DAC pole of 2.40 MHz and the injection
49.0 ps before A. Its rj_ps was 1.95 ps and its cold starts 12.47 and
13.73 us, but the +1% wake-up took 2.92 us (-1%: 1.66 us). After the new
placement the aligner read endet low for about 220 reference cycles,
stepping the windows one ring period a retry, and spent 240 cycles in
alignment against 44 with the stored set. The model places the injection in A only to within half
a ring period (see the limits), so it cannot tell which of the two the
transistors would do.

At tt the ring noise dominates the estimate. The free-running ring gathers
about 1.9 ps of timing jitter every reference cycle, and the injection
removes it only at the slope of the phase transfer.

CPU of one corner
-----------------

.. list-table::
   :header-rows: 1

   * - Runs (one process)
     - tt
     - ss
     - ff
   * - Ring table (64 bands, three vtunes)
     - 437 s
     - 490 s
     - 554 s
   * - TDC sweep, phase transfer, DAC and enable
     - 622 s
     - 628 s
     - 838 s
   * - Impulse sensitivity, ring and DAC noise
     - 221 s
     - 256 s
     - 284 s
   * - Whole model bench
     - 1282 s
     - 1376 s
     - 1680 s

The noise benches stay under the 6 CPU minutes allowed.

Limits
------

- The bench's points are 8 to 13 a code, and the fold falls between two of
  them. The true peak of the transfer lies between those two points, so
  the window taken from the points is a lower bound. The fit's margin is
  no better estimate, because its overshoot is set by the fit and not by
  the ring. More injections near the fold would settle it.
- The width law says little. Its tau ends on the lower bound of its scan
  (0.5 ps) at every corner, where alpha is 1 at every width, and the
  measured fractions lie between 0.94 and 1.46. The law is printed with
  its misfit and the model uses each code's measured points.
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
- ff, first run: written, then replaced. It tracked at pw 2 with
  c = -50.5 ps, a margin of 28.8 ps and slopes of 1.57 (points) and 2.17
  (fit), and printed 2.51 ps of random jitter with the fit's slope.
- tt and ff, second runs: written, with the two-harmonic fit as the
  transfer. At ff the fit's slope at the null was 2.62 against 1.47 from the
  points, so ``linear_step_ps`` was 0 and a 20 ps step did not settle.
- ss: stopped three times, first at the enable check and then twice in the
  phase transfer (failures below).
- Transfer, first attempt, on the ss set that a sign-off run of the model
  bench wrote: the fit bent onto the tangent of the points at its null,
  which kept the fit's margin (56.6 ps) and gave the points' slope (1.17).
  The logic bench passed the cold starts (12.47 and 13.73 us) and the +1%
  wake-up (1.66 us) and missed the -1% wake-up (2.92 us, see the failures).
- Transfer, second attempt (the present one), on the same set: margin
  51.0 ps and slope 1.06. The -1% wake-up locked in 1.66 us and the +1%
  one missed in 2.92 us, by way of a count, a new placement and a long
  alignment.
- Third runs at tt, ss and ff (one process each): written, figures above.
  They replace every earlier set and give the first ss set. The whole
  logic bench around the three sets (``LOGIC_PLANT=model``) first missed
  ``target_between_bands`` on a false slip (last failure below), and with
  the slip flag mended it passes all 46 cases.
- Fourth ss run, the sign-off model bench in the build folder: not written
  to the tests, +1% wake-up missed at 2.92 us (above).

Design failures
---------------

- The two-harmonic fit of the ss phase transfer has a slope of 1.87 at the
  null (1.70 after the width law's scaling) against 1.17 from the points,
  and at ff 2.62 against 1.47, where every phase step rang and
  ``linear_step_ps`` was 0. The transfer now follows the points. A sign-off
  run of the model bench with the scaled fit missed the ss +1% wake-up at
  2.92 us. The points' transfer gives the same 2.92 us whenever the aligner
  takes the long way round (see the results), so the slope was not the
  only cause of that miss.
- The first transfer kept the fit and bent it onto the points' tangent over
  a span bounded by half the fit's next extremes. At ss the fit has a
  shelf of -26 ps around an error of -80 ps, so the bend ended 11 ps below
  the lock point, and its taper reached a slope of 2.6 at -62 ps. After the
  -1% wake-up the ring locked there, the lock alternated between two phases
  18 ps apart, and the lock flag took 2.92 us. Between -65 and -50 ps the
  fit also lies up to 14 ps below the curve through the points, and the
  ring meets that part of the arc whenever it locks off the null. The
  transfer is now a curve through the points over the whole half period.
- The slip flag put the unstable points a quarter period from the null of
  zero drift and followed the phase unfolded over every ring period that
  the ring had run at. Through the band search the unfolded phase moved
  away from the wrapped one, and after a placement between bands at tt the
  flag's boundary sat at -37 ps, where the ring had locked. The logic bench
  saw a slip with the lock flag high that never happened. The flag now
  marks a crossing of the falling zero of the track code's transfer (56 ps
  at tt) on the wrapped error.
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
  at ss wandered from pulse to pulse. The present pulse generator holds its
  driver's gates at replica levels between pulses, and the third ss run
  kept 8 to 12 points a code.
