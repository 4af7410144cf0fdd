Cells
=====

Every cell is a row cell on the template of :doc:`template`, with the supply pins VDD and
VSS on the rails. You instantiate it by name, as you would a sg13g2_stdcell gate.

The C-element
-------------

A C-element's output Q rises when both inputs are high, falls when both are low, and
holds its value otherwise. fickle-ring draws it in the symmetric static form of
*Implementation of an Efficient Library for Asynchronous Circuit Design with Synopsys*,
section 2. The inner node X is pulled down through two series pairs (A then B, and B then
A) whose midpoints are joined by an NMOS gated by Q, so the pull-down conducts for
A·B + Q·(A + B). The pull-up is its dual, and an output inverter drives Q from X. There is
no weak keeper, so X is always driven and the cell holds its state statically.

Both networks share one poly order (B, A, Q, A, B) along one diffusion strip, following
the Euler path of the network. The output inverter sits on its own diffusion after a
break, because the network's odd-degree nodes are its two midpoints.

.. list-table:: Functions and pins
   :header-rows: 1

   * - Cell
     - Function
     - Inputs
     - Output
   * - fr_c2_1
     - Q = C(A, B)
     - A, B
     - Q
   * - fr_strs_1
     - ring stage, Q = C(F, not R)
     - F, R
     - Q
   * - fr_c2r_1
     - Q = C(A, B), Q = 0 while RESET_B is low
     - A, B, RESET_B
     - Q
   * - fr_strsr_1
     - ring stage, Q = 0 while RESET_B is low
     - F, R, RESET_B
     - Q
   * - fr_strss_1
     - ring stage, Q = 1 while SET_B is low
     - F, R, SET_B
     - Q

fr_strs_1 is the stage of a self-timed ring. F takes the output of the stage before, and R
the output of the stage after, which a small inverter inside the cell turns into the
second input of the C-element.

Reset and set
-------------

The reset cells act on the inner node. A PMOS gated by RESET_B pulls X high, and an NMOS
gated by RESET_B in series with the whole pull-down network keeps the network from pulling
X low, so Q is 0 whatever the inputs are. An active-low set cannot pull X low with two
transistors, because only a PMOS conducts while SET_B is low. fr_strss_1 therefore sets Q
itself: its output stage is a NAND of X and SET_B, with a PMOS gated by SET_B from VDD to Q
and an NMOS gated by SET_B in series with the output NMOS. While the control is high, all
three cells behave exactly as fr_c2_1 and fr_strs_1.

The network and the control devices leave no free Metal1 track across the core, so the
three cells join X (or the control) across it with short horizontal Metal2 jumpers, at
y = 0.755 to 0.965 um and 2.505 to 2.715 um. The LEF covers them as Metal2 obstructions,
and the pins stay on Metal1.

In a ring you use fr_strss_1 and fr_strsr_1 at alternate even positions and fr_strs_1 at
the odd ones. While the control is low the even stages hold 1, 0, 1, 0 and every odd stage
follows its F input, because its F and R differ, so the ring holds 1100 repeated: 8 tokens
in 16 stages (see :doc:`block`). The data input whose edge races the release must be
steady for a window before and after RESET_B or SET_B rises. The Liberty files give that
window as ``non_seq_setup_rising`` and ``non_seq_hold_rising`` constraints on the data
pin (see :doc:`views`).

Transistor sizes
----------------

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um. Widths are total widths in
um, and a number in parentheses is the count of fingers. In fr_strss_1 the output NMOS is
in series with the set NMOS, and the output stage is a NAND of X and SET_B.

.. list-table::
   :header-rows: 1

   * - Cell
     - R inverter (N / P)
     - Network (N / P, each of 5)
     - Output inverter (N / P)
     - Control (N / P)
     - Transistors
   * - fr_c2_1
     - none
     - 0.50 / 0.80
     - 0.50 / 0.92
     - none
     - 12
   * - fr_strs_1
     - 1.52 (2) / 2.28 (2)
     - 0.73 / 1.01
     - 1.44 (3) / 2.205 (3)
     - none
     - 14
   * - fr_c2r_1
     - none
     - 0.50 / 0.80
     - 0.50 / 0.92
     - 0.96 / 0.30
     - 14
   * - fr_strsr_1
     - 1.52 (2) / 2.28 (2)
     - 0.73 / 1.01
     - 1.92 (4) / 3.46 (4)
     - 1.92 (2) / 0.30
     - 16
   * - fr_strss_1
     - 1.52 (2) / 2.28 (2)
     - 0.73 / 1.01
     - 2.40 (5) / 2.625 (5)
     - 4.60 (5) / 0.30
     - 16

The output inverter of fr_c2_1 is sized for equal rise and fall times at tt, as in the
reference paper. The first estimate, 0.60 / 0.92, gave a rise time 1.14, 1.24 and 1.27
times the fall time at 5, 20 and 50 fF (``signoff sim`` of the balance bench on the
extracted cell, tt), because the PMOS of the present geometry cannot be
wider than 0.92 um. The NMOS was narrowed to 0.50 um instead, which balances the output
without a wider cell. The ratios come from the balance bench of ``signoff run`` on
2026-12-22 (see :doc:`benches`).

.. list-table:: Rise over fall time of Q, 20 to 80 percent
   :header-rows: 1

   * - Corner
     - 5 fF
     - 20 fF
     - 50 fF
   * - tt
     - 0.981
     - 1.035
     - 1.053
   * - ss
     - 0.928
     - 0.963
     - 0.976

The balance costs no area. It costs fall delay: at 96.6 ps input slew and 23.4 fF the A to
Q fall delay grew from 167.7 ps to 183.9 ps, and at the middle grid point from 328.8 ps to
368.7 ps, while the rise delay stayed within 2 ps (tt Liberty of the first estimate and the
present one, both from ``make liberty`` on 2026-12-22). The ring stages are sized for the
ring's frequency instead, by the ring sizing study (:doc:`ring`). Their R inverters have
two fingers, because the R inverter sits in every reverse path of the ring, and their
output stages three to five. An output finger is limited to 0.58 um (NMOS) and 0.90 um
(PMOS), and an R inverter NMOS finger to 0.92 um, by the Metal1 space to the X lanes and
to the input pad.

Area
----

Cell area is the placement area, sites times the 3.78 um height. The figures come from the
lvs figures ``CELL.area_um2`` of ``signoff run signoff/fickle_ring.toml`` in the clean-clone
``.ci/run`` of 2026-12-23 at 00:50 UTC.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
   * - fr_c2_1
     - 9
     - 4.32
     - 16.33
   * - fr_strs_1
     - 14
     - 6.72
     - 25.40
   * - fr_c2r_1
     - 11
     - 5.28
     - 19.96
   * - fr_strsr_1
     - 18
     - 8.64
     - 32.66
   * - fr_strss_1
     - 22
     - 10.56
     - 39.92

For comparison, the kit's LEF gives sg13g2_mux2_1 (six gate columns, like fr_c2_1) 10
sites and sg13g2_xor2_1 8 sites. fr_c2_1 meets the stretch bound of the specification, 17.01 um2, with nine sites.

The double-edge flip-flop
-------------------------

fr_detff_1 takes D at every edge of CLK, rising and falling, and Q shows it just after the
edge. It has no reset, so Q is unknown until the first edge.

.. list-table:: Pins of fr_detff_1
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - D
     - input
     - data, sampled at both CLK edges
   * - CLK
     - input
     - clock, both edges active
   * - Q
     - output
     - the value of D at the last CLK edge

Two inverters inside the cell make cn = not CLK and cp = CLK. The lo latch is transparent
while CLK is low: a transmission gate from D to lo (NMOS gated by cn, PMOS by cp), an
inverter from lo to lo_b, and a clocked inverter from lo_b back to lo that is on while
CLK is high. The hi latch is its mirror and is transparent while CLK is high. A mux of two
transmission gates passes the inverted output of the latch that holds to the node y, lo_b
while CLK is high and hi_b while CLK is low, and an output inverter drives Q from y. At a
rising edge the lo latch closes on the last D and the mux turns to it, and at a falling
edge the hi latch does the same.

The cell has 26 transistors: 4 in the clock inverters, 8 in each latch, 4 in the mux and 2
in the output inverter. The latches take D through a transmission gate rather than a
clocked inverter, for three reasons:

* A transmission gate puts one device of each type between D and the latch node, where a
  clocked inverter puts a series pair in each network. Each latch needs 8 transistors
  instead of 10, so the cell needs 26 instead of 30.
* D reaches only the diffusion of the two input transmission gates and no gate. Its LEF
  pin therefore carries ANTENNADIFFAREA, as the inputs of the kit's antenna cells do. The driver of D
  charges the latch node through the open gate, so the setup time depends on the D slew,
  which the constraint tables index.
* Both latches hold through a clocked inverter, so lo, lo_b, hi, hi_b, y and Q are driven
  while CLK stands still, at either level and for any time. The only nodes left undriven
  are the midpoints of the feedback stack that is switched off, in the latch that is
  transparent, and they hold no state.

.. list-table:: Transistor sizes of fr_detff_1, widths in um, L = 0.13 um
   :header-rows: 1

   * - Stage
     - NMOS
     - PMOS
   * - clock inverters (cn and cp)
     - 0.42
     - 0.60
   * - input transmission gates
     - 0.42
     - 0.42
   * - latch inverters
     - 0.42
     - 0.60
   * - clocked feedback inverters, each device of the series pair
     - 0.30
     - 0.42
   * - mux transmission gates
     - 0.42
     - 0.60
   * - output inverter
     - 0.74
     - 1.12

The PMOS of the clock inverters, latch inverters and mux are 0.60 um wide, the most that
leaves room for the five routing rows of the layout between the NMOS and the PMOS.

The layout has three diffusion strips: the output inverter at the left edge, then both
latches and the mux in one strip with D in the middle, then the clock inverters. The
channel between the NMOS and the PMOS holds five rows of Metal1 and poly contacts. The clock
lines cn and cp run along two of them over the whole strip, so every net that crosses from
the NMOS side to the PMOS side does it in poly: a shared gate, a poly column over a
contact, or the two halves of a split gate, whose NMOS and PMOS halves take opposite
clocks. The two ends of y, at the two ends of the strip, are joined by a Metal2 jumper at
y = 0.955 to 1.155 um, which the LEF covers as an obstruction. ``fickle_ring/latch.py``
draws the strips and the channel.

Its Liberty model is a statetable with rising and falling CLK rows, and its constraints
are ``setup_rising``, ``setup_falling``, ``hold_rising`` and ``hold_falling`` on D.
The Verilog model checks those windows at tt, or at ss where ``FR_CORNER_SS`` is defined
(see :doc:`views`).

fr_detff_1 is 22 sites wide, 10.56 um, which gives 39.92 um2. The kit's form of the same
function, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_mux2_1, takes 17, 16 and 10 sites, 43
sites or 78.0 um2 in all, so fr_detff_1 takes 0.51 of its area. The area is the lvs figure
fr_detff_1.area_um2 of ``signoff run signoff/fickle_ring.toml --only
drc,lvs,pex,lef,abutment,original`` on 2026-12-23 at 03:18 UTC, in which the cell passed
every one of these checks. The kit's KLayout LVS deck, with its default options, matches
the layout against the CDL view without any net label (``make unit``, the same day).

Setup and hold
~~~~~~~~~~~~~~

The constraint bench (:doc:`benches`) measured setup and hold on the extracted cell over
the kit's 4 by 4 grid of D and CLK slews at both corners. The table gives the point of
the fastest slews (18.6 ps on both pins) and the greatest value anywhere on the grid, in
ps, from ``reports/constraints.txt`` of ``make constraints`` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Constraint
     - D rising, tt
     - D falling, tt
     - D rising, ss
     - D falling, ss
     - greatest, tt / ss
   * - setup_rising
     - -33.0
     - 17.0
     - -51.0
     - 30.5
     - 683.0 / 834.5
   * - setup_falling
     - 22.5
     - -65.0
     - 44.5
     - -100.0
     - 784.5 / 950.5
   * - hold_rising
     - 77.0
     - 5.5
     - 132.0
     - 7.0
     - 696.0 / 815.5
   * - hold_falling
     - 10.5
     - 100.0
     - 10.5
     - 162.0
     - 781.0 / 921.0

The window is short with fast edges on D, 44 ps at a rising CLK edge for a rising D at
tt. With a slow D it grows to about a nanosecond, because D reaches the latch node through
the transmission gate without an input inverter, so the latch holds whatever level D has
reached when the gate closes. Drive D with a fast edge, as the sampler in fr_trng does.

Beside the kit
~~~~~~~~~~~~~~

The table sets fr_detff_1 beside the kit's form of the same function (sg13g2_dlhq_1 and
sg13g2_dllrq_1 on D, sg13g2_mux2_1 selected by CLK) and beside sg13g2_dfrbpq_1, which
needs twice the clock rate for the same bit rate. Timing and capacitance are the tt
Liberty entries at a CLK slew of 96.6 ps and a load of 23.4 fF, with setup and hold at the
fastest slews, the worse of D rising and falling. The kit form's CLK to Q is the mux's S
to X delay, and its setup and hold are the latches' own. The energy of a random bit is
simulated at tt with a bit every 2 ns, without the load's CV², plus the clock pin's
C·V² a clock period spread over the bits of that period. fr_detff_1 is simulated from its
extracted netlist and the kit cells from the kit's schematic netlists. The figures are
those of ``benches/studies/detff_compare.txt``, written by
``benches/studies/detff_compare.py`` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - fr_detff_1
     - kit latches and mux
     - sg13g2_dfrbpq_1
   * - area (um2)
     - 39.92
     - 78.02
     - 48.99
   * - CLK rise to Q (ps)
     - 335.4
     - 238.0
     - 259.6
   * - CLK fall to Q (ps)
     - 363.2
     - 218.2
     - none
   * - setup, CLK rise / fall (ps)
     - 17.0 / 22.5
     - 92.9 / 102.7
     - 112.5 / none
   * - hold, CLK rise / fall (ps)
     - 77.0 / 100.0
     - -66.0 / -36.7
     - -34.2 / none
   * - CLK capacitance (fF)
     - 2.31
     - 9.50
     - 2.77
   * - D capacitance (fF)
     - 6.52
     - 4.32
     - 1.42
   * - energy a bit (fJ)
     - 25.98
     - 54.33
     - 39.00

fr_detff_1 takes half the kit form's area and energy a bit, and two thirds of the energy of
sg13g2_dfrbpq_1 clocked at twice the rate. Its CLK to Q is 1.3 to 1.4 times the kit's,
because the edge passes two clock inverters and a mux transmission gate before the output
inverter, and its hold is positive where the kit's is negative. The study checks its own
energy against fr_detff_1's Liberty tables, which give 21.66 fJ of internal energy a bit
against 24.32 fJ simulated.

Delays in the ring
------------------

The ring's period is four stage firings, each an R inverter and a C-element, so the F to
Q and R to Q delays of the ring stages matter. The table gives the delays at the second
grid point (input slew 96.6 ps, load 23.4 fF) from ``lib/fickle_ring_tt.lib`` and
``lib/fickle_ring_ss.lib`` of the ``make liberty`` run of 2026-12-23 after the re-sizing,
rise / fall of Q in ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - F to Q, tt
     - R to Q, tt
     - F to Q, ss
     - R to Q, ss
   * - fr_strs_1
     - 123.0 / 136.3
     - 146.1 / 156.0
     - 178.1 / 201.5
     - 215.6 / 234.2
   * - fr_strsr_1
     - 135.3 / 144.2
     - 156.4 / 163.5
     - 198.3 / 212.5
     - 234.2 / 245.2
   * - fr_strss_1
     - 129.4 / 143.1
     - 151.8 / 163.8
     - 188.3 / 211.0
     - 225.7 / 245.3

The set and reset stages are 4 to 10 percent slower than fr_strs_1 at tt and this load,
because of the series device in one path of each. The control arcs are slow on the edge
that the weak control PMOS makes (RESET_B to Q fall, 362 ps at tt, SET_B to Q rise,
458 ps), which matters only at the release of a reset. The wide R inverter raises the R
pin capacitance from 2.6 fF to 6.1 fF at tt, while F stays at 4.3 to 4.7 fF.

fr_c2r_1 keeps fr_c2_1's sizes, and its single-finger series NMOS makes it slower: A to Q
is 194.2 ps rising and 189.6 ps falling at tt, against 171.8 ps and 183.9 ps for fr_c2_1.
In a deck of 100 ps ramps into 10 fF on the extracted cells (2026-12-22), a two-finger
series NMOS cut the rising penalty from 19 to 12 percent at tt, for one more site, and
fr_c2r_1 keeps the 11-site form.

Beside the kit
--------------

The table sets fr_c2_1 beside a C-element built from sg13g2_stdcell gates in the majority
form, Q = NAND3(NAND2(A, B), NAND2(A, Q), NAND2(B, Q)), at tt and the middle point of the
kit's grid (input slew 329.4 ps, load 64.8 fF). The fr_c2_1 figures are the entries of
``lib/fickle_ring_tt.lib`` from the characterisation run of ``make liberty`` with five
cells on 2026-12-22. The kit figures come from ``reports/kit_celement_tt.txt``, which
``fickle_ring/kitref.py`` sums along the critical path from the kit's own tt Liberty, with
each stage loaded by the pins it drives and Q loaded by the point's load plus the two
feedback inputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - fr_c2_1
     - kit gates
   * - A to Q delay, rise / fall (ps)
     - 359.9 / 368.7
     - 352.4 / 575.5
   * - B to Q delay, rise / fall (ps)
     - 362.5 / 370.7
     - 354.0 / 577.0
   * - Q slew, rise / fall (ps)
     - 337.6 / 319.4
     - 298.6 / 583.2
   * - input capacitance, A / B (fF)
     - 3.62 / 3.85
     - 5.77 / 5.86
   * - internal energy of a Q edge from A, rise / fall (fJ)
     - 5.62 / 12.88
     - 4.72 / 7.54
   * - leakage, mean over the six held states (pW)
     - 129.4
     - 406.1
   * - area (um2) and sites
     - 16.33, 9
     - 30.84, 17

The kit form is 2 percent faster on the rising edge and 1.56 times slower on the falling
one,
because its NAND3 pulls Q down through three series NMOS. fr_c2_1 takes about half the
area, capacitance and leakage. The kit's energy counts only the two gates on the path and
leaves out the feedback NAND2s, which switch after Q, so it is low. ``tests/test_kitref.py``
simulates the same four kit gates in ngspice and finds every summed delay within 2.4
percent of the simulation.

Note that the stretch row c2_area_goal of ``signoff`` measures fr_c2_1 on the bounding box
of the GDS, NWell overhang and half of each rail included, and reports 21.07 um2 there,
while the placement area of nine sites is 16.33 um2.
