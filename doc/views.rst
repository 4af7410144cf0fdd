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

CDL
---

The CDL view holds every schematic in the kit's CDL form, with MOS devices as M instances.
The kit's KLayout LVS deck reads only that form. To check a cell or a block that uses the
library, hand the deck this file together with the kit's sg13g2_stdcell CDL:

.. code-block:: sh

   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
       --layout=fr_c2_1.gds --netlist=cdl/fickle_ring.cdl --topcell=fr_c2_1 --run_mode=deep

Note that ``run_lvs.py`` exits with 0 even when the netlists differ, so read its last
lines. A unit test runs the deck on fr_c2_1 and requires a match, and a copy with one
width changed must not match.
