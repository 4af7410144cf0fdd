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

fr_strs_1 is the stage of a self-timed ring. F takes the output of the stage before, and R
the output of the stage after, which a small inverter inside the cell turns into the
second input of the C-element.

Transistor sizes
----------------

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger. Widths are
in um.

.. list-table::
   :header-rows: 1

   * - Cell
     - R inverter (N / P)
     - Network (N / P, each of 5)
     - Output inverter (N / P)
     - Transistors
   * - fr_c2_1
     - none
     - 0.50 / 0.80
     - 0.60 / 0.92
     - 12
   * - fr_strs_1
     - 0.60 / 0.90
     - 0.73 / 1.01
     - 0.60 / 0.92
     - 14

The output inverter of fr_c2_1 is a first estimate for equal rise and fall at tt, with a
PMOS 1.53 times as wide as its NMOS. The ratio of rise to fall time
is measured by the balance bench, which is not built yet. fr_strs_1 has wider networks
because the ring's period is set at ss by the slowest pair of neighbouring stages, and its
sizes will be set by the ring sizing study.

Area
----

Cell area is the placement area, sites times the 3.78 um height. The figures come from the
lvs figures ``CELL.area_um2`` of ``signoff run signoff/fickle_ring.toml`` on 2026-12-22.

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
     - 11
     - 5.28
     - 19.96

For comparison, the kit's LEF gives sg13g2_mux2_1 (six gate columns, like fr_c2_1) 10
sites and sg13g2_xor2_1 8 sites. fr_c2_1 meets the stretch bound of the specification, 17.01 um2, with nine sites.

Note that ``signoff`` judges the stretch row c2_area_goal on the bounding box of the GDS,
which includes the NWell overhang and half of each rail, and reports 21.07 um2 there. The
area of record is the boundary area of the lvs figure.
