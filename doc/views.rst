Timing and netlist views
========================

Every cell comes with the views that timing, simulation and verification tools read. All
of them are generated, committed, and rebuilt in CI, where ``signoff run`` compares the
rebuilt files with the committed ones.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Written by
     - Read by
   * - Liberty, typical
     - ``lib/fickle_ring_tt.lib``
     - ``fickle_ring/characterise.py`` and ``fickle_ring/liberty.py``
     - OpenSTA, OpenROAD, Yosys
   * - Liberty, slow
     - ``lib/fickle_ring_ss.lib``
     - the same
     - the same
   * - Verilog model
     - ``verilog/NAME.v``
     - ``fickle_ring/verilog.py``, from the tt Liberty
     - Icarus Verilog, cocotb
   * - CDL
     - ``cdl/fickle_ring.cdl``
     - ``fickle_ring/cdl.py``, from the schematics
     - the kit's KLayout LVS deck
   * - LEF
     - ``lef/NAME.lef``
     - ``fickle_ring/lef.py``, from the GDS
     - OpenROAD
   * - arc report
     - ``reports/arcs.txt``
     - ``fickle_ring/arcreport.py``
     - you

``make views`` copies freshly built views over the committed ones.

Liberty
-------

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - Grid and thresholds from
   * - tt
     - ``mos_tt``
     - 1.2 V
     - 25 C
     - sg13g2_stdcell_typ_1p20V_25C.lib
   * - ss
     - ``mos_ss``
     - 1.08 V
     - 125 C
     - sg13g2_stdcell_slow_1p08V_125C.lib

The tables use the kit's own 7 by 7 grid (input slew 18.6 ps to 2.51 ns, load 1 fF to
300 fF), delays at 50 percent and slews from 20 to 80 percent, so you can set every figure
beside a sg13g2_stdcell gate at the same point.

Each C-element is a ``statetable`` group with the internal state pin IQ, and Q has the
function IQ. For fr_c2_1:

.. code-block:: text

   statetable ("A B", "IQ") {
     table : "L L : - : L, \
              L H : - : N, \
              H L : - : N, \
              H H : - : H";
   }

OpenSTA reads both files with no warning and builds every arc (``reports/arcs.txt``), so a
C-element is one timed gate with arcs from each input to Q, and no combinational loop is
left for the tool to break.

The double-edge flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~

fr_detff_1 is a ``statetable`` group too. Q takes D at a rising (R) and at a falling (F)
edge of CLK, and holds while CLK stays low (L) or high (H):

.. code-block:: text

   statetable ("CLK D", "IQ") {
     table : "R L : - : L, \
              R H : - : H, \
              F L : - : L, \
              F H : - : H, \
              L - : - : N, \
              H - : - : N";
   }

OpenSTA, Yosys and ``signoff`` read this form as a register clocked on both edges. The
edge rows come first, because ``signoff`` takes the first row that fits and a falling
edge also ends low. The library never uses ``clocked_on_also``, which describes a
master-slave register that changes Q at one edge only.

.. list-table:: Timing groups of fr_detff_1
   :header-rows: 1

   * - timing_type
     - On pin
     - related_pin
     - Tables
   * - ``rising_edge``, ``falling_edge``
     - Q
     - CLK
     - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition`` on the 7 by
       7 grid of CLK slew and Q load
   * - ``setup_rising``, ``setup_falling``, ``hold_rising``, ``hold_falling``
     - D
     - CLK
     - ``rise_constraint`` for D rising and ``fall_constraint`` for D falling, on the
       kit's ``CONSTRAINT_4x4``

In a constraint's name, ``rising`` or ``falling`` is the CLK edge, and ``rise`` or
``fall`` in its table is the D edge. Index 1 of a constraint table is the slew of D and
index 2 the slew of CLK, both 18.6 ps, 516 ps, 1.26 ns and 2.51 ns as in the kit's own
flip-flops. The output's ``internal_power`` is related to CLK, CLK carries ``clock : true``
and its own energy for edges that leave Q where it is, and leakage is given for all eight
levels of CLK, D and Q.

The reset and set cells carry their release windows as ``non_seq_setup_rising`` and
``non_seq_hold_rising`` on the data input whose edge races the release, related to
RESET_B or SET_B. Each is a scalar ``rise_constraint`` or ``fall_constraint``, after the
data edge, because the windows are measured at the fastest slews only. The form is as
follows (the value is only an example):

.. code-block:: text

   pin (B) {
     timing () {
       related_pin : "RESET_B";
       timing_type : non_seq_setup_rising;
       fall_constraint (scalar) {
         values ("0.052");
       }
     }
   }

The setup, hold and release figures are not measured by the characteriser. The constraint
bench writes them into ``build/constraints/constraints.json`` (``make constraints``), and
``make liberty`` copies them into both files. The writer stops if the file is missing, if a
table or window of a cell is missing, if a table is not 4 by 4 or its index is not the
kit's, or if an entry is not a number.

How the tables are measured
---------------------------

``make liberty`` characterises the netlist that ``signoff extract`` writes
(``build/extracted/NAME.spice``), with the kit's device models loaded through the kit's
``.spiceinit``. Each cell's logic is given in ``cells/logic.toml`` as the conditions under
which Q rises and falls. From it the characteriser finds every arc, its timing sense and
every held state in which the arc can happen.

* Delay and slew. An input moves with a straight ramp whose 20 to 80 percent time is the
  table's slew, into a capacitor of the table's load. Before the measured edge the inputs
  walk from a state that sets Q to the held state of the arc, so the other input and the
  held value of Q are set first. Where more than one held state allows the arc, each is
  simulated, and at each point the delay table takes the longest delay and the transition
  table the longest transition. The transition is not taken from the slowest state alone,
  because states whose delays tie can differ by half in their transition.
* Energy. The internal energy of an output edge is the energy drawn from VDD during the
  edge, less the load's CV² on a rising output. An input pin's energy is measured on
  edges that leave Q where it is. The leakage over the window, under 0.05 fJ, is left in.
* Input capacitance. The charge that the input source delivers over its swing, averaged
  over edges that switch Q and edges that do not.
* Leakage. One DC operating point with a copy of the cell in each held state, from the
  VDD supply alone.

fr_detff_1 is given in ``cells/logic.toml`` by its clock, its data pin and the two latch
nodes of the schematic (lo and hi), which the leakage operating point presets. Before a
measured CLK edge the deck clocks one level into both latches with two CLK edges, then
moves D to the other level 0.3 ns ahead of the edge. Each CLK
edge has its own delay and slew tables. The output's energy is the mean of the two CLK
edges, CLK's energy comes from edges with D equal to Q, and D's from D edges at both CLK
levels and both levels of Q. The flip-flop adds 17 ngspice runs a corner.

Each walk edge waits 0.3 ns before the next edge, or until Q has settled at the table's
load where the edge moves Q (1 ns plus 80 ns per pF), and the measured ramp starts after
the last walk edge has ended. The energy window runs from the start of the measured ramp
to one settling time after its end. The time step is a tenth of an estimate of the output
edge (25 ps plus 4.5 ps per fF), at most 50 ps. The estimate fits fr_c2_1's weak output,
and the cap kept the 300 fF points of fr_strs_1's R to Q and fr_strsr_1's F to Q within
1 percent of a run with an eighth of the step (ngspice runs of 2026-12-23). An edge that
leaves Q where it is may take a fortieth of a slow input ramp as its step instead. On one
of fr_strss_1's quiet decks at tt (F falling with Q high) that moved the input energy by
under 2 percent at every slew and cut the run's time by two thirds (the same day).

One ngspice process measures a whole table (49 transients) on one thread, and a pool of
worker processes shares the cores. ``WORKERS`` sets its size (``make liberty
WORKERS=4``, the default). Every run has its own folder under ``build/characterise``. An
ngspice error, a failed measurement or an output that has not settled by the end of its
window stops the characterisation, and no figure is ever filled in.

Cost
~~~~

The characteriser prints each cell's ngspice runs and the CPU time they took, at both
corners, and writes them into ``figures.json``. Loading the kit's models takes about
0.12 s of a table's 4 s, so the cost lies in the time points of each transient, and the
trim of 2026-12-23 cut those: the walk's idle time, the quiet runs' step under a slow
ramp, and the walk's settling for Q where Q does not move. The table gives core-minutes
a cell at tt and ss, from two runs on this machine with four workers on 2026-12-23, on
the same extracted netlists of the nine cells. The first ran the characteriser of e6d1108
with the walk and step of that commit, and the second the present one.

.. list-table::
   :header-rows: 1

   * - Cell
     - ngspice runs
     - before the trim
     - after the trim
   * - fr_c2_1
     - 26
     - 0.83
     - 0.49
   * - fr_strs_1
     - 26
     - 1.36
     - 0.83
   * - fr_c2r_1
     - 62
     - 2.17
     - 1.32
   * - fr_strsr_1
     - 62
     - 3.49
     - 1.97
   * - fr_strss_1
     - 62
     - 4.31
     - 2.49
   * - fr_c2_2
     - 26
     - 0.95
     - 0.59
   * - fr_c2s_1
     - 62
     - 2.33
     - 1.36
   * - fr_c3_1
     - 86
     - 3.33
     - 1.47
   * - fr_detff_1
     - 34
     - 3.30
     - 1.78
   * - all nine
     - 446
     - 22.07
     - 12.30

A cell costs 1.4 core-minutes on average, and fr_strss_1 the most, because it has eight
switching tables and each table's cost lies in its output-settling windows. fr_strss_1
stays above the budget of 2 core-minutes a cell. fr_strsr_1 took 1.98, 2.28 and 2.32
core-minutes in the clean-clone runs of 2026-12-23 at 13:26 and 14:06 UTC and of
2026-12-24 at 00:11 UTC, and fr_detff_1 took 2.19 in the last of them, whose characterise
stage took 15.3 core-minutes, so all three
stand in ``signoff/pending``. The
``characterise`` stage of ``make check`` prints the whole stage's CPU time. In the
clean-clone ``.ci/run`` of 2026-12-23 at 13:26 UTC it took 757 s of CPU (12.6
core-minutes) for the nine cells, with the same figure a cell as the table to within
0.05 core-minutes.

``tests/test_trim.py`` shows that the trim moved no delay or slew table entry of the six
cells of e6d1108 by more than 5 percent or 2 ps, and no pin's rise plus fall energy by
more than a factor of 1.35, outside the points that the old characteriser read wrongly
(the 300 fF column and the slowest ramps at 1 fF, see :doc:`design_review`, D10 and D11).
The comparison is ``python -m fickle_ring.libdiff BEFORE AFTER``, on two Liberty files.

Verilog models
--------------

Each model is a state-holding UDP made from the statetable, with a ``specify`` block whose
delays are the tt table entries at the second slew and second load (96.6 ps and 23.4 fF).
A path is written ``(A => Q)`` for a positive-unate arc and ``(R -=> Q)`` for a
negative-unate one. Compile with ``iverilog -gspecify`` and annotate SDF from your own
routed block for real delays, as :doc:`block` describes for fr_trng.

The model of fr_detff_1 is an edge-sensitive UDP that takes D at both CLK edges, with the
paths ``(posedge CLK => (Q : D))`` and ``(negedge CLK => (Q : D))``. Icarus parses
``$setup`` and ``$hold`` but never runs them, so the model checks the windows itself. It
stamps every clean CLK edge and every D change with ``$realtime``, and a D change inside
a window makes Q unknown (x) until the next clean CLK edge captures a known D. The UDP
samples D at the edge itself, so a window that ends before the edge (a negative hold) or
starts after it (a negative setup) is widened to the edge, and a D change at the same
instant as an edge always violates.

The windows are real parameters named after the Liberty groups, for example
``SETUP_RISING_RISE`` (``setup_rising``, D rising) and ``HOLD_FALLING_FALL``. Each is its
table read at 96.6 ps on D and on CLK, the slew of the ``specify`` delays, between the
grid points. A define selects the corner:

.. list-table:: Corner of the fr_detff_1 windows
   :header-rows: 1

   * - Corner
     - Compile with
     - Windows from
   * - tt
     - nothing
     - ``lib/fickle_ring_tt.lib``
   * - ss
     - ``-DFR_CORNER_SS`` (iverilog) or ``+define+FR_CORNER_SS``
     - ``lib/fickle_ring_ss.lib``

The path delays are the tt entries in both cases, so annotate the SDF of the corner you
simulate. You can also override a window of one instance, for example
``fr_detff_1 #(.SETUP_RISING_RISE(0.150)) u_reg (...)``. The models of the reset and set
cells do not check their release windows.

LEF
---

Each abstract gives the cell's size on CoreSite, its pins on Metal1 and the rest of its
Metal1 and Metal2 as obstruction. The pins and their order are the schematic's ports. A
C-element also carries labels that are not pins (m1, m2, n1 and n2 on its midpoint
jumpers), and the writer stops on any label that names neither a port nor a net of the
schematic.

The pins carry antenna data in the kit's form, so that OpenROAD's antenna check and repair
count the gates behind them:

.. code-block:: text

   PIN A
     DIRECTION INPUT ;
     USE SIGNAL ;
     ANTENNAMODEL OXIDE1 ;
       ANTENNAGATEAREA 0.338 LAYER Metal1 ;

Both figures are computed from the GDS. The writer follows the pin's net from its Metal1
through Via1 and Metal2, Cont, GatPoly and the diffusion between gates. ANTENNAGATEAREA on
an input is the area of GatPoly over Activ on that net, and ANTENNADIFFAREA on an output
is the area of the diffusion that the net contacts (the drains). An input that reaches
diffusion carries ANTENNADIFFAREA as well, and one that reaches no gate, such as D of
fr_detff_1, which enters two transmission gates, carries only ANTENNADIFFAREA, in the form
of the kit's antenna cells. The writer stops on an input that reaches neither. The same rule applied to
the kit's sg13g2_inv_1, sg13g2_a22oi_1, sg13g2_mux2_1 and sg13g2_dfrbp_1 gives the
figures of the kit's own LEF to their last decimal (0.0001 um²), which a unit test checks.

.. list-table:: Antenna data
   :header-rows: 1

   * - Cell
     - Inputs, gate area (um²)
     - Output Q, drain area (um²)
   * - fr_c2_1
     - A 0.338, B 0.338
     - 0.682
   * - fr_c2r_1
     - A 0.419, B 0.419, RESET_B 0.289
     - 0.682
   * - fr_c2_2
     - A 0.338, B 0.338
     - 0.585
   * - fr_c2s_1
     - A 0.338, B 0.338, SET_B 0.164
     - 0.525
   * - fr_c3_1
     - A 0.452, B 0.452, C 0.452
     - 0.525
   * - fr_strs_1
     - F 0.452, R 0.494
     - 0.917
   * - fr_strsr_1
     - F 0.452, R 0.494, RESET_B 0.289
     - 1.069
   * - fr_strss_1
     - F 0.452, R 0.494, SET_B 0.637
     - 1.243
   * - fr_detff_1
     - CLK 0.133, and D 0.697 of diffusion only
     - 0.632

CDL
---

The CDL view holds every schematic in the kit's CDL form, with MOS devices as M instances.
The kit's KLayout LVS deck reads only that form. The ``*.PININFO`` line marks a port on a
channel as an output, unless every device there is half of a transmission gate, as for D
of fr_detff_1, which is an input. To check a cell or a block that uses the
library, hand the deck this file together with the kit's sg13g2_stdcell CDL:

.. code-block:: sh

   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
       --layout=fr_c2_1.gds --netlist=cdl/fickle_ring.cdl --topcell=fr_c2_1

Note that ``run_lvs.py`` exits with 0 even when the netlists differ, so read its last
lines.

The deck pairs the two midpoints of a C-element network from an ambiguous group, and
without help it paired them wrongly in fr_c2r_1 while Magic and netgen matched the same
cell. The layouts therefore name the midpoints with labels, as the schematics do. A unit
test runs the deck with its default options on every cell of the library and requires
"Comparison mode: PASS". A copy of the CDL with one width changed in fr_c2_1, a copy
with the gate of one fr_c2r_1 device moved from B to A, and a copy with one feedback NMOS
of fr_detff_1 clocked by cn instead of cp, must not match. All nine cells matched in
``make unit`` on 2026-12-23, each in about 4 s. fr_detff_1 needs no net labels, and
fr_c3_1 names q1, r1 and X.
