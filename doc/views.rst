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
  simulated and the table takes the slowest at each point.
* Energy. The internal energy of an output edge is the energy drawn from VDD during the
  edge, less the load's CV² on a rising output. An input pin's energy is measured on
  edges that leave Q where it is. The leakage over the window, under 0.05 fJ, is left in.
* Input capacitance. The charge that the input source delivers over its swing, averaged
  over edges that switch Q and edges that do not.
* Leakage. One DC operating point with a copy of the cell in each held state, from the
  VDD supply alone.

One ngspice process measures a whole table (49 transients) on one thread, and a pool of
worker processes shares the cores. ``WORKERS`` sets its size (``make liberty
WORKERS=4``, the default). Every run has its own folder under ``build/characterise``. An
ngspice error, a failed measurement or an output that has not settled by the end of its
window stops the characterisation, and no figure is ever filled in.

Verilog models
--------------

Each model is a state-holding UDP made from the statetable, with a ``specify`` block whose
delays are the tt table entries at the second slew and second load (96.6 ps and 23.4 fF).
A path is written ``(A => Q)`` for a positive-unate arc and ``(R -=> Q)`` for a
negative-unate one. Compile with ``iverilog -gspecify`` and annotate SDF from your own
routed block for real delays.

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
     - A 0.338, B 0.338, RESET_B 0.164
     - 0.682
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
of fr_detff_1 clocked by cn instead of cp, must not match. All six cells matched in
``make unit`` on 2026-12-23, each in about 4 s. fr_detff_1 needs no net labels.
