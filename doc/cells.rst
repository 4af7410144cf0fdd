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
   * - fr_c2_2
     - Q = C(A, B), twice the output drive of fr_c2_1
     - A, B
     - Q
   * - fr_c2s_1
     - Q = C(A, B), Q = 1 while SET_B is low
     - A, B, SET_B
     - Q
   * - fr_c3_1
     - Q = C(A, B, C)
     - A, B, C
     - Q

fr_strs_1 is the stage of a self-timed ring. F takes the output of the stage before, and R
the output of the stage after, which a small inverter inside the cell turns into the
second input of the C-element.

More drive and a third input
----------------------------

fr_c2_2 is fr_c2_1's network with a two-finger output inverter, for a Q that drives a long
wire or a fan-out of several stages. Its inputs load a driver exactly as fr_c2_1's do.

fr_c3_1 is the three-input C-element. Q rises when A, B and C are all high, falls when
all three are low, and holds otherwise. Its pull-down conducts for A·B·C + Q·(A + B + C):
a series chain of C, B and A from VSS to X, and A, B and C in parallel from X to the node
q1, which an NMOS gated by Q connects to VSS. The pull-up is its dual. Every node of this
network has even degree, so one strip in the gate order C, B, A, A, B, C, Q holds the whole
network without a break:

.. code-block:: text

   NMOS   VSS | C | a2 | B | a1 | A | X | A | q1 | B | X | C | q1 | Q | VSS
   PMOS   VDD | C | b2 | B | b1 | A | X | A | r1 | B | X | C | r1 | Q | VDD

The chain's inner nodes a1, a2, b1 and b2 need no contact, so those gates sit at the poly
spacing. The C gates are joined below the NMOS, the B gates above the PMOS, and the two A
gates, which are neighbours, by a poly bar in the middle row under the A contact. The
labels q1, r1 and X name the lanes that join each node's two columns, for the same reason
as fr_c2_1's m1, m2, n1 and n2 (see :doc:`views`).

Reset and set
-------------

The reset cells act on the inner node. A PMOS gated by RESET_B pulls X high, and an NMOS
gated by RESET_B in series with the whole pull-down network keeps the network from pulling
X low, so Q is 0 whatever the inputs are. An active-low set cannot pull X low with two
transistors, because only a PMOS conducts while SET_B is low. fr_strss_1 therefore sets Q
itself: its output stage is a NAND of X and SET_B, with a PMOS gated by SET_B from VDD to Q
and an NMOS gated by SET_B in series with the output NMOS. While the control is high, all
three cells behave exactly as fr_c2_1 and fr_strs_1. fr_c2s_1 is fr_strss_1's set on
fr_c2_1: its output stage is a NAND of X and SET_B.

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
um, and a number in parentheses is the count of fingers. In fr_strss_1 and fr_c2s_1 the
output NMOS is in series with the set NMOS, and the output stage is a NAND of X and SET_B.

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
     - 0.73 / 0.88
     - 0.50 / 0.92
     - 1.92 (2) / 0.30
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
   * - fr_c2_2
     - none
     - 0.50 / 0.80
     - 1.02 (2) / 1.80 (2)
     - none
     - 12
   * - fr_c2s_1
     - none
     - 0.50 / 0.80
     - 1.00 (2) / 1.04 (2)
     - 0.96 / 0.30
     - 14
   * - fr_c3_1
     - none
     - 0.73 / 1.01, each of 7
     - 0.50 / 0.90
     - none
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

fr_c2_2's output stage is balanced as fr_c2_1's is. Its PMOS takes two fingers of the
widest 0.90 um, and its NMOS (two fingers of 0.51 um) was chosen for equal rise and fall
times. The network is fr_c2_1's and drives twice the gate load, so the ratio spreads a
little wider than fr_c2_1's over the three loads. The ``balance_c2_2`` bench measures the
ratio in every ``signoff run`` against the bounds of fr_c2_1's row at tt, and as a stretch
row at ss, where 5 fF falls 0.1 percent short of 0.9. The figures come from the
``signoff run`` of 2026-12-23, and ``benches/studies/c2_sizing.txt`` gives the same to
0.001.

.. list-table:: Rise over fall time of fr_c2_2's Q, 20 to 80 percent
   :header-rows: 1

   * - Corner
     - 5 fF
     - 20 fF
     - 50 fF
   * - tt
     - 0.925
     - 1.015
     - 1.070
   * - ss
     - 0.899
     - 0.961
     - 0.999

fr_c2s_1 and fr_c2r_1 are sized so that a FIFO or ring stage built on them pays no more
than 5 percent of delay for its set or reset, as the ring's set and reset stages were.
fr_c2s_1's output NMOS is in series with the set NMOS, so both are about twice fr_c2_1's
output NMOS (1.00 um in two fingers and 0.96 um). fr_c2r_1 had fr_c2_1's sizes and one
0.96 um reset NMOS under the network, which made its rising Q 13 percent slower than
fr_c2_1's (194.2 ps against 171.8 ps from A at tt). Two reset fingers alone left it about
8 percent slower, so the network NMOS were widened to 0.73 um as well, and the network
PMOS to 0.88 um to keep the falling edge in line. That costs fr_c2r_1 one site (11 to 12)
and raises its A capacitance from 3.6 fF to 4.1 fF. Its reset devices start 0.105 um from
the left edge instead of 0.12 um, which keeps it at 12 sites, because two such edges side
by side still keep the 0.21 um Activ space. The table gives the delays at 96.6 ps input
slew and 23.4 fF, rise / fall of Q in ps, from ``lib/fickle_ring_tt.lib`` and
``lib/fickle_ring_ss.lib`` of ``make liberty`` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Cell
     - A to Q, tt
     - B to Q, tt
     - A to Q, ss
     - largest difference from fr_c2_1, tt / ss
   * - fr_c2_1
     - 171.2 / 183.0
     - 172.8 / 184.4
     - 254.4 / 282.1
     - none
   * - fr_c2s_1
     - 171.9 / 186.4
     - 173.1 / 187.4
     - 255.9 / 284.3
     - 1.9 / 0.8 percent
   * - fr_c2r_1
     - 176.5 / 189.2
     - 177.8 / 190.1
     - 263.1 / 292.0
     - 3.4 / 3.5 percent
   * - fr_c2_2
     - 135.9 / 148.2
     - 136.9 / 149.0
     - 198.5 / 220.6
     - 21 percent faster
   * - fr_c3_1
     - 263.9 / 338.2
     - 267.1 / 344.9
     - 406.7 / 529.2
     - 54 / 87 percent slower

fr_c3_1 is slower on both edges because each of its networks switches X through three
devices in series. Its network takes the widest single fingers (0.73 / 1.01 um), which
raises the input capacitance only to 3.9 to 4.4 fF, and its output inverter is fr_c2_1's.
A 0.58 um output NMOS cut about 15 ps from the falling edge but spread the rise over fall
ratio to 0.88 to 1.18 over 5 to 50 fF, so the balanced 0.50 um was kept.

Area
----

Cell area is the placement area, sites times the 3.78 um height, as the LEF's SIZE and the
Liberty's ``area`` give it (``make lef`` and ``make liberty`` on 2026-12-23).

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
     - 12
     - 5.76
     - 21.77
   * - fr_strsr_1
     - 18
     - 8.64
     - 32.66
   * - fr_strss_1
     - 22
     - 10.56
     - 39.92
   * - fr_c2_2
     - 10
     - 4.80
     - 18.14
   * - fr_c2s_1
     - 12
     - 5.76
     - 21.77
   * - fr_c3_1
     - 10
     - 4.80
     - 18.14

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

fr_c2r_1 used to keep fr_c2_1's sizes, and its single series NMOS made its rising Q 13
percent slower, which every FIFO stage built on it would pay. It is now sized to within 5
percent of fr_c2_1, as fr_c2s_1 is (see Transistor sizes).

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

The other C-elements
~~~~~~~~~~~~~~~~~~~~

Each of the new C-elements has a kit form of its own, timed by the same code path of
``fickle_ring/kitref.py`` (``python -m fickle_ring.kitref --form fr_c3_1``), and
``fickle_ring/kitcompare.py`` sets every C-element beside its form in
``reports/kit_compare_tt.txt``. Both are rebuilt by ``make reports`` and compared with the
committed files in ``signoff run``.

.. list-table:: Kit forms
   :header-rows: 1

   * - Cell
     - Kit form
     - Kit gates
     - Report
   * - fr_c2_2
     - Q = NAND2_2(NAND2(A, B), O21AI(A, B, Q))
     - sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_2
     - ``reports/kit_c2_2_tt.txt``
   * - fr_c2s_1
     - Q = NAND4(NAND2(A, B), NAND2(A, Q), NAND2(B, Q), SET_B)
     - sg13g2_nand2_1, sg13g2_nand4_1
     - ``reports/kit_c2s_1_tt.txt``
   * - fr_c3_1
     - Q = NAND4(NAND3(A, B, C), NAND2(A, Q), NAND2(B, Q), NAND2(C, Q))
     - sg13g2_nand3_1, sg13g2_nand2_1, sg13g2_nand4_1
     - ``reports/kit_c3_1_tt.txt``

The kit has no two-drive NAND3, so fr_c2_2's form merges the two feedback NAND2s into one
O21AI, which gives not((A1 + A2)·B1), and drives Q from sg13g2_nand2_2. Two other forms with
a two-drive output gate are reported beside it (``reports/kit_c2_2_nor_tt.txt`` and
``reports/kit_c2_2_aoi_tt.txt``). The A21OI_2 form is about 7 percent faster on its slower
edge for four more sites, and the reference form is the NAND2_2 one. In fr_c2s_1's form,
SET_B is the NAND4's fourth input and stays high on every arc.

The table gives each figure as the cell's over its kit form's, at tt, 329.4 ps and
64.8 fF (``reports/kit_compare_tt.txt`` of ``make reports`` on 2026-12-23). A delay is that
of the slower data input, and the goal is at most 0.6 of the kit form's area and of each
delay.

.. list-table::
   :header-rows: 1

   * - Figure
     - fr_c2_1
     - fr_c2_2
     - fr_c2s_1
     - fr_c3_1
   * - area, cell / kit (um2)
     - 16.33 / 30.84, 0.529
     - 18.14 / 27.22, 0.667
     - 21.77 / 32.66, 0.667
     - 18.14 / 41.73, 0.435
   * - Q rise delay (ps)
     - 361.0 / 354.0, 1.020
     - 266.4 / 276.1, 0.965
     - 350.7 / 355.5, 0.986
     - 486.0 / 406.9, 1.194
   * - Q fall delay (ps)
     - 368.7 / 577.0, 0.639
     - 272.0 / 420.6, 0.647
     - 365.7 / 730.3, 0.501
     - 562.9 / 755.5, 0.745
   * - energy a transition (fJ)
     - 9.37 / 6.82
     - 11.38 / 9.45
     - 11.40 / 7.24
     - 12.26 / 8.51
   * - leakage, mean of the held states (pW)
     - 129.4 / 406.1
     - 172.4 / 411.5
     - 140.2 / 425.7
     - 140.6 / 531.1

fr_c3_1 meets the area goal and fr_c2s_1 the falling-delay goal. Every other goal is
missed and stands in ``signoff/pending``. The kit forms rise through two fast gates (a
NAND2 or NAND3, then the output NAND), and a static C-element rises through two series
devices and its output inverter, so at this load the rising edges are alike. The kit forms
fall through three or four series NMOS in their output NAND, which the C-elements beat,
but by less than the goal asks. The cells take 0.27 to 0.42 of the kit forms' leakage. The
kit forms' energy counts only the two gates on the path, as for fr_c2_1.
``tests/test_kitref.py`` also simulates fr_c3_1's form in ngspice and finds every summed
delay within the same bound as fr_c2_1's.

Note that the stretch row c2_area_goal of ``signoff`` measures fr_c2_1 on the bounding box
of the GDS, NWell overhang and half of each rail included, and reports 21.07 um2 there,
while the placement area of nine sites is 16.33 um2.
