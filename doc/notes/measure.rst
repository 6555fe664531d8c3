Measurement code
================

The loop benches turn ngspice waveforms into figures with ``aalu.measure``.
Every function checks its input and raises ``ValueError`` on an empty,
mismatched, non-increasing or non-finite array, and on too few cycles for the
figure asked for. Times are in seconds.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``crossings(t, v, level, rising=True)``
     - Linearly interpolated times at which ``v`` crosses ``level`` in the
       given sense. A sample exactly on the level counts as above it.
   * - ``ref_to_ring_delays(ref_edges, ring_edges, ratio=16)``
     - Delay from each reference edge to its ring edge. The first reference
       edge pairs with the first ring edge after it, and each later one with
       the ring edge ``ratio`` edges further on. Reference edges beyond the
       last ring edge are dropped.
   * - ``lock_drift(delays, last=8)``
     - Largest absolute change between consecutive delays among the last
       ``last + 1`` delays.
   * - ``period_difference(ring_edges, injection_times, periods=2, offset=8)``
     - Window A minus window B for each injection (below).
   * - ``spur_levels(t, v, fref, f0, cycles=None)``
     - Level of each spur at f0 + k fref in dBc, keyed by k, for every
       nonzero k with 0 < f < 2 f0.
   * - ``spur_dbc(t, v, fref, f0, cycles=None)``
     - The largest of those levels.
   * - ``dj_pp(ring_edges, period=None)``
     - Peak-to-peak deviation of the edges from the best-fit uniform grid.

Delays and slips
----------------

The ring edge count is never re-aligned to the reference. A ring that loses
one cycle therefore shows a step of one ring period in the delays, and a
ring that gains one shows a step of minus one period. A wrapped phase would
hide both.

Period difference
-----------------

Let edge a be the last ring edge at or before the injection time. Window A
runs from edge a to edge a + ``periods``, so the injection falls in its
first period and the ring has at least one further period to settle inside
the window. Window B runs from edge a + ``offset`` to edge a + ``offset`` +
``periods``. With the defaults these are the two-period windows of the TDC,
with B starting eight periods after A. A positive result means that the
injection lengthened the ring periods around it. The injection time is the
instant the bench chooses for the switch (for example the middle of the
``inj_b`` low pulse), and the result only depends on it through the choice
of edge a.

Spurs
-----

The caller passes the differential output (``ph0 - ph4``, for example). The
last ``cycles`` whole reference cycles, all of them by default, are
resampled linearly onto 16 points a carrier period and transformed with no
window. The carrier and every spur then fall exactly on a bin when f0 is an
integer multiple of fref, which the function requires. A ring that is not
locked gives leakage, not spurs, so only the locked part of a run should be
passed. The sampling must be finer than a quarter of a carrier period.

Deterministic jitter
--------------------

With a period given, only the grid's offset is free and a frequency error
adds a ramp to the result. Without one, the period is fitted as well.
Consecutive edges must lie 0.5 to 1.5 periods apart, so a missing or doubled
edge raises instead of adding a period to the figure.

Tests
-----

``tests/test_measure.py`` uses synthetic signals with known answers:

- a phase-modulated carrier with index 0.02, whose first sidebands must be
  20 log10(beta/2) dBc within 0.3 dB;
- two tones on either side of the carrier, the larger placed first on one
  side and then on the other;
- a phase step of plus and minus 20 ps at an injection, and single-edge
  shifts that tell which edges bound windows A and B;
- a lost and a gained ring cycle, and the largest drift placed first and
  then last in the window;
- empty, NaN, wrong-length, too-short and out-of-order inputs, which must
  raise.

A mutation run, in which fourteen single-line faults (swapped windows, an
edge off by one, 10 log10 for 20 log10, a missing absolute value and
others) were applied one at a time to a scratch copy of the module, failed
the tests every time. The suite runs in under a second.
