Bias generator
==============

Design
------

Each output sums a PTAT and a CTAT current so that it stays flat with
temperature:

- The PTAT core is a delta-Vbe cell on vdda. A one-emitter npn13G2 diode and an
  eight-emitter npn13G2 with a 10.8 kohm rppd emitter resistor share a base, and
  an hv PMOS mirror forces equal currents of about 5 uA. An npn cascode holds the
  eight-emitter collector near one Vbe, like the diode's, to keep vdda out of the
  ratio.
- The CTAT cell holds the Vbe of an eight-emitter npn13G2 across 75 kohm with a
  follower, fed by a PTAT branch, and returns the follower's 10 uA through an hv
  PMOS diode. Its base node also biases the core's cascode.
- Two long-channel hv PMOS devices inject about 0.5 uA each into the core and the
  CTAT cell to start them. The core and the CTAT cell are never switched off.
- Each of the six outputs is an hv PMOS pair (about 41 uA PTAT and 59 uA CTAT)
  with its own series hv PMOS switch. An hv NMOS driven by ``en`` pulls the
  switch gates low, and a long-channel hv PMOS pulls them to vdda when ``en`` is
  low, so the enable needs no level shifter with static current.
- While ``en`` is high, a copy of the core and the CTAT cell at five times
  their current drives the two gate lines (``core_g``, ``ctat_g``) through
  five-times diodes. Each line keeps its current density, so its voltage and
  the output currents are unchanged, and the line settles about six times
  faster. The copy is fed from the lines by PMOS gates only, returns its
  emitters through one hv NMOS on ``en`` and joins each line through a
  transmission gate. In standby it floats at zero current, so the core and
  the lines keep their operating point and the standby power is unchanged.

Measured figures
----------------

From the schematic, testbench ``benches/bias.sp``, every output into a
diode-connected npn13G2 with a 1.5 kohm rppd emitter resistor, with the line
drivers in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (125 C)
     - ff (-40 C)
   * - Output current, each pin
     - 99.9 uA
     - 90.3 uA
     - 110.5 uA
   * - Pin voltage
     - 0.95 V
     - 0.86 V
     - 1.01 V
   * - vdda current, en high
     - 0.76 mA
     - 0.71 mA
     - 0.83 mA
   * - Output pushing, vdda 2.375 to 2.625 V
     - 2.2 %/V
     - 3.0 %/V
     - 2.3 %/V
   * - Standby power, en low
     - 64 uW
     - 61 uW
     - 70 uW
   * - Output current, en low
     - below 1 nA
     - below 1 nA
     - below 1 nA

At tt process the output moves from 99.6 uA at -40 C to 99.4 uA at 125 C. The
corner spread (-10 % to +11 %) follows the rppd sheet resistance. The output
currents, their temperature drift, the pushing and the standby power are
those of the block without the line drivers to within 0.1 % (standby at ss
60.75 uW against 60.73 uW). The drivers add 0.13 mA on vdda when enabled
(0.32 mW at tt, 0.35 mW at ff).

Settling figures are in the start-up notes, under Start figures.

Open points
-----------

- Standby is 64 uW against about 50 uW planned. The CTAT cell's 10 uA is the
  largest share and can be halved with a longer resistor.
- The pushing of 2.2 %/V is mostly the core PMOS mirror's channel-length
  modulation. Cascoding it is the next step. The ring's pushing has not been run
  with this block in place.

Design failures
---------------

- The core first settled at zero current because the eight-emitter collector was
  left on an unconnected net.
- The first CTAT cell used a 2 um hv PMOS diode whose gate sat below the
  follower's base, so the follower saturated and the cell pushed 113 %/V. A wider
  diode (16 um, L = 2 um) and eight-emitter devices fixed it (0.9 %/V).
- The npn cascode in the core first saturated because the 1 um core PMOS needed
  about 1.4 V of gate drive. The core PMOS are now 4 um wide.
- The first line drivers copied only the core's eight-emitter branch, with
  its base on the core's diode node. Its base current unbalanced the core by
  4 %, and in standby its cascode fed the core's diode node through the
  off transistor's collector junction, so the standby operating point found
  the core nearly off (28 uW). The copy is now a whole core of its own.
- With the five-times diodes wired straight to the lines, the standby
  operating point failed, because the unpowered diodes changed the core's
  mirror ratio to one in six. They now join the lines through transmission
  gates.
- A copy whose diode side lacked its own start device ran 2.5 % below the
  core, because the 0.5 uA of ``p_start`` is part of the core's balance. The
  copy has five start devices of its own.
- The standby operating point of ``benches/bias.sp`` failed at one corner or
  another with every switched variant that tied the copy's nodes to ground
  or to the core's cascode node in standby, with an NMOS or a PMOS pass on
  ``vbe_c``, and with a keeper on ``en_off``. It converges at all three
  corners with the copy floating and its emitters returned through the
  single switch on ``en``. A PMOS pass on ``vbe_c`` also lost 0.5 V to body
  effect at ss and pushed -37 %/V.
- With the line drivers, the start testbench at ss and code 0 stops at its
  first time point on ``xq_core1`` (``uic`` step from 0.7 of the supplies),
  which it did not before. This is open (start-up notes, Start figures).
