# aalu-relock

aalu-relock is an injection-locked clock multiplier for the four-lane
10 Gb/s quarter-rate receiver of a product chip on IHP SG13G2. It multiplies
a 156.25 MHz reference by 16 and gives eight CML phases of 2.5 GHz, 45
degrees apart, with no divider in the clock path. A four-stage npn13G2 CML
ring is shorted across stage 0 once per reference cycle by an sg13_hv PMOS
switch, which pulls its phase onto the reference. A slow digital loop keeps
the ring's natural frequency on the 16th harmonic by nulling the difference
between a two-period window that holds the injection and one that does not,
both measured by one gated ring oscillator TDC. Standby keeps the band code,
the delta-sigma accumulator and the filter voltage.

```
 ref ─► refrx ─ refclk ─► pulsegen ──inj_b──► ring (switch on stage 0) ─► phasebuf ─► ph0..ph7
                      pw, inj_en ▲   │ injrep   ▲ band[5:0] ▲ vtune            │ ph0/ph4
                                 │   ▼          │           │                  ▼
        logic (78.125 MHz) ──────┴──────────────┴─── dac ◄──┘ code, hold    divider /16
              ▲ capA, capB            ▲ endet, divclk                          │
              └────── tdc (GRO) ◄── en_a, en_b ◄── enable ◄────────────────────┘
```

## Results

| Row of the specification | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest natural frequency | at most 2.3 GHz | 1.759 GHz | 1.384 GHz | 2.184 GHz | model bench, ring sweep, schematic (A) |
| Highest natural frequency | at least 2.7 GHz | 3.696 GHz | 2.848 GHz | 4.594 GHz | model bench, ring sweep, schematic (A) |
| Band overlap | at least 0.30 step | 1.30 | 1.35 | 1.66 | model bench, ring sweep, schematic (A) |
| Lock drift, last 8 reference cycles | at most 2 ps | 1.58 ps | 1.76 ps | 1.38 ps | loop bench, transistor deck, schematic (B) |
| Reference spur, worst of the run at the null and the runs 0.3% off it | at most -30 dBc | -24.8 dBc (unmet) | -23.5 dBc (unmet) | -22.0 dBc (unmet) | loop bench, transistor deck, schematic (B) |
| Reference spur, run preset at the null | at most -30 dBc | -38.5 dBc | -32.9 dBc | -31.8 dBc | loop bench, transistor deck, schematic (B) |
| Model agreement, 15 ps reference step | at most 20% | 12.8% | 6.1% | 37.2% (unmet) | loop bench, transistor deck and model (B) |
| Analog power | at most 70 mW | 57.9 mW | | | loop bench, transistor deck, schematic (B) |
| Random jitter, 10 kHz to 78 MHz | at most 4 ps (stretch 3 ps) | 1.81 ps | 2.03 ps | 1.71 ps | model bench, estimate from ISF and .noise (C) |
| Cold-start lock | at most 60 us | 12.5 us | 13.0 us | 12.5 us | model bench, RTL around the model (C) |
| Wake-up lock, 1% either side | at most 2 us | 1.66 us | 1.81 us | 1.73 us | model bench, RTL around the model (C) |
| Logic bench failures | 0 | 0 of 46 | | | logic bench, RTL around the model (D) |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus reset test (D) |

The spur figures that meet -30 dBc come from the main run, which is preset
at the tracking null. Started 0.3% fast or slow of the null, as pretune can
leave the ring, the spur is failing at every corner. The TDC now reads a net
step of a fraction of a count, and where the ring locked at lock point 0 D
took the right sign and the code moved towards the null, but the runs are
too short to settle. Where it locked at lock point 1, window A holds none of
the step (design review DR-65) and D took the wrong sign, so the code moved
away from the null. The row stays unmet after three recorded attempts. An
enable generator with a clock select held the step at lock point 1 and gave
D the right sign there, but it raised the ss lock drift to 2.49 ps and its
tt runs stopped, so it is not in the design (loop notes).

The runs behind the figures:

- (A) The ring sweep of the model bench in a clean-clone `signoff run
  signoff/aalu_relock.toml` at tt and ff, and in a `signoff sim` of it at ss.
  That run's enable generator had the clock select, which the ring sweep
  does not include.
- (B) The loop bench in a clean-clone `bash .ci/run` (`signoff run`).
- (C) The model bench in the same run.
- (D) `python3 -m benches.logic.run` around the model's stored parameter
  sets.

The injection, phases, standby and flow benches are not built yet, so their
rows have no figure. Every transistor figure is from the schematic with
estimated wire loads (no layout is drawn yet). Random jitter is an estimate
from the ring's impulse sensitivity and .noise, not a measured jitter.

The injection cuts stage 0's tail for the length of the pulse, and each
injection at the tt track width corrects with a slope of 1.27 and leaves
73 ps of lock margin. ngspice finds no operating point of the whole loop deck
(`doc/notes/startup.rst`), so the deck wakes the ring from a 300 ns standby
lead-in: the bias block, the DAC and the pulse generator settle while the
other blocks sleep, and the logic closes the hold switch before the ring
runs. The run starts from the locked ring's null, which two short tracking
runs on either side of the lock window place from their step per injection.
The windows A and B do not yet hold the injection's step at both lock points
(design review DR-63 and DR-65). The TDC settles its stage at every stop, and
the logic steps a dither of the TDC ring's speed once a frame, so the mean
of D follows steps of an eighth of a count on the TDC's step bench at every
corner (DR-64, `doc/notes/tdc.rst`). The main run starts in lock and runs
the track gear, as the logic does once locked. An enable generator that
selects the ring clock by its own lock-phase sample and the product logic in
the deck with its start through the register port were each built and run,
and are not in the design yet (`doc/notes/divider.rst`, `doc/notes/logic.rst`
and the loop notes).

Everything not met or not built stands in `signoff/pending` with its reason:
the injection, phases and standby benches, the logic's flow, the layout,
two of the four faults, the reference spur off the null, the TDC's ready
time at ss, the window placement, the tracking sign and the loop bench's
CPU time. Block figures are in
the datasheet (`doc/datasheet.rst`), the design review in
`doc/design_review.rst` (DR-1 to DR-88), and the departures of the
transistor design from the plan in `doc/architecture.rst`.

![Ring tuning at tt](doc/plots/tuning_tt.png)
![Lock transient at tt](doc/plots/lock_tt.png)
![Phase transfer by width at tt](doc/plots/phase_transfer_tt.png)
![Estimated phase noise by source at tt](doc/plots/phase_noise_tt.png)

The tuning plot is from the model bench's ring sweep at tt and the lock
transient from the loop bench at tt, both drawn by `python3 -m aalu.plots`.
The phase transfer is from the phase-transfer testbench at tt with the switch
gate driven rail to rail (`python3 -m aalu.injfit --plot`), and the phase
noise from the model bench at tt (`python3 -m aalu.model_plots`). All are from
the schematic, and the phase noise is a model estimate.

## Power by block

Loop bench at tt, transistor deck on the schematic, averaged over the last
eight reference cycles of the clean-clone `signoff run`. The lane loads
(18.9 mW) hang on their own source and are not counted.

| Block | vdda | vddd |
|---|---|---|
| Phase buffers | 21.33 mW | |
| Ring | 14.43 mW | |
| Divider | 7.67 mW | |
| Enable generator | 6.91 mW | 0.45 mW |
| Pulse generator | 3.10 mW | 1.65 mW |
| Bias | 1.91 mW | |
| DAC | 0.32 mW | |
| TDC | | 0.17 mW |
| Reference receiver | | 0.01 mW |
| Total | 55.68 mW | 2.28 mW |

The total is 58.0 mW against the specification's 70 mW, before the logic's
own power, which needs the flow.

## Set-up and use

The project needs the `signoff` tool, which judges every row of the
specification from the project's benches. Only a last line of
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. It also needs ngspice 45, Icarus
Verilog, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the typical closed loop on transistors (the main job):

    make loop

Run the tests:

    make test

Other targets: `make loop-free-null` (the loop bench with no tracking runs,
started from the free run's null), `make model` (the model bench at
`CORNER`), `make logic` (the
logic bench and the reset test), `make model-params` (rewrites the model's
parameter set for `CORNER` in `tests/cases`) and `make tables`.

`bash .ci/run` installs the Python packages, runs the tests, runs
`signoff run signoff/aalu_relock.toml` and prints `signoff/pending`. The
last clean-clone run took 64 minutes on 8 cores, most of it the ff closed
loop (`signoff/pending`, loop_cpu).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per analog block |
| benches/ | ngspice benches, the shared loop top level, behavioural reference blocks; benches/logic holds the cocotb logic bench around the model and the Icarus reset test |
| rtl/ | SystemVerilog loop logic (relock_logic and its modules; loop_logic is the first-cut top that the transistor deck still runs) |
| aalu/ | Python: ngspice runner, device tables, fits, measurement code, the edge-by-edge model, command benches |
| tables/ | generated device tables (gm/ID, fT, delay) |
| tests/ | pytest known-answer tests; tests/cases holds inputs written here |
| doc/ | block interfaces, design review, design notes and failures |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
