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

The blocks are fitted at the currents that the closed loop runs. The bias
block's outputs for the ring, the buffers and the pulse generator follow the
sheet resistance of the corner, so the fits take them from the bias block
with the DAC in place (``aalu.fits.block_bias``, the same operating point as
the loop bench's presets) instead of 100 uA sources.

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
- TDC. The gated ring settles a whole stage at every stop, as the
  transistor TDC does (``aalu.tdc.GatedRing``). With dither code c the
  stage delay is ``tdc_stage_s`` (1 + 0.15 c / 31), and every captured
  window of length L advances the count by floor(L / delay + 0.6), so no
  fraction carries to the next window. The 0.6 is the part of a count that
  the stop adds, as fitted to the captures of the tt step bench. Both
  windows of a frame run at the frame's code (pin ``tdc_dither``), so D
  reads fractions of a count only on average over the codes. A capture is
  ``aalu.tdc.encode`` of the count modulo 112.
- DAC and filter. vtune approaches the DAC's transfer at the code with the
  pole of the DAC bench, once a reference cycle. With ``hold`` high vtune
  stays. In standby with the hold closed vtune decays towards 0 V.
- Lock phase. At every injection the ring phase is sampled against a
  boundary a quarter period from both lock points (rounded to 45 degrees),
  so each lock point has its own value of ``lock_phase``. Each value selects
  the ring crossing, rising or falling, that lies a quarter to three
  quarters of a period before the sample at its own lock point.
- Divider. The state steps on every rising ring edge. ``div_rst`` clamps it
  at 7. With ``div_arm`` low the count resumes at the first ring edge
  ``release_s`` after the reference edge. With it high the release is
  sampled on the selected crossing at the next injection, and the count
  enters state 8 on the ring edge that puts the opening of window A one lead
  (the time from the selected crossing to the injection) before the
  following injection. A rising ``swallow`` drops the third ring edge after
  it.
- Enable. The decode is high in states 2 and 3 (A) and 10 and 11 (B). The
  retiming latch is clocked on the selected crossing before the edge that
  enters state 4 (12), half a period before it for a falling crossing and a
  whole period for a rising one, and the window's ring interval runs to the
  same crossing before state 6 (14). ``en_a`` opens ``window_lag_s`` after
  the first crossing and closes ``window_lag_s`` plus ``window_a_extra_s``
  after the second. A window is captured only if it closes in a cycle
  marked even, and one that opens before a reference edge and closes after
  it is measured across that edge. ``divclk`` rises ``window_lag_s`` after
  the edge that enters state 8, and ``divstate`` is the Gray code of the
  state held ``window_lag_s`` before the next reference edge.
- Window place. The lead of A's ring interval on the injection is the same
  at both lock points and lies between zero and one ring period, so the
  injection's whole step, which takes about one ring period, falls inside
  the two periods that A measures. ``endet`` is that ring interval holding
  the even injection, the interval that the TDC measures, and
  ``window_position`` is the lead in ring periods. A swallow moves the
  windows one period later and takes the injection out of A.
- Noise. The ring's free-running timing takes a Gaussian step of
  ``ring_jitter_s`` every reference cycle (seeded), which is the white part
  of the jitter estimate below.

The window place follows the enable generator's rework, in which the
window's retiming phase and the divider's release sample follow the
lock-phase bit. The lead is set by the rule above and is not yet taken from
an enable bench of the reworked block.

Phase transfer
--------------

The phase-transfer bench gives 8 to 13 points a width code over one half
period, and its two-harmonic fit

  f(e) = c + sum over k of a_k sin(k x) + b_k cos(k x),  x = 4 pi e / T

follows a near sawtooth neither in slope nor at its peaks. The model
therefore steps the ring by a monotone curve through the points themselves.
The fit is kept for its fixed step c, which the logic bench's calibration
takes as the centre of the lock window, and for comparison.

- The points are split into one rising and one falling arc over the half
  period, choosing the split whose least-squares monotone fit (rising on
  one arc, falling on the other) leaves the least error. A point that lands
  on the wrong side of the fold then joins the arc that it fits.
- Along each arc the curve is a cubic Hermite through the points, with
  tangents from the weighted harmonic mean of the neighbouring secants and
  flat ends. Where a point breaks the arc's direction, the curve passes
  through the arc's least-squares monotone fit instead. Each tangent is
  held within three times its secant, so the curve never leaves the range
  of two neighbouring points and the lock window is that of the points.
- The rising arc has one more knot at its null. The knot lies where the
  parabola through the five points nearest the crossing passes zero, and
  its slope is the phase-transfer bench's own slope at the null (the same
  parabola's slope at the fit's null). The two points around the null take
  that parabola's slope, so the curve follows its bend on both sides.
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
within 3% and a model margin within 1 ps of them.

Plant interface
---------------

``Plant(params, seed=1, fnat_scale=1.0, start_phase_s=0.0)`` starts with the
filter settled at mid code, the divider in a random state and the TDC at a
random count. ``plant.fnat_scale`` and ``plant.reference_running`` may change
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
       ``endet`` updates
   * - ``tdc_dither``
     - TDC dither code (0 to 31), the logic's ``tdc_dither``, stepped once a
       frame at the odd edge

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - ``capa``, ``capb``
     - 10-bit capture words, changed only in even cycles
   * - ``endet``
     - A's ring interval holds the even injection
   * - ``lock_phase``
     - ring phase sampled at every injection
   * - ``divstate``
     - Gray code of the divider state at the next reference edge
   * - ``divclk_edges``
     - times of ``divclk`` rising edges inside the cycle, in s
   * - ``window_position``, ``fnat_hz``, ``vtune``, ``phase_error_s``,
       ``net_step_s``, ``slipped``
     - for checks only: lead of A on the even injection in ring periods
       (None while A does not hold it), natural frequency, filter voltage, e
       of this cycle, s of this cycle (0 without injection), 1 when e
       crossed a falling zero of the track code's transfer (an unstable
       point) since the last cycle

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
- TDC. The model's own TDC at lock, with the dither stepped once a frame
  as the logic steps it, gives the rms error of D in counts. It is taken as
  white at the frame rate, low-passed by the track gear (shift from
  ``rtl/tracking.sv``, DAC step, fine gain and stage delay, one update a
  frame) and moved into the lock point by 1/beta.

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
   * - (tail references of the ring, buffers and pulse generator)
     - ``benches/loop_preset.sp`` at code 0, ``aalu.fits.block_bias``
   * - ``ring_vtunes``, ``ring_table_hz``
     - ring sweep on the bias block's outputs, ``aalu.fits.ring_table``
   * - ``tdc_stage_s``
     - TDC sweep, ``aalu.tdc.characterise``
   * - ``pulse_width_s``, ``advance_s``, ``transfer_sin``, ``transfer_cos``,
       ``alpha``, ``fit_rms_s``, ``point_period_s``, ``point_errors_s``,
       ``point_steps_s``, ``tau_s``, ``law_rms``, ``track_pw``
     - phase transfer on the bias block's outputs,
       ``aalu.injfit.phase_transfer`` at the ring null
   * - ``injection_delay_s``
     - the same runs, reference edge at the source to the switch release of
       the track code
   * - ``dac_vtune``, ``dac_pole_hz``
     - ``benches/dac.sp``, its transfer moved linearly onto the two end
       points of ``benches/loop_preset.sp`` at codes 0 and 63
   * - ``window_lag_s``, ``window_a_extra_s``, ``window_b_extra_s``,
       ``release_s``
     - ``benches/enable.sp``, divider released on an injection with arm high
   * - ``ring_jitter_s``
     - ``benches/ring_isf.sp`` and ``benches/ring_noise.sp``, references set
       to the bias block's outputs

The ring's impulse-sensitivity and noise decks hold their references in
fixed sources, so the fit sets them to the bias block's outputs by ``alter``
in a control block that the run includes ahead of the deck's own.

Results
-------

The block figures are from one model bench run at each corner,
``python3 -m aalu.model --corner NAME --processes 1 --write
tests/cases/model_NAME.json``, on the schematic blocks of the corner with
the ring, buffers and pulse generator on the bias block's outputs. The lock
times come from the logic bench around the set that run wrote
(``python3 -m benches.logic.run``, all 46 cases). The random jitter is an
estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bias block output to the ring, buffers and pulse generator
     - 99.9 uA
     - 90.3 uA
     - 110.5 uA
   * - Natural frequency, lowest and highest
     - 1.760 and 3.696 GHz
     - 1.384 and 2.848 GHz
     - 2.184 and 4.594 GHz
   * - Least band overlap, in band steps
     - 1.30
     - 1.35
     - 1.66
   * - Null (band, code), fine gain there
     - 35, 24, 104 MHz/V
     - 55, 29, 90 MHz/V
     - 13, 32, 116 MHz/V
   * - Track width code, its gate width
     - 0, 107 ps
     - 0, 152 ps
     - 2, 131 ps
   * - Fixed step c of the fit at the track code (advance positive)
     - -5.3 ps
     - -14.1 ps
     - -22.6 ps
   * - Lock margin and slope of the bench's points
     - 69.1 ps, 1.272
     - 59.5 ps, 1.226
     - 104.1 ps, 1.509
   * - Lock margin and slope of the model
     - 69.1 ps, 1.271
     - 59.5 ps, 1.222
     - 104.1 ps, 1.509
   * - Lock margin and slope of the two-harmonic fit (``lock_margin_ps``)
     - 72.9 ps, 1.61
     - 58.8 ps, 1.95
     - 82.1 ps, 2.74
   * - Largest linear reference step, cycles to settle a 20 ps step
     - 20 ps, 2
     - 0 ps, 1
     - 20 ps, 4
   * - TDC stage delay at dither code 0
     - 44.4 ps
     - 62.6 ps
     - 32.2 ps
   * - DAC pole, DAC step
     - 3.39 MHz, 15.7 mV
     - 2.40 MHz, 15.7 mV
     - 4.66 MHz, 15.6 mV
   * - Window A and B less two ring periods
     - +9.7 ps, +10.7 ps
     - -11.4 ps, -9.7 ps
     - +24.6 ps, +25.5 ps
   * - Injection in A, ring periods after A's ring interval opens (model,
       both lock points)
     - 0.58
     - 0.62
     - 0.58
   * - Peak impulse sensitivity
     - 1.37 ps/fC
     - 1.61 ps/fC
     - 1.21 ps/fC
   * - Free-running jitter over one reference cycle
     - 1.92 ps
     - 2.20 ps
     - 1.61 ps
   * - D error at lock, track gear bandwidth
     - 0.20 counts, 9.1 kHz
     - 0.26 counts, 5.6 kHz
     - 0.30 counts, 13.9 kHz
   * - Random jitter estimate: ring, reference, DAC, TDC
     - 1.67, 0.70, 0.07, 0.09 ps
     - 1.91, 0.68, 0.07, 0.11 ps
     - 1.48, 0.84, 0.07, 0.12 ps
   * - Random jitter estimate, total (specification: at most 4 ps)
     - 1.81 ps
     - 2.03 ps
     - 1.71 ps
   * - Cold-start lock, fast and slow placement (specification: at most 60 us)
     - 12.47 and 12.47 us
     - 13.02 and 12.47 us
     - 12.47 and 12.47 us
   * - Wake-up lock, +1% and -1% (specification: at most 2 us)
     - 1.66 and 1.66 us
     - 1.66 and 1.81 us
     - 1.66 and 1.73 us

The D error comes from the model's own TDC at the null, with the stage
settled at every stop and the dither stepped once a frame, and the TDC's
share of the jitter follows it.

The sets fitted with 100 uA references, which the model used before, are
kept here once for comparison (third model bench runs, same benches).

.. list-table::
   :header-rows: 1

   * - Figure at 100 uA
     - tt
     - ss
     - ff
   * - Null (band, code), track code, c
     - 35, 24, pw 0, -5.2 ps
     - 53, 35, pw 0, -13.0 ps
     - 14, 37, pw 1, -6.2 ps
   * - Lock margin and slope of the bench's points
     - 69.1 ps, 1.27
     - 51.0 ps, 1.17
     - 75.5 ps, 1.49
   * - Random jitter estimate, total
     - 1.86 ps
     - 1.95 ps
     - 1.83 ps

At tt the bias block gives 99.9 uA, so the two sets agree. The null moves
by two bands at ss and by one at ff, and at ff the track code moves from
pw 1 to pw 2.

The model's slope lies within 0.3% of the points' at every corner, and its
margin equals the points'. The two-harmonic fit's margin, which the
phase-transfer bench prints as ``lock_margin_ps``, is 3.8 ps wider at tt
and 0.7 ps and 22 ps narrower at ss and ff, because the fit misses the
points near the fold. At ff the track code is pw 2, whose slope of 1.51 at
the null lies just over the 1.5 that the track width allows, and no code
meets both bounds there.

The wake-ups lock in 1.66 us but for the -1% ones at ss and ff, and the
16 divider start states of the logic bench all put the injection 0.56 to
0.59 ring periods into A. With
the earlier window model (windows timed from one release phase), the same
ss set gives 2.11 us for the +1% wake-up and 2.02 us for the -1% one.

The sign-off model bench (the fits and then the logic bench around the set
it fitted) gave the figures below in the clean-clone ``bash .ci/run``.

.. list-table::
   :header-rows: 1

   * - Sign-off model bench
     - tt
     - ss
     - ff
   * - ``cold_lock_us`` (worse of the two placements)
     - 12.47
     - 13.02
     - 12.47
   * - ``wake_lock_us`` (worse of +1% and -1%)
     - 1.664
     - 1.805
     - 1.728
   * - ``rj_ps``
     - 1.812
     - 2.027
     - 1.709
   * - ``lock_margin_ps`` (two-harmonic fit)
     - 72.92
     - 58.78
     - 82.12
   * - CPU of the whole bench
     - 1291 s
     - 1420 s
     - 1890 s

Its lock times equal those of the logic bench around the stored sets.

At tt and ss the ring noise dominates the estimate. The free-running ring
gathers about 1.9 to 2.2 ps of timing jitter every reference cycle, and the
injection removes it only at the slope of the phase transfer.

CPU of one corner
-----------------

.. list-table::
   :header-rows: 1

   * - Runs (one process)
     - tt
     - ss
     - ff
   * - Bias block and DAC operating points
     - 2 s
     - 3 s
     - 3 s
   * - Ring table (64 bands, three vtunes)
     - 403 s
     - 424 s
     - 587 s
   * - TDC sweep, phase transfer, DAC and enable
     - 543 s
     - 548 s
     - 937 s
   * - Impulse sensitivity, ring and DAC noise
     - 229 s
     - 305 s
     - 356 s
   * - Whole model bench
     - 1181 s
     - 1282 s
     - 1885 s

The three runs shared the machine with other simulations. The noise
benches stay under the 6 CPU minutes allowed.

Limits
------

- The bench's points are 8 to 13 a code, and the fold falls between two of
  them. The true peak of the transfer lies between those two points, so
  the window taken from the points is a lower bound. The fit's margin is
  no better estimate, because its overshoot is set by the fit and not by
  the ring. More injections near the fold would settle it.
- Around the null the curve follows the five-point parabola, whose bend is
  set by a few points. Within 10 ps of the null the slope runs from 1.18 to
  1.38 at tt, 0.94 to 1.51 at ss and 1.31 to 1.69 at ff, so at ss
  ``linear_step_ps`` reads 0 although the slope at the null is the bench's.
- The width law says little. Its tau ends on the lower bound of its scan
  (0.5 ps) at every corner, where alpha is 1 at every width, and the
  measured fractions lie between 0.94 and 1.46. The law is printed with
  its misfit and the model uses each code's measured points.
- The ring noise bench holds stage 3 at static levels, so each bias point
  is quasi-static. The bias block's own noise is not in the ring term. The
  refrx and pulse generator noise is not in the estimate at all.
- The TDC term takes the D error as white at the frame rate. The track
  gear's shift is read from ``rtl/tracking.sv``, so an override at the top
  level is not seen.
- The enable bench feeds the divider and the enable generator from 100 uA
  sources, and it still times the window from the earlier block, so only
  the window lag and lengths come from it. The window's lead on the
  injection comes from the lock-phase rule, not from a bench.

Design failures
---------------

- The ss wake-ups leave the lock window (the ring locks 0.06% fast, and 1%
  is 64 ps a reference cycle against a window of about -59 to +51 ps), so
  the logic counts and places the ring again. The windows were timed from
  the divider's release at one ring phase, and the ss enable bench put the
  injection about 50 ps before A opens, so the lock point that the new
  placement reached left ``endet`` low. The aligner then stepped the
  windows one period a retry, ``endet`` read low for about 220 reference
  cycles, and the +1% wake-up of one fresh ss fit took 2.92 us. The
  windows and the release now follow the lock phase, so A holds the
  injection at both lock points and the alignment passes on its first
  check.
- The blend of the parabolas through the five points nearest each point
  gave a slope at the null of 1.06 against the bench's 1.17 at ss and 1.37
  against 1.49 at ff, because the blend adds the slope of the level
  difference between the two parabolas. The curve now carries a knot at
  the null with the bench's slope.
- A cubic through the raw points of an arc turned back at a stray point in
  the fold and crossed zero rising a second time. The curve now passes
  through the arc's least-squares monotone fit where a point strays.
- The model's fits ran at 100 uA while the loop bench fitted at the bias
  block's outputs (90 uA at ss, 110 uA at ff), so the model's lock and
  jitter figures came from a plant that the loop does not run. The fits now
  take the bias block's outputs.
- The two-harmonic fit of the ss phase transfer has a slope of 1.87 at the
  null against 1.17 from the points, and at ff 2.62 against 1.47, where
  every phase step rang and ``linear_step_ps`` was 0. The transfer follows
  the points.
- The slip flag once put the unstable points a quarter period from the null
  of zero drift and followed the phase unfolded over every ring period,
  which drifted through the band search, so the logic bench saw a slip that
  never happened. The flag now marks a crossing of the falling zero of the
  track code's transfer on the wrapped error.
- Ring noise moved a ring edge to just before the reference edge, and
  folding the edge time into one period dropped it. The divider lost a
  count and ``endet`` toggled from frame to frame with no slip. Edges are
  no longer folded.
- The first noise fit averaged over the kicks. Each kick moves the ring, so
  the kick phases are uneven, and the averages are now trapezoid means over
  the phase.
- ``.noise`` of the ring fed by the bias block never reached an operating
  point (NaN in the HBT temperature node, then six minutes of gmin
  stepping). The ring noise bench feeds the ring and buffers from sources
  set to the bias block's outputs. The DAC noise bench keeps the bias
  block, whose operating point converges there.
- At ss the enable bench's injection falls about 50 ps before A opens. The
  check first required it inside A and stopped the fit. It now takes any
  place within two periods before A, which still times the window lag.
- A window that opened before a reference edge and closed after it kept its
  opening time on the earlier cycle's time base, so its length came out
  negative (35840 such windows in one logic bench run), which a settled-stage
  TDC rejects. An open window's opening is now carried onto the next cycle.
