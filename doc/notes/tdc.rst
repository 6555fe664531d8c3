Gated-ring TDC
==============

Design
------

The ring has seven sg13_lv stages. Each stage is an inverter with its own
header and footer (four times the input devices) on the rail side, so the
input pair sits at the output and the enable devices stay static while the
ring runs. A small latch keeps every stage output while the ring is
stopped. Its feedback inverter is gated by the enables, so it never fights a
running edge, and a stage caught mid-edge resolves to one side.

- ``en`` is ``en_a`` or ``en_b`` (kit or2, inv_4, inv_16), and ``enb`` is its
  complement (inv_16).
- Every stage drives one small tap inverter (0.3 um and 0.6 um), so the
  ring nodes carry equal loads. The taps feed the capture flip-flops, and
  tap 0 also feeds the counter clock buffer.
- The counter is a synchronous three-bit counter of kit flip-flops with an
  xor/and carry, clocked by the rising edge of stage 0. Every bit settles
  one clock-to-output after the last edge, whatever the count.
- Window A's falling edge, delayed by an inverter, dlygate4sd3,
  dlygate4sd2, buf_1 and buf_4 (680 ps at tt), clocks ten kit flip-flops
  that take the stage levels and the counter into ``capa``. Window B does
  the same into ``capb``.

The decode and the capture format are in the TDC section of the block
interfaces. Index 0 is the pattern right after stage 0 rises, where the
counter increments.

At the DC operating point with both windows low, every stage output settles
low. That is no ring state, and the first window starts from it. In the
testbench the ring left it within the first window at tt and ss, and every
capture from the first window on was a valid ring state. In simulation the
only asymmetry that breaks the tie is the counter clock on tap 0, so any
change to the taps must be checked for this again. The first frame's
captures are not a window length, since they have no earlier B capture, and
the capture flip-flops have no reset, so their value before the first
window is arbitrary.

Measured figures
----------------

All figures are from the schematic, testbench tdc (frames of 12.8 ns, B
opening 3.2 ns after A, captures read 6.8 ns after A opens).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Stage delay
     - 41.2 ps
     - 46 ps (ring period over 14)
     - 31.5 ps
   * - Window A lengths at 800, 820, 900 ps
     - 20, 20, 22 counts
     - 14, 15, 16 counts
     - 26, 28, 30 counts
   * - Window B lengths at 800, 850, 800 ps
     - 20, 22, 20 counts
     - 14, 15, 14 counts
     - 26, 28, 26 counts
   * - Fitted gain
     - 0.0257 counts per ps
     - 0.0183 counts per ps
     - 0.0367 counts per ps
   * - Fitted offset, B minus A
     - +0.6 counts
     - -0.2 counts
     - -0.5 counts
   * - Capture clock after a window closes
     - 680 ps
     - 960 ps
     - 495 ps
   * - Captures settled after a window closes
     - 900 ps
     - 1265 ps
     - 650 ps
   * - Charge into ``en_a`` / ``en_b`` per 1.2 V, 2 fF of bench wire included
     - 8.4 fF / 8.5 fF
     - 8.3 fF / 8.4 fF
     - 8.6 fF / 8.7 fF
   * - vddd power over one frame with both windows
     - 0.26 mW
     - 0.18 mW
     - 0.34 mW

The stage delay at tt and ff is the mean spacing of stage transitions while
the ring runs, and at ss it is the ring period over 14. At tt the ring
enable follows ``en_a`` by 170 ps on the rising edge and by
235 ps on the falling edge. The ring therefore runs for less than the window
(about 0.2 ns less at ss), which is the same for A and B and drops out of D.

Limits of this cut
------------------

- The stage delay is about 41 ps at tt, not the 15 to 25 ps aimed at. A
  stacked stage is the price of holding the state, and the kit's own inv_1
  ring runs at 28.7 ps a stage with no stack and no keeper. One LSB of D is
  therefore about 41 ps.
- The captures settle 0.90 ns (tt) and 1.27 ns (ss) after each window
  closes. With B closing 3.6 ns after the even reference edge, that leaves
  1.9 ns (tt) and 1.5 ns (ss) before the odd edge, short of 2 ns, and every
  delay added by the enable block comes off that margin.
- The windows resolve the gain only to a count, so the fitted gain and
  offset carry about one count of quantization. A finer check needs windows
  stepped across one stage delay.

Design failures
---------------

- The first ring used half-size stacked stages and ran at 75 ps a stage.
  Wider input devices and enable devices four times the input brought it
  to about 38 ps, and 41 ps with the final taps.
- One shared header and footer for all seven stages was tried and dropped.
  With the rails floating or swapped while stopped, the pending stage and
  the PMOS devices of the high outputs discharge through the shared rail,
  so the held state drifts.
- The capture clock came with the ring's own enable, before the ring stopped
  and before a ripple counter had settled, and a capture was 14 counts off.
  The counter is now synchronous and the capture clock comes later.
- At ss a capture still missed the counter's last increment when the ring
  stopped just after stage 0 rose (tap 0 into the clock buffer and the
  flip-flop took 490 ps). The taps were doubled, the clock buffer made
  smaller and a buf_1 added to the capture delay.
- The enable buffer (or2 into buf_8) took 220 ps to stop the ring. It is now
  or2, inv_4 and two inv_16.
- The bench's capture words were built with a step function of the bit
  voltages, and a later PWL breakpoint collapsed the time step. The words
  now use a steep tanh, and the maximum step is 5 ps (4 ps also failed).
- With a ``.tran`` card and a ``run`` in the control block, batch ngspice
  ran the transient twice. The control block now runs the one transient.
- An and2 instance named ``xa2`` clashed with the capture flip-flop of the
  same name.
