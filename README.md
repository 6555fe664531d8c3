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

RESULTS_TABLE

Every figure names the run that made it and whether it comes from the model,
the schematic or an extracted layout. No layout is drawn yet, so every
transistor figure here is from the schematic with estimated wire loads.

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
`signoff run signoff/aalu_relock.toml` and prints `signoff/pending`.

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
