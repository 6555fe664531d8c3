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
| Lowest natural frequency | at most 2.3 GHz | 1.760 GHz | 1.409 GHz | 2.169 GHz | model bench, ring sweep, schematic |
| Highest natural frequency | at least 2.7 GHz | 3.697 GHz | 2.896 GHz | 4.564 GHz | model bench, ring sweep, schematic |
| Band overlap | at least 0.30 step | 1.31 | 0.98 | 1.84 | model bench, ring sweep, schematic |
| Lock drift, last 8 reference cycles | at most 2 ps | 11.1 ps (unmet) | 12.2 ps (unmet) | 86 ps (unmet) | loop bench, transistor deck, schematic |
| Reference spur | at most -30 dBc | -35.1 dBc | -22.1 dBc (unmet) | -17.6 dBc (unmet) | loop bench, transistor deck, schematic |
| Analog power | at most 70 mW | 67.1 mW | | | loop bench, transistor deck, schematic |

The transistor loop captures the reference from a phase error of 132 degrees
at tt and holds it with no cycle slip, and its spur meets the limit there.
The lock row is not met yet: after the supply step the bias outputs settle for
several hundred nanoseconds, the ring's natural frequency follows them, and
the reference-to-ring delay slides by up to 11 ps a cycle
(`doc/notes/loop.rst`).

The figures come from `signoff run signoff/aalu_relock.toml` on a clean clone
(the model and loop command benches at each corner). Random jitter, cold
start, wake-up, deterministic jitter, phase spacing, standby, the model's
agreement and the logic's flow are not built yet; they stand in
`signoff/pending`, with every other open item. Block figures are in the
datasheet (`doc/datasheet.rst`), the design review in
`doc/design_review.rst`, and the departures of the first transistor cut
from the plan in `doc/architecture.rst`.

![Ring tuning at tt](doc/plots/tuning_tt.png)
![Lock transient at tt](doc/plots/lock_tt.png)

The tuning plot is from the model bench's ring sweep at tt and the lock
transient from the loop bench at tt, both on the schematic and both drawn by
`python3 -m aalu.plots` from those runs' outputs.

No layout is drawn yet, so every transistor figure here is from the
schematic with estimated wire loads.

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

`bash .ci/run` installs the Python packages, runs the tests, runs
`signoff run signoff/aalu_relock.toml` and prints `signoff/pending`. On a
clean clone with 8 cores it took 35 minutes, most of it the ff closed loop.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per analog block |
| benches/ | ngspice benches, the shared loop top level, behavioural reference blocks |
| rtl/ | SystemVerilog loop logic |
| aalu/ | Python: ngspice runner, device tables, fits, measurement code, command benches |
| tables/ | generated device tables (gm/ID, fT, delay) |
| tests/ | pytest known-answer tests; tests/cases holds inputs written here |
| doc/ | block interfaces, design review, design notes and failures |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
