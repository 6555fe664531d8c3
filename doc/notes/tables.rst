Device and delay tables
=======================

The block designs are sized from tables that ``python3 -m aalu.tables``
builds from ngspice sweeps of the kit devices at one corner (``--corner``,
tt by default). The tables under ``tables/`` are generated files. Each one
begins with a comment line naming the script and the corner, followed by the
conditions of the sweep. A full run at tt takes about 45 s of CPU time.

We read them with ``aalu.tables.load(name)``, which returns a dict of float
arrays by column, and ``aalu.tables.lookup(table, column, value, want,
**where)``, which interpolates one column against another over the rows that
match ``where`` (for example ``nx=1, vce_v=1.0``). Where a column passes
through the value twice, as gm/ID does in weak inversion, ``branch="first"``
or ``branch="last"`` selects the crossing.

Tables
------

.. list-table::
   :header-rows: 1

   * - File
     - Device and conditions
     - Swept
   * - npn13g2.csv
     - npn13G2, Nx 1, 2 and 4, VCE 1.0 and 0.5 V, self-heating on
     - emitter current 10 uA to 10 mA, 10 points a decade
   * - lv_nmos.csv, lv_pmos.csv
     - sg13_lv, w 1 um, l 0.13 and 0.26 um, abs(VDS) 0.6 V
     - abs(VGS) 0 to 1.2 V in 25 mV steps
   * - hv_nmos.csv, hv_pmos.csv
     - sg13_hv, w 1 um, l 0.45 and 0.9 um, abs(VDS) 1.25 V
     - abs(VGS) 0 to 2.5 V in 50 mV steps
   * - delay.csv
     - kind 1 is a CML stage of npn13G2 on rppd loads, kind 2 an sg13_lv
       inverter (l 0.13 um, wp = 2 wn)
     - tail 0.5 to 3 mA, swing 0.30, 0.35 and 0.40 V, Nx 1 and 2. Inverter
       wn 0.5 to 8 um at fanout 1 and 4

Method
------

- The HBT is biased by an emitter current source, with the collector held
  VCE above the emitter by a controlled source and the emitter grounded for
  AC by a 1 F capacitor. fT is the single-pole fit f / Im(1/h21) of the .ac
  current gain at 2 GHz. Cbc is -Im(y12)/w, and Cbe is Im(y11)/w minus Cbc,
  so it holds the diffusion capacitance. gm comes from a 1 % current step.
- The MOS gm is a 1 mV central difference of two operating points. Cgg is
  the gate's .ac admittance at 100 MHz with the drain grounded, and fT is
  gm / (2 pi Cgg). The kit models compute junction areas and perimeters
  because as and ad are left 0.
- The CML stage under test is driven by an identical stage and loaded by one
  (which is loaded in turn), with ideal tail sinks and no wire load. The
  rppd loads (w 2 um) take their length from R = 129.22 ohm/um times l plus
  35 ohm, fitted at tt, so the swing column is the swing measured at the
  corner. The delay is taken between zero crossings of the differential input
  and output.
- The inverter under test is driven by two identical inverters, and each
  load drives one more, so the loads show their Miller capacitance. Delays
  are at vddd/2.

Figures
-------

All figures are from the schematic (device models only, no wire loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (125 C)
   * - npn13G2 peak fT, Nx 1, VCE 1 V
     - 346 GHz at 2.5 mA
     - 242 GHz at 2.5 mA
   * - npn13G2 Nx 1 at 1.5 mA, VCE 1 V: fT, VBE, Cbe, Cbc
     - 328 GHz, 0.901 V, 7.1 fF, 1.9 fF
     - 232 GHz, 0.846 V, 8.1 fF, 2.1 fF
   * - CML stage delay, 1.5 mA, Nx 1, 0.30 to 0.40 V swing
     - 2.7 to 2.9 ps
     - not run at this tail
   * - sg13_lv inverter delay, fanout 1 and 4 (wn 1 um)
     - 26.5 and 48.3 ps
     - 37.4 and 67.6 ps
   * - sg13_lv_nmos, l 0.13 um, at gm/ID 10
     - 20.7 uA/um, fT 20 GHz
     - 14.4 uA/um, fT 15 GHz
   * - sg13_hv_pmos, l 0.45 um, at gm/ID 10
     - 1.1 uA/um, fT 1.1 GHz
     - 0.63 uA/um, fT 0.69 GHz

Only tt is committed. The ss run was made once into a scratch folder to
check that the sweeps converge at the hot corner, and ff has not been run.

Failures met
------------

- A voltage-driven DC sweep of VBE to 1.25 V stopped with a timestep too
  small, because self-heating runs away at high current. The HBT is now
  biased by its emitter current.
- A voltage source from collector to emitter returned the collector current
  to the emitter node, so the emitter source set the base current. The
  collector is now held by a controlled source referred to ground.
- At ss every operating point, started from zero, passes through a singular
  matrix before gmin stepping recovers, and the project's runner treats any
  singular matrix as fatal. The tables use their own call of ngspice, which
  fails on error lines and on any missing figure instead.
- With stdout and stderr in one pipe, a note from gmin stepping landed in the
  middle of a printed figure. The two streams are now read apart.
- A vector made by ``let`` after one analysis cannot be printed after the
  next, because each analysis opens a new plot. Each figure is printed right
  after it is made.
- The inverter's widths written as ``{w}u`` inside the subcircuit did not
  scale as intended, and the first table showed a rising delay 2.4 times the
  falling one. Widths are now passed in metres.
