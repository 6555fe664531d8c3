Design review
=============

The plan was read against the specification before any circuit was drawn.
Each entry below is a fault shown with a concrete case, the fix taken into
the plan, and the test or run that covers it. Entries DR-13 to DR-16 came
from a second reading of the plan against the specification. Entries DR-17 to
DR-24 came from a reading of the changed plan (``doc/architecture.rst``)
against the specification, worked by hand from the documents' figures with
no simulation. Entries DR-25 to DR-30 came from a reading of the first
transistor loop (its netlists, its loop deck and its waveforms at tt), and
DR-31 to DR-35 from a reading of the plan changed for them, worked by hand.
DR-36 to DR-43 came from a reading of the departures of the transistor design
(``doc/architecture.rst``: the tail cut, the pulse generator's coupled
driver, the TDC's capture and the loop start) against the specification, by
one reader who had no part in them, worked by hand with no simulation.
DR-44 to DR-52 came the same way from a reading of the next changes (the
pulse generator's held driver gates, the enable generator's Gray-coded state
and lock-phase sample, the bias block's gate-line drivers and the loop
bench's start and reference step), and DR-53 to DR-62 from a reading of the
changes after them (the Gray state from the divider's master latches, the
two-count frequency counter, the DAC's kick, the loop bench's standby
lead-in and its fits at the bias block's currents, and the model's transfer
through the measured points). DR-63 came from the loop runs themselves.
DR-64 to DR-71 came from a reading of the landed design (its netlists, its
loop deck, its figures at the three corners and this table) by one reader
who had no part in it, DR-72 from the runs of the TDC that holds its state,
and DR-73 to DR-79 from a reading of the plan changed for DR-65 and DR-70
(the enable generator's clock select, the divider's release, ``endet`` and
the direct start) against the specification, by one reader who had no part
in them, worked by hand with no simulation. DR-80 came from loop runs started off
the null, and DR-81 to DR-88 from a reading of the TDC's speed dither
(``doc/architecture.rst``) against the specification and the plan, by one
reader who had no part in it, worked by script and by hand with no circuit
simulation. No limit was eased for any of them.

Where the covering run is not built yet, the entry says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With resistive loads a CML stage's delay is 0.69 RC whatever its tail
       current, and the npn13G2 transit time is under 0.5% of a 50 ps stage,
       so tail-only tuning gives far less than the 2 to 4% fine range the
       band overlap needs.
     - serious
     - A constant tail current is steered between each stage's signal pair
       and a cross-coupled pair into the same loads. More cross-coupled
       current lowers the frequency, so range and sign are set by design.
     - Ring fits print the fine range per band (``band_overlap`` row, met at
       every corner). In the transistor loop D now reads the window lengths
       within a fraction of a count, but the run keeps the hold switch open
       (DR-27), so the sign of the tracking correction is not shown on
       transistors (listed).
   * - DR-2
     - At ff and -40 C the RC product is 0.80 of typical and the lowest
       frequency of a 1.9 to 3.4 GHz ring is 2.37 GHz. At ss and 125 C it is
       1.24 and the top is about 2.7 GHz. Both miss 2.3 to 2.7 GHz.
     - serious
     - 64 bands covering 1.75 to 3.6 GHz at typical with wire loads.
     - ``natural_frequency_low``, ``natural_frequency_high`` and
       ``band_overlap`` at every corner. The crossings and the extracted
       ring are not run yet.
   * - DR-3
     - A binary search stops on the band beside the target, leaving up to
       one step plus one count (2.3% at tt, 2.7% at ss). That needs 145 to
       173 ps of correction per injection, more than the switch gives.
     - serious
     - Keep the nearer of the two bracketing bands, then pretune the DAC on
       1024-cycle counts to under 0.3% before injection starts.
     - Not built yet: band search, pretune and the model's cold start.
   * - DR-4
     - capA changes 0.4 to 1.5 ns after the even reference edge, the same
       time the logic clock rises, so a 10-bit capture is torn every frame.
     - serious
     - Windows A and B both lie in the even reference cycle and the logic
       clock rises on the odd edge, so both captures are at least 2 ns old
       when sampled.
     - The transistor loop run prints the capture-to-sample margin: 1.74 ns
       at tt, 0.65 ns at ss and 2.02 ns at ff, so tt and ss are short of
       2 ns (listed).
   * - DR-5
     - Pairwise subtraction removes the GRO's noise shaping, so one
       threshold on D cannot flag lock both correctly and within 2 us.
     - serious
     - Slips are seen exactly on endet, lock needs 16 slip-free frames and
       a sliding mean of D over 32 frames under an enter threshold, loss of
       lock has its own exit threshold, and the acquire gear runs every
       cycle.
     - Not built yet: lock detection, ``wake_lock`` and the model cases.
   * - DR-6
     - A swallow moves the windows by 400 ps, so a search stops with the
       injection at A's closing edge, where D reads zero whatever the error.
       At wake-up the divider restarts in any of 16 states.
     - serious
     - endet samples with injrep, a 1.2 V replica of the switch gate, and
       the divider leaves reset on an injection so the stored swallow
       offset centres the injection in A with no search.
     - The transistor loop run prints where the injection falls inside A:
       588 ps at tt, 111 ps at ss and 547 ps at ff of about 800 ps. The
       logic-bench case from all 16 divider states is not built yet.
   * - DR-7
     - Standby switched off the receiver that makes the logic clock, so the
       bias wait could not be timed and a stopped reference froze the lock
       flag.
     - serious
     - refrx, the divide-by-two, a two-flop standby synchroniser and the
       clock gate stay on in vddd, the exit order is fixed, and a divclk
       watchdog raises loss of lock when refclk stops.
     - Not built yet: standby logic, its logic-bench cases and the standby
       bench.
   * - DR-8
     - At 4%/V of supply pushing, 10 mV of ripple gives 2.6 ps of correction
       per injection with opposite signs, 5 to 7 ps peak to peak alone.
     - serious
     - At most 1.2%/V for the ring with its bias and DAC, and a separate
       0.7 ps share for the pulse path.
     - Not built yet: the injection bench (``deterministic_jitter_1mhz``,
       ``deterministic_jitter_20mhz``). The ring bench prints its pushing.
   * - DR-9
     - With 2 ps sigma per buffer, ten samples of eight spacings all pass
       4 ps with a chance of 0.4%.
     - serious
     - 0.8 ps sigma per phase, ring stage, buffer and edges together.
     - Not built yet: the phases bench (``phase_spacing``).
   * - DR-10
     - Typical codes put the ring at 2.02 GHz at ss and 3.1 GHz at ff, so
       a loop bench preset at typical fails every other corner for the
       wrong reason.
     - serious
     - The loop bench presets band, code and vtune from its own fits at
       the corner.
     - ``lock_corners``. The loop bench fits the null at each corner and
       takes the DAC code from the DAC's own transfer there.
   * - DR-11
     - The 1 MHz ripple run at 2 ps steps needs about 600k points, and the
       loop bench reran every block bench.
     - minor
     - The ripple run starts just before a peak and lasts at most 0.7 us.
       The loop bench runs only the fits it needs.
     - The loop run prints its CPU seconds (1149 s at tt, 1844 s at ff). A
       whole CI run took 35 minutes on 8 cores.
   * - DR-12
     - The band search takes 8.2 us or more, and the delta-sigma ripple
       grows past 1 ps if the RC pole rises above about 4 MHz.
     - minor
     - Cold-start budget of 29 us, DAC pole held at 3 to 4 MHz.
     - The DAC bench prints its pole. ``cold_start_lock`` is not built yet.
   * - DR-13
     - During the band search injection is off, so injrep is still. A
       divider that leaves reset only on an injection never runs, every
       count reads zero, and the search ends on an end band.
     - serious
     - The divider has an ``arm`` input. With ``arm`` low it leaves reset
       as soon as ``rst`` falls, which band search and pretune use. The
       aligner asserts ``rst`` again with ``arm`` high, so the divider is
       released on an injection.
     - The divider bench releases the reset both ways. The sequencer that
       drives ``arm`` is not built yet.
   * - DR-14
     - The enable generator sees only signals that repeat every reference
       cycle, so its own toggle picks the even edge at random. In half of
       starts window A straddles the odd edge and capA changes 0.4 ns after
       the logic samples it. The odd injection also rewrites endet.
     - serious
     - The enable generator takes the logic clock ``clk78`` and opens
       windows only around the edge where it falls (the even edge). endet
       is updated only on even injections.
     - The enable bench and the transistor loop run (capture-to-sample
       margin).
   * - DR-15
     - A 10 ps stretch of window A over B (unequal CML-to-CMOS edges)
       moves the tracking null by 10 ps of real correction per injection,
       about 15 ps of deterministic jitter. Benches preset at the fitted
       null never see it.
     - serious
     - Measure the A/B window offset on transistors, and run the jitter and
       spur benches at the code where the captured D averages zero.
     - Still open. The enable bench reports the A/B length mismatch. The
       injection bench at the D null is not built yet.
   * - DR-16
     - Standby asserted before the first lock freezes reset codes or a
       half-finished trial band, and the exit always goes to tracking, so
       lock is impossible with the ring 10% off.
     - serious
     - A codes-valid bit, cleared by reset and at the start of a search and
       set at lock. Standby exit with it clear runs the whole cold start.
     - Not built yet: sequencer and its logic-bench case.
   * - DR-17
     - The short acts the same on both polarities, so the ring locks at
       either of two phases 200 ps apart. At ss the early phase puts the
       injection 89 ps into window A and ``endet`` misses. A stored swallow
       offset from a cold start in one phase puts the injection 111 ps from
       A's end after a wake-up in the other, and a hop between phases moves
       all eight phases by 200 ps without a slip on ``endet``.
     - serious
     - Learn the lock phase at align (sample ``ckp`` with the even
       ``injrep``), retime the windows by it, redo it at every wake-up and
       treat a change as a slip. Release the divider only after about 16
       reference cycles of injection.
     - Still open. The enable bench ran one phase a corner. No bench presets
       each phase yet.
   * - DR-18
     - With the fixed injection delay of 22 to 55 ps and a pull that repeats
       every 200 ps, a ring 1% slow needs 87 to 120 ps of correction, beyond
       what a partial short gives, so the 1% slow wake-up step cannot lock.
       Out of lock D averages the wrong sign while the injection stays in A.
     - serious
     - Bring the switch close to a full reset (about 80 ohm) and redo the
       band coverage, or drive the acquire gear from a ``divclk`` count with
       the injection off for the first 0.2 us after wake-up.
     - Partly fixed. The switch is now 120 um (about 55 ohm): its pull of
       25 ps beats the fixed 21 ps advance, so a zero-step null exists. The
       1% step is still outside the lock window, and the model's wake-up
       runs are not built yet.
   * - DR-19
     - Acquisition uses the widest pulse, whose pull is weakest, so a ring
       left 0.3% off by the pretune never locks.
     - serious
     - Acquire and track with the narrowest pulse, or choose the width per
       corner from the measured pull. The loop bench runs with ``pw = 0``.
     - The transistor loop run at ``pw = 0``. The logic's width choice is not
       built yet.
   * - DR-20
     - The transistor phase response does not follow the specification's
       exponential law of width against switch resistance times node
       capacitance. A 150 ps reference step moves the model 150 ps but the
       ring 50 ps the other way, to its other lock point.
     - serious
     - Make the switch a near-full reset, where the law holds, or fit the law
       at ``pw = 0`` with a constant delay and a half-period fold, stated as a
       departure in the datasheet. Keep the agreement step under 50 ps.
     - Still open. The injection phase-step bench exists. The model and
       ``model_agreement`` are not built yet.
   * - DR-21
     - The final hv inverter of the pulse generator sees a 1.2 V input, so its
       PMOS keeps 1.1 to 1.5 V of drive while the NMOS pulls down. Worked
       with a square-law estimate, equal devices do not switch at ss, 1.14 V
       and 2.625 V, and 10 mV of vdda ripple moves the net pull-down by 70%.
     - serious
     - Set the width with a CML delay and gate, convert to 1.2 V CMOS and put
       a high-voltage level shifter before the final inverter.
     - Still open. The pulse generator bench ran at ss and ff nominal supply
       only. The crossings and the ripple case are not run.
   * - DR-22
     - One TDC count is 41 ps, so the acquire gear cycles with up to 8 ps of
       residue and the 32-frame mean of D swings by up to 21 ps in tracking.
       An enter threshold under 12 ps or an exit threshold under 21 ps fails.
     - serious
     - Set the lock thresholds near 20 ps to enter and 40 ps to exit, or
       shorten the TDC stage.
     - Still open. The lock detector is not built yet.
   * - DR-23
     - At ff the DAC pole is 4.7 MHz and the delta-sigma ripple gives up to
       1.1 ps of jitter against its 0.5 ps share.
     - minor
     - A second RC section near 10 MHz, or the pole near 2 MHz at ff.
     - Still open. The injection bench is not built yet.
   * - DR-24
     - The tune current is (vtune minus Vgs) over 20 kohm, so the tune
       transistor's Vgs drift over temperature uses 17 to 26 of the 63 codes.
     - serious if the fine range is near its 1.3-step minimum
     - Subtract a matched reference transistor held at 1.0 V. The ring has a
       fine range of 1.17 to 1.84 steps of overlap at the corners.
     - Still open. With the band held from a search at 27 C the fine code
       runs out of range at -40 C and at 125 C, so a held band is failing
       there, and the ring alone with an ideal bias drifts alike. rerun must
       be written after such a move (logic notes).
   * - DR-25
     - Each injection gave a fixed advance of 21 ps and a restoring step of
       at most 25 ps (120 um switch, tt), so the ring held lock only from 0
       to 0.7% slow and sat 4 ps from the window's edge at the tracking
       null, with a phase-transfer slope of 0.43.
     - serious
     - Stage 0's tail is cut for the length of the pulse by a 20 um sg13_hv
       PMOS that lifts its emitter (doc/notes/injection.rst), so the switch
       empties the stage. The track width is the code with the smallest
       fixed step that meets 8 ps and 0.5.
     - The phase-transfer bench (``aalu.injfit.phase_transfer``) in the
       model and loop benches. With a full-swing gate every corner meets the
       margin (25 to 37 ps at 50 ps). Through the pulse generator tt (pw 0,
       42.1 ps, slope 1.02) and ff (pw 2, 94.4 ps, 1.47) meet it, and at ss
       the fit stops because the pulse width drifts through the run
       (DR-40, listed).
   * - DR-26
     - Out of lock, D averages the fixed step, so a ring out of lock on the
       side that the fixed step does not correct is driven further away.
     - serious
     - A reference-timed ring count places the ring before injection, D
       enters the integrator only in slip-free frames, and a slip returns
       the loop to the count.
     - Logic bench cases (``benches/logic``), run around the model: a ring
       out of lock on the far side, and wake-up at +1% and -1%.
   * - DR-27
     - The loop deck started from a supply step with ``uic``, the bias moved
       by up to 12% over 200 ns and the ring's natural frequency followed,
       and the hold switch was left open, so the tracking path was cut.
     - serious
     - Start from an operating point with the latch outputs and a stage-0
       unbalance held by ``.ic``, the hold closed and the acquire gear on.
     - Not done. ngspice finds no operating point of the whole deck: the
       divider and the rest of the deck each converge alone but not
       together, even with exact node sets, and ``uic`` from the operating
       point of the other blocks fails because ``.ic`` cannot reach the
       devices' internal nodes (doc/notes/startup.rst). The bias block now
       has gate-line drivers and settles within 0.5% 159 to 230 ns after
       ``en`` rises, but 206 to 272 ns after a supply step, and the DAC takes
       about 300 ns. The loop run keeps the supply-step start with the hold
       open and vtune preset less the step's coupling, which a short run at
       the corner measures. Listed.
   * - DR-28
     - The TDC's captures were inconsistent in the loop: at ss every capture
       held one stage pattern, and the captures were ready only 0.65 ns
       before the odd edge.
     - serious
     - The counter settles and the captures are taken after the gated ring
       has stopped, with the capture clock timed from the stopped state
       (doc/notes/tdc.rst).
     - The TDC sweep (``aalu.tdc.characterise``) in the model bench at every
       corner (no missing or repeated count at tt, ss and ff, captures ready
       2.30, 2.08 and 2.37 ns before the odd edge), and the loop run's D
       against the window lengths measured on en_a and en_b
       (``d_error_counts``, 0.12 counts at tt and 0.09 at ff).
   * - DR-29
     - The pulse width was set by sg13_lv inverters, and the sg13_hv driver
       took a 1.2 V input, so it fought itself and failed to switch at ss
       with the low digital and high analog supply.
     - serious
     - A CML delay and gate on vdda set the width. The plan's CML-to-rail
       stage lost every pulse under about 150 ps, so the driver's gates are
       reached by a capacitive level shift instead (doc/architecture.rst,
       with its faults in DR-39 to DR-41).
     - The pulse-generator bench (``aalu.pulsegen``) at the corners, the
       crossings and with 10 mV of vdda ripple. It switches at tt, ss, ff
       and ss at -40 C, but not at ff with 125 C and the low supplies, and
       the release edge moves 0.96 ps for 10 mV at pw 0 at tt (listed).
   * - DR-30
     - The lane samplers hung on the IP's vdda source, so about 17 mW of the
       reported 67.1 mW belonged to the lanes.
     - moderate
     - The lane loads have their own source, and each block has its own
       ammeter on each supply.
     - The loop run prints the power of each block and the lane power
       (51.6 mW for the IP and 18.9 mW for the lanes at tt, supply-step
       start).
   * - DR-31
     - The changed plan placed the ring on the fast side of the window's
       centre, but the first cut's fixed step is an advance, so the ring
       slipped every dozen cycles and cold start never completed.
     - serious
     - The side and the offset come from registers written from the
       phase-step fit at each corner, never assumed.
     - Logic bench cold starts from each side of the target at each
       corner's parameter set.
   * - DR-32
     - A wake-up 0.15% on the weak side read as on target in a 32-cycle
       count, drifted 9.6 ps a cycle against 4 ps of pull and slipped, and
       the count started while the bias was still moving.
     - serious
     - After the count the DAC always moves by the measured error plus the
       offset to the window's centre, and the count starts once the bias is
       within 0.5%.
     - Logic bench wake-up cases at +1% and -1%, and ``wake_lock_us`` from
       the model bench.
   * - DR-33
     - A hop to the other lock point half a ring period away kept endet high
       and moved D by a few ps, so every phase moved by 200 ps with the lock
       flag high.
     - serious
     - A ring phase sampled by the even injection is checked every frame,
       and a change counts as a slip.
     - Logic bench case with a forced hop. The enable generator's transistors
       do not yet take the lock-phase sample (listed).
   * - DR-34
     - At a slope of 0.43 a drift of d ps a cycle moves the lock point by
       2.3 d, so supply ripple and a lone delta-sigma step used more than
       the jitter budget.
     - serious
     - Each frequency term is budgeted as its drift over the slope, with the
       slope at least 0.5, the ring's pushing at most 0.6%/V and a lone
       delta-sigma step at most 0.4 ps a cycle.
     - The phase-transfer slope in the model and loop benches. The ring's
       pushing is 0.76%/V at ss (listed). The injection bench for the
       jitter rows is not built yet.
   * - DR-35
     - A binary divider state sampled by refclk across its bit skew reads
       0000 or 1111 on the 7-to-8 and 15-to-0 steps, an error of eight ring
       cycles in about 1% of counts.
     - serious
     - The state is retimed by the ring and Gray-coded before it leaves the
       CML domain, and sampled with a Gray-coded divclk count on one refclk
       edge.
     - Logic bench case that sweeps refclk across each divider step with
       samples inside the gap after a divclk rise (0 wrong counts), and an
       Icarus known-answer bench of the counter alone (``tests/test_rtl.py``).
       The counter keeps a falling-edge copy of its divclk count and reads
       the steady one.
   * - DR-36
     - With stage 0's tail cut by 87 to 99%, the residue on stage 0 during
       the pulse falls to a few mV, and buffer 0 gives 3 to 34 mV, under its
       own offset. ph0 and ph4 then sit near zero for about 80 ps of every
       injection, so the divider, the enable latches, the lock-phase sample
       and the lane samplers see a runt clock.
     - serious
     - Clock the divider, the enable latches and the lock-phase sampler from
       ph2/ph6, with dummy loads for equal spacing, or limit the cut to where
       buffer 0 still saturates.
     - None yet. A divider and enable bench with injection at ff and -40 C
       over the mismatch samples, and the lane fixture on ph0/ph4, are
       listed.
   * - DR-37
     - The TDC's taps decide the stage in flight when the ring stops, so
       each window counts floor(t/L + d) with no residue carried, and D has a
       dead zone one count wide (40 ps at tt). A ring placed at s = c can
       read D = 0, raise the lock flag and stay with a 21 ps sawtooth.
     - serious
     - Keep the in-flight phase (freeze the stage currents and read the taps
       into separate latches), or dither each window's start over one count
       alike for A and B. Set the lock thresholds in ps of s.
     - The speed dither of DR-64, alike for A and B, on the TDC step bench
       at tt, ss and ff. Loop runs started 0.3% off the null are in the
       loop bench (DR-80). The lock thresholds are still in counts (DR-84).
   * - DR-38
     - capa is latched when en_b rises, which also restarts the ring, so the
       capture races the first tap by about one stage delay. One lost race
       adds 2 counts to D. A missing B window gives D of about 52 counts,
       which the acquire gear turns into a slip.
     - moderate
     - Clock capa a fixed 1.2 ns after A closes. Give the TDC a toggle bit
       per completed B, and drop from the correlator every frame without it
       and the first frame after any gap.
     - None yet. A TDC bench with each ring state next in line at ss and ff,
       and logic bench cases with a suppressed B and a scrambled TDC state
       after standby, are listed.
   * - DR-39
     - The pulse generator does not switch at ff with 125 C, 2.375 V and
       1.14 V, so nothing locks over that part of the specified range, and
       the three CI corners do not include it.
     - serious
     - Find the cause, take the coupled drive from a stage on vdda with a
       swing set by current and resistance, clamp each driver gate's rest
       level to its rail, and keep the crossing as a row.
     - Each driver gate now rests at a replica level held by a one-way
       follower, and the PMOS gate rests 1.46 V below vdda at tt. The
       pulse-generator bench at the crossing (``python3 -m aalu.pulsegen
       --corner ff_hot``, schematic) switches at every code, with a
       conduction of 77 to 160 ps. The crossing is not yet a row of the
       sign-off corners.
   * - DR-40
     - The coupled driver gates settle at their bias less duty times swing,
       so the release edge moves with the width code and after a gap in the
       pulses. At 20 MHz a bias network slower than about 8 ns leaves most
       of the ripple on the PMOS's gate drive, and in standby the driver's
       levels are not defined.
     - moderate
     - Clamp each gate's rest level to its own rail, or state and hold the
       network's time constant near 10 ns, and hold inj_b at vdda with en
       low.
     - Fixed by a DC restore on each driver gate (a follower that can only
       pull towards its replica level, and a mirrored sink). The
       pulse-generator bench (schematic, tt, ss, ff and both crossings) gives
       a width spread of at most 0.66 ps over a 12-pulse train, the first
       pulse after a two-cycle gap within 2.9 ps of the train, release
       pushing of 0.11 to 0.73 ps for 10 mV at 20 MHz, and 0.16 uA in
       standby at tt with inj_b at vdda. A gap of 1 us and 1 MHz ripple are
       not run.
   * - DR-41
     - The pulse path now has about 60 ps of delay on vddd, beside the
       logic, whose clock rises with the odd injection. D measures only the
       even injection, so an odd-even offset of about 1.6 ps stays as a
       two-cycle sawtooth.
     - moderate
     - Feed the lv section from its own supply or take the drive from vdda,
       or clock the logic on the falling reference edge.
     - None yet. An injection-bench case with the logic's and the TDC's
       vddd current on a real source impedance is listed.
   * - DR-42
     - With the hold switch open the loop deck shows injection lock only. A
       planted inversion of D's sign would pass it, the supply step gives no
       controlled phase error, and the bias still moves by 12% over the
       first 200 ns.
     - serious
     - Reach a DC state with the logic in reset and injection off, close the
       hold with the DAC at the preset until the bias is within 0.5%, then
       inject at an edge chosen for 90 degrees or more with the code off the
       null, and time every figure from that edge.
     - Partly. The run starts at the lock window's centre on the side that
       the fixed step corrects, and the first reference edge is chosen at tt
       for about 150 degrees from the locked phase. The hold stays open
       (DR-27), and the run prints the hold state (``hold_open_share``).
       Listed.
   * - DR-43
     - The phase-transfer slope can exceed 1 at wider pulses and has no upper
       bound. At 1.8 the noise gain is 2.8, and at 2 the null is unstable.
     - minor
     - Bound the slope to 1.5 at every corner and code, and drop the codes
       that exceed it.
     - The track code is now chosen among codes with a slope from 0.5 to 1.5
       (``aalu.injfit.track_code``, known-answer test in both orders), and
       the phase-transfer bench prints the slope of every code.
   * - DR-44
     - The divider is a ripple counter, so on the 7-to-8 and 15-to-0 steps
       its bits settle one after another. At ss d16 and the XOR for bit 2
       arrive after the next falling ring edge, where they are retimed, and
       the state reads 8 states off on those two steps (2 in 16, the 8 of 64
       samples of the enable bench at ss).
     - serious
     - Make the ripple finish well before the sample at ss hot and cold (for
       example stages 2 to 4 at stage 1's current and loads), or read a
       synchronous count, and print the settle-to-sample margin of d16 and
       bit 2 at every corner.
     - The Gray bits are copies of the divider's master latches, and bits 2
       and 3 pass an RC and are retimed on the rising edge. The enable
       bench's sweep reads 0 of 96 samples off at tt, ss and ff, and prints
       the retime margins (58 ps least, bit 3 at ss).
   * - DR-45
     - With the hold switch open through the loop run, the DAC and every
       correction of the logic never reach the ring, so the lock rows are
       judged with the period-difference loop cut open.
     - serious
     - Preset the bias gate lines and the DAC's mirror gate so the DAC
       settles early, then close the hold after a counted wait as the
       wake-up does, or show the correction's sign on the DAC output in a
       second run and name the lock figure as injection lock only.
     - None yet (DR-27). Listed.
   * - DR-46
     - The 15 ps reference step lands while the lock point still follows the
       settling bias. Holding the drift under 3 ps over the compared cycles
       at a slope of 1.27 needs the natural frequency steady to about 0.06%,
       and a step after the bias has settled (206 to 272 ns) costs 28 to 52
       CPU minutes a corner.
     - moderate
     - Preset the bias lines so the step can come near 100 ns, or subtract a
       twin run without the step, which the deterministic deck allows, and
       state the ring's sensitivity to its bias current.
     - The loop bench takes out the drift of the two cycles before the step.
       Listed with the model agreement row.
   * - DR-47
     - With the gate-line drivers, the start bench stops at its first time
       point at ss with code 0 (and at tt and ss with code 63), and the loop
       deck and its coupling run use the same start.
     - moderate
     - Start with the bias block's ``en`` low and raise it a few ns after the
       ramp, as in the wake-up runs, which completed at every code and
       corner.
     - The loop bench at ss in the sign-off run shows whether the deck runs.
       Listed.
   * - DR-48
     - After standby the restore followers' gates charge from 6 uA into about
       0.3 pF, so the driver barely switches for some 70 to 90 ns after
       ``en`` rises, while ``injrep``, taken from the driver's input, reports
       whole pulses to the divider, ``endet`` and the lock-phase sample.
     - moderate
     - Pull both follower gates up with a short strong current when ``en``
       rises, or have the logic hold ``inj_en`` and ignore ``injrep`` for a
       counted wait that the model carries, and add a wake-from-standby case
       to the pulse-generator bench.
     - None yet. Listed.
   * - DR-49
     - The phase-transfer bench injects every 2 ns, and the gate widths there
       are 23 to 42 ps narrower than at the 6.4 ns reference interval. By
       interpolation c moves about 0.73 ps per ps of width, so the model's
       transfer and the loop start's window centre can be 17 ps off.
     - moderate
     - Run the phase transfer at the reference interval, or show that the
       width at 2 ns equals that at 6.4 ns now that the driver gates are
       held.
     - None yet. Listed.
   * - DR-50
     - The lock-phase sample falls 69 ps after the ring crossing at tt and
       31 ps at ff. The lock point moves by about c over the slope with the
       width code and by about 50 ps for a 1% offset, so at ff with a 1%
       offset the sample falls before the crossing and reads the wrong
       phase.
     - moderate
     - Sweep the lock point over the restoring range at every corner and
       code on the enable bench, take the sample instant from the CML gate
       on vdda, or sample two ring phases 90 degrees apart and use the one
       farther from its crossing.
     - The enable bench sweeps the ring phase at the ``injrep`` fall and
       prints the least margin over the width codes: 66 ps at tt, 23 ps at
       ss (pw 3) and 29 ps at ff (pw 1), against 50 ps. Listed.
   * - DR-51
     - The lock-phase sampler's entry pair is driven by an AND2 and a NAND2,
       so its two inputs cross one inverter delay apart and the sample
       instant moves with the corner.
     - minor
     - Drive both polarities through paths with the same number of stages,
       or one edge against a fixed level.
     - Both entry inputs are now two stages from ``injrep`` and cross within
       1 ps of each other (enable bench).
   * - DR-52
     - After ``en`` rises the DAC output is within 1 mV only after 358 to
       428 ns at ss, because its mirror gate still slews on 25 uA.
     - minor
     - Give the DAC's mirror gate its own fast start, or lengthen the counted
       wait at ss and carry it into the model's wake-up.
     - The DAC has a kick of its own. Alone it settles within 1 mV 75 to
       187 ns after ``en`` (``dac_wake.sp``), but with the bias block it
       still needs 255 to 433 ns, because its tail follows the bias output's
       last 0.3%. Listed under ``bias_start``.
   * - DR-53
     - The loop deck woke the pulse generator with the ring and injected from
       the logic's twelfth cycle, about 13 ns later. The driver gates'
       followers charge their clamp nodes from 6 uA and need 40 to 80 ns, so
       the first pulses did not switch the ring while ``injrep`` already
       pulsed, and the divider was released on a pulse that injected
       nothing.
     - serious
     - Wake the pulse generator with the bias block and the DAC, with
       ``inj_en`` low, and add a wake case to the pulse generator bench that
       prints the width of the first 16 pulses.
     - The loop deck now wakes the pulse generator at the start of the
       lead-in. The bench's wake case is not built (``pulsegen_wake``).
   * - DR-54
     - Until the logic loads the code, the DAC sits in the logic's reset
       state (code 0) after a supply step, the configuration in which the
       start bench stopped at its first time point at ss.
     - moderate
     - Start the DAC's code level shifters in the run's code, and keep a
       short ss start of the loop deck as a gate until the cause is found.
     - The loop runs at ss started and completed. No separate gate is built.
       Listed.
   * - DR-55
     - At the window's centre D reads c over the TDC count, 0.13 count a
       frame at tt, 0.23 at ss and 0.21 at ff, so the ss and ff runs cannot
       show the correction's sign. Only tt has a run started away from the
       centre.
     - moderate
     - Start a second run at ss and ff three quarters of the lock margin
       beyond the centre, and judge the sign on D summed over the frames.
     - The tt offset run. ss and ff are not run (CI time). Listed.
   * - DR-56
     - The model's fits run at 100 uA while the loop bench fits at the bias
       block's outputs (90 uA at ss, 110 uA at ff), so the agreement row
       compares a 100 uA model with a 90 uA plant at ss, and the model's
       cold-start, wake-up and jitter figures come from a plant the loop
       does not run.
     - moderate
     - Run the model's fits with the references at the bias block's outputs
       too, through the same switch as the loop bench, and print the 100 uA
       figures beside them once.
     - The model bench at tt, ss and ff fits at the bias block's outputs
       (99.9, 90.3 and 110.5 uA) through the operating points that the loop
       bench uses.
   * - DR-57
     - The model's slope at the null is 1.06 against the points' 1.17 at ss
       and 1.37 against 1.49 at ff. For the 15 ps reference step that moves
       the first corrected error by 1.7 to 1.8 ps, 11 to 12% of the step.
     - moderate
     - Impose the five-point parabola's slope at each arc's zero crossing
       (a monotone cubic Hermite curve along the arc) and tighten the test
       to 3%.
     - The model's test at 3% on each stored set. The model's slope is 1.271,
       1.222 and 1.509 against the points' 1.272, 1.226 and 1.509 at tt, ss
       and ff.
   * - DR-58
     - The lock-phase margin is given at the null. After each release the
       ring sits d(1 - 1/slope) from its place there, about 21 ps for an ff
       wake-up 1% fast against 29 ps of margin. The model samples a quarter
       period from both lock points at even injections only.
     - minor
     - Measure the margin at both edges of the lock window, re-centre the
       ff sample, and model the sample at the transistors' instant at every
       injection.
     - None yet. Listed under ``lock_phase_margin``.
   * - DR-59
     - Gray bit 3 settles about 532 ps after its step at ss and is sampled
       at one and a half periods. Above about 2.7 GHz, which the ss band
       search visits, it lands after the next bit-0 step, and about 3% of
       samples read two or three states short.
     - minor
     - Trim the d16 RC to bit 2's delay and add an ss enable case at the
       search's highest trial band.
     - None yet. Listed.
   * - DR-60
     - The model uses one lag for ``divclk`` and every ``divstate`` bit, but
       the transistors land bits 0 and 1 one period after their step and
       bits 2, 3 and ``divclk`` one and a half. An absolute read of the
       state is one state out.
     - minor
     - Measure each bit's lag and ``divclk``'s on the enable bench and use
       them in the model.
     - None yet. Listed.
   * - DR-61
     - The exponential law's fitted tau sits at its 0.5 ps scan bound at
       every corner, so its printed misfit is that of full correction and
       the model's departure from the law carries no real figure.
     - minor
     - Print the law with tau from the switch resistance and node
       capacitance (about 7 ps) and its misfit, and record the measured
       transfer as the departure.
     - None yet. Listed under ``injection_law``.
   * - DR-62
     - The loop deck keeps the bias block and the DAC on from the supply
       step, and the model holds vtune through a wake. If the hold closes
       after a 150 ns count, vdac is 7 to 15 mV out, 1.5 to 4 ps of drift a
       cycle that decays over about 100 ns. Neither covers the product's
       wake order.
     - minor
     - Run one transistor wake with every ``en`` rising together and the
       hold closed at the logic's count, and start the model's wake-up with
       the vtune excursion it shows.
     - None yet. Listed.
   * - DR-63
     - The enable generator times en_a from ring edges about 385 ps earlier
       (tt), so the ring interval that the TDC measures for A ends about
       400 ps before en_a's fall. In two tt loop runs the injection fell 485
       and 519 ps into the en_a pulse, after that interval, and A - B read
       -0.9 ps against a 44.8 ps step, so D read zero even 12.8 codes off the
       null. In a third run the release took the other ring edge (81 ps into
       en_a) and A held the step. ``endet`` samples en_a at ``injrep`` and
       shares the flaw.
     - serious
     - Place A so that the injection sits near the middle of the ring
       interval that A measures at every corner and both lock points, make
       the divider's release take one ring edge, and sample ``endet`` against
       that interval (``injrep`` delayed by the window path, or the decode
       before its delay latches).
     - The loop bench prints the share of the injection's step that A holds
       (``correction_share``, from A - B over the step read off the ring's
       own periods). The fix is DR-65's. Listed under
       ``window_in_ring_interval``.
   * - DR-64
     - The TDC's taps decide the stage in flight when the ring stops and the
       keeper writes that decision back, so each window counts
       floor(t/L + d), no residue carries, and D reads zero for any net step
       within one count (39.6 ps at tt, 55.4 ps at ss, 28.9 ps at ff). The
       loop can rest 6 to 13 codes off its null.
     - serious
     - A dither common to A and B that takes the residue's place: MOS
       capacitor units on every ring node slow the ring by up to 15%, from
       a five-bit word that the logic steps once a frame. A ring that keeps
       its state was built and not taken (DR-72).
     - The TDC step bench at tt, ss and ff (schematic, kit inverters on the
       dither lines, not in CI): the mean of D follows eighth-count steps
       within 0.15, 0.12 and 0.07 count, and the captures are ready 1.66 ns
       before the odd edge at ss against 2 ns (listed under
       ``tdc_resolution``).
   * - DR-65
     - Window A misses the injection. One fixed ring edge cannot time A and
       the release at both lock points, 200 ps apart, and the injection's
       step completes about 0.4 ns after the switch releases.
     - serious
     - A clock select in the enable generator inverts ph0/ph4 while
       ``lock_phase`` is high and clocks the divider and every retiming
       latch, so A's ring interval runs from 200 ps before to 600 ps after
       the lock crossing at both lock points. Reset state 5, a release
       request through one gate pair, and ``endet`` sampling A's slot near
       the end of the step.
     - Built and run, not yet taken (divider notes). The enable bench's
       lock-point cases at tt, ss and ff gave 133 to 172 ps of settled
       margin, and ss pw 2 and pw 3 closed 6.9 and 16.8 ps early. In one
       sign-off run with it A held 1.04 of the step in the tt and ff fast
       tracking runs and none in the tt slow run, and the tt main run missed
       the lock row (2.87 ps). With the speed-dithered TDC it held 1.14 and
       1.02 of the step at lock point 1 at ss and ff, where D took the right
       sign, but the ss lock drift rose to 2.49 ps and the tt runs stopped
       (loop notes). Listed under ``enable_clock_select``.
   * - DR-66
     - The drawn ring's top band will fall under 2.7 GHz at ss, because layout
       adds 4 to 34 fF a node beyond the wire estimate against 14 to 15 fF
       of room.
     - serious
     - Halve the switch and its dummies, move the fixed capacitor into the
       bank, carry comb, plate and route estimates in the schematic until
       extraction.
     - None yet. The ring is not redrawn. Listed under ``ring_layout``.
   * - DR-67
     - Buffer 0 carries 10 to 20 fF more than buffers 1 to 3, and each
       spacing comes out at about 1.35 ps sigma, so the ten-sample phases
       run fails in at least 97% of cases. The clock select adds 15.9 fF a
       side on ph0/ph4 at tt.
     - serious
     - Equal loads on every buffer (replicas on ph1 to ph3 or a buffer of
       their own), separate matching instances, a tail cut that keeps buffer
       0 out of its offset, each sample at its own null.
     - None yet. Listed under ``phases_bench``.
   * - DR-68
     - CI would break 120 minutes once the injection, phases and extracted
       benches land.
     - serious
     - Quasi-static 1 MHz ripple windows, two 20 MHz ripple periods, 8 ps
       steps for the phases bench, and CPU seconds printed by every bench.
     - CI's duration, well over 60 minutes on 8 cores. The loop bench alone
       takes 2873 to 5357 CPU seconds a corner against 20 minutes. Listed
       under ``loop_cpu``.
   * - DR-69
     - The divider's reset clamps are driven by ``rst`` or ``arm`` and not
       gated by ``en``, so standby from a reset state draws 0.8 mW.
     - moderate
     - The clamp drive is the NOR of the release latch and ``en`` low.
     - Built with the clock select and run on the divider bench with ``en``
       low and ``rst`` high at tt (0.85 uA from vdda against 0.29 mA), not
       yet in the design. Listed under ``divider_standby``.
   * - DR-70
     - The transistor deck runs the first-cut loop logic with its presets in
       the cosim wrapper, so the product's tracking, lock detection and
       register path are never closed around transistors.
     - moderate
     - ``relock_logic`` runs in d_cosim with one input and one output vector,
       and a bench-side driver writes the start values through the register
       port, ending in a direct start (CONTROL bit 8).
     - Built and run in both loop decks, not yet taken, because the deck's
       free-running ring then ran 1.8 to 2.3% faster at tt and ss for a
       reason not found and the direct start has the faults DR-76 to DR-79.
       Listed under ``deck_product_logic`` and ``loop_register_presets``.
   * - DR-71
     - The reference step comes inside the lock point's settling, and the
       model is fitted at 100 uA while the loop runs at the bias block's
       outputs.
     - moderate
     - The step comes at the seventh reference edge after the wake, after
       the start's settling, and the model bench fits at the bias block's
       outputs through the same operating points as the loop.
     - ``agreement_pct`` at every corner, 17.2%, 9.8% and 30.8% at tt,
       ss and ff in ``signoff sim`` runs of the loop bench. Listed.
   * - DR-72
     - With the residue carried, the counts of consecutive windows telescope,
       so A + B is first-order shaped but D = 2 capA(k) - capB(k-1) - capB(k)
       is not. When A + B is close to a whole number of counts the capture
       phases hardly move over 64 frames and the mean of D keeps an error of
       up to two counts. An ideal gated ring with the loop's windows errs by
       0.36, 0.22 and 0.97 count over the eighth-count steps.
     - serious
     - A dither common to A and B, for example a stop delay stepped every
       frame and shared by both windows, so that A + B moves and A - B does
       not. It needs a port from the logic.
     - The stop and start dithers of attempts 13 to 15 were built and not
       taken (TDC notes). The speed dither of DR-64 is in the design, with
       the word stepped by the logic.
   * - DR-73
     - The lock-phase sample sits 13 ps (ss, pw 3) to 28 ps (ff, pw 1) from a
       ring edge and drives the clock select with no retiming, so a change of
       ``lock_phase`` puts a pulse of a few tens of picoseconds on the
       divider's clock and every retiming latch, near the lock crossing and
       inside A.
     - serious
     - Change the select only in the middle of a ring half period through a
       latch, or load it only while the divider is held and treat a later
       change as a slip.
     - The second clock select attempt (select held from the release) on
       its enable cases at tt, ss and ff, with a hop of the ring to the
       other lock point while the divider runs (shortest selected clock
       half 178 ps). Not in the design. Listed under
       ``enable_clock_select``.
   * - DR-74
     - Every change of the select adds half a count to the divider. With
       ``lock_phase`` sampled at odd injections too, a dither that flips at
       the odd injection and back at the even one is read as no slip by the
       logic, while the windows can end a period early or late.
     - serious
     - Clock ``lock_phase`` only at the even ``injrep``, latch any change as a
       sticky flag that the logic reads and clears, and let the select follow
       the learned phase.
     - The second attempt's sticky ``slip`` was set by the sweep and hop
       cases of its enable bench at tt, ss and ff. Not in the design, and
       no logic bench case toggles the lock phase yet. Listed under
       ``enable_clock_select``.
   * - DR-75
     - ``endet`` reads a window one ring period late as high, so neither the
       aligner's check nor the slip check catches a late A, which misses the
       start of the step. A stored swallow offset of one reaches it.
     - serious
     - A two-sided detect, with a second sample early in the aligned A, and
       the aligner's stored swallow offset cleared now that reset state 5
       needs none.
     - The second attempt's two-sided ``endet`` read the early and late
       windows low on its enable cases at tt, ss and ff. Not in the design.
       Listed under ``enable_clock_select``.
   * - DR-76
     - The direct start releases the divider on its first injection, before
       the ring has locked and before ``lock_phase`` has sampled it, and
       stores LOCK_PHASE after one injection. A ring 100 ps or more late takes
       the release a period early, and a wrong stored phase flags a slip in
       every frame.
     - serious
     - Give the direct start the aligner's release: 16 injected cycles, a
       select sampled twice, then LOCK_PHASE, TDC_COUNT and ``endet`` before
       acquire.
     - None yet. Logic bench direct starts from 0 to 180 degrees either way.
       The loop decks start with the phase errors printed by the loop bench.
       Listed under ``deck_product_logic``.
   * - DR-77
     - A direct start written while the divider runs free (band search,
       pretune, a count, or after a manual release) leaves the windows at an
       arbitrary period, D reads zero at any code, and lock and codes-valid
       are set on a loop that never tracks.
     - serious
     - Always raise ``rst`` for a cycle before the direct start's release, and
       require ``endet`` high as a level for lock.
     - None yet. Logic bench cases with the direct start during a placement
       and after a manual release. Listed under ``deck_product_logic``.
   * - DR-78
     - TDC_COUNT is loaded in the direct-start cycle, when at most one B,
       gated by parity flops that have not been clocked since the divider was
       held, can have run.
     - moderate
     - Load TDC_COUNT at the first frame with both windows after the release.
     - None yet. Listed under ``deck_product_logic``.
   * - DR-79
     - The hold in a direct start depends on the order of the writes. An
       INTEGRATOR write one cycle before CONTROL closes the hold onto code 0,
       which at ff pulls vtune about 31% of the way to the bottom of the
       DAC's range.
     - minor
     - The sequencer keeps the hold open in the direct start until the last
       INTEGRATOR write is out of the modulator, whatever the order.
     - None yet. Listed under ``deck_product_logic``.
   * - DR-80
     - Spur judged only at the null. 0.3% off it, about -24 dBc.
     - serious
     - Sub-count TDC, A at both lock points.
     - Unmet after three attempts, -22.0 to -24.8 dBc. The clock select
       fixed D's sign at lock point 1 and is not taken.
   * - DR-81
     - Five bits step the count comb by about 3.9 ps (800 ps times 0.15 over
       31 codes) at every corner, so a noiseless loop can rest up to 3.7 ps
       from the null, and 6.3 ps at ss with 5% unit mismatch.
     - moderate
     - A wider word (seven bits, segmented upper bits), or a residue budget
       of one count over 2^bits at ss.
     - Not changed. 3.7 ps gives about -41 dBc by the step rule of the loop
       notes, inside -30 dBc. The step bench resolves eighth-count steps
       (4 to 8 ps) within 0.15 to 0.25 count. Unit mismatch is not run
       (``tdc_null_offset``).
   * - DR-82
     - A(k) starts where B(k-1) stopped under the previous word and B(k)
       where A(k) stopped, so unequal stage intervals bias D at zero step,
       up to 1.2 ps with a few percent of edge, load and unit mismatch and
       4 ps at ss with 10%.
     - serious
     - Preset the ring to index 0 before every window, after ``capa`` is
       latched, and take D as capA - capB.
     - Not built. On the step bench D's mean offset is -0.02, -0.07 and
       -0.03 count at tt, ss and ff (schematic, no mismatch). Listed under
       ``tdc_null_offset``.
   * - DR-83
     - A dump shifted right with truncation would read sums under one count
       as zero and every negative sum as -1, so the loop would rest up to
       one count high.
     - moderate
     - Whole sums into the integrator's fraction bits, dumps over multiples
       of the dither cycle.
     - Already so. The track gear adds the whole 16-frame sum below the
       code's point (``tracking.sv``), and 16 frames of the bit-reversed
       count hold every second code.
   * - DR-84
     - The lock detector's thresholds are in counts, which are now 32, 44
       and 62 ps at ff, tt and ss, so lock can be flagged on a 31 ps
       sawtooth, and the ss exit of 62 ps lies above the 57 ps lock margin.
     - moderate
     - Thresholds in picoseconds, converted by the measured count.
     - None yet. Listed under ``lock_threshold_counts``.
   * - DR-85
     - The count spans 1.7, 2.4 and 3.3 counts over the codes at ss, tt and
       ff, so the gain near the null runs 0.35 to 1.48 of nominal, and with
       counts of 32 to 62 ps the track gear's gain spreads eightfold.
     - moderate
     - Scale the integrator gain per corner by the mean window count, and
       show stability at four times the nominal gain.
     - The step bench's gain over plus and minus one count (0.85 to 1.03).
       The tracking gain per corner is not changed. Listed under
       ``tracking_gain_corners``.
   * - DR-86
     - The specification's model holds the TDC's quantization and noise
       shaping. A model that carries the residue shows neither the dither's
       resolution nor DR-82's bias.
     - moderate
     - The model's TDC settles its stage, with the stage delay by code at
       each corner and the word order.
     - The model's plant runs its TDC as a ``GatedRing`` at the frame's
       dither code (pin ``tdc_dither``), so every window settles a whole
       stage. A known-answer test holds the mean of D over 32 frames to a
       window longer by a fraction of a stage.
   * - DR-87
     - A run of ten reference cycles holds five frames, codes 0, 16, 8, 24
       and 4, so near the null every frame can read zero and D's mean over
       part of a 32-frame cycle is biased.
     - moderate
     - Start such runs about half a count off the null, inside the lock
       margin, and print D and the word for every frame.
     - The loop bench's runs 0.3% off the null print D's mean and sign over
       their frames, not the word. Listed under ``reference_spur``.
   * - DR-88
     - An invalid ``capb(k)`` spoils D(k) and D(k+1), and drops that follow
       the word (late captures at one code at ss) bias the null by up to a
       32nd of a count.
     - minor
     - Drop both frames and the track-gear dump that holds them.
     - None yet. No step bench frame decoded to no ring state. Listed under
       ``tdc_capture_race``.
