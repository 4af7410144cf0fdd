Cell template
=============

Every cell is drawn on one template that is measured from the kit itself.
``fickle_ring/template.py`` reads the sg13g2_stdcell LEF and GDS under ``$PDK_ROOT`` and
writes ``template/template.toml``, which is committed. Each value is the most common one
over the kit's 84 cells, and the table also records how many cells have exactly that value.
``make template`` regenerates it, and a unit test regenerates it and compares it with the
committed copy, so a change in the kit shows up as a failing test.

.. list-table:: Template, from ``template/template.toml``
   :header-rows: 1

   * - Item
     - Value
     - Kit cells that agree
   * - Cell height
     - 3.78 um
     - 84 of 84
   * - Site
     - CoreSite, 0.48 um wide
     - from the LEF
   * - Metal1 rails
     - 0.44 um wide, centred on y = 0 and y = 3.78 um
     - 84 of 84
   * - Taps
     - in every cell: a 0.30 um Activ strip under each rail, contacts 0.16 um square every
       0.48 um from x = 0.16 um
     - 84 of 84 have both taps
   * - NWell
     - y = 1.75 um to 0.39 um above the top edge, 0.24 um beyond each side
     - 72, 84 and 80 of 84
   * - pSD
     - y = -0.18 to 0.18 um over the lower tap and y = 1.76 to 3.60 um over the PMOS,
       0.07 um beyond each side
     - 84 and 72 of 84 (77 for the side)
   * - Pins
     - Metal1; the smallest input pin of the kit is 0.0938 um2 (sg13g2_nor3_1, pin A)
     - from the LEF

Because the taps sit under the rails inside every cell, no tap cell is needed in a row.

Pin size
--------

Every input pin of a fickle-ring cell is a Metal1 shape of at least 0.0938 um2, the area of
the kit's smallest input pin. The flow's Metal2 tracks have a 0.42 um pitch against the
0.48 um site, so no pin can sit on a track at every placement. Pin access is proved by the
routed block instead (see :doc:`block`).

How a cell is drawn
-------------------

A cell has two sources written apart from each other. ``cells/NAME.spice`` is the schematic
with the kit's devices sg13_lv_nmos and sg13_lv_pmos. ``cells/NAME.py`` is the layout
description: rectangles on Magic's layers of the kit (``ndiff``, ``pdiff``, ``poly``,
``ndc``, ``pdc``, ``pc``, ``metal1`` and the tap layers ``psd``, ``nsd``, ``psc`` and
``nsc``) on the 0.005 um grid, plus the pin labels. An unknown layer or an off-grid
coordinate stops the build with an error that names the cell and the shape.

.. list-table:: Build steps
   :header-rows: 1

   * - Step
     - Command
     - Output
   * - draw
     - ``python -m fickle_ring.draw NAME``: the description writes a Magic Tcl script, and
       Magic runs it in batch
     - ``build/gds/NAME.gds``
   * - bands
     - run by the draw step: KLayout merges the template's NWell, pSD and boundary bands
     - the same GDS
   * - abstract
     - ``python -m fickle_ring.lef NAME``
     - ``build/lef/NAME.lef``, copied to ``lef/`` by ``make views``
   * - extract
     - ``signoff extract signoff/fickle_ring.toml NAME``
     - ``build/extracted/NAME.spice``

Magic grows pSD around each diffusion only as far as its rules need, which would leave gaps
where cells abut. The draw step therefore sets the boundary with the cell property
FIXED_BBOX and the two pSD bands with MASKHINTS_PSD in the same Magic run that writes the
GDS. Magic 8.3.629 kept only part of the second MASKHINTS_PSD rectangle in fr_strs_1, so
after Magic a KLayout step merges the template's NWell, pSD and boundary bands into the GDS
edge to edge. It touches only those three layers and prints the area it added. In the run
of 2026-12-22 it added 1.69 um2 of pSD to fr_strs_1 and nothing to fr_c2_1.

The LEF writer takes the size from the boundary and each pin from the Metal1 that its label
touches. All other Metal1, and the Metal2 jumpers of the reset and set cells and of fr_detff_1,
become obstructions. It stops with an error when a label is
off Metal1, a pin has no label, two pins share one piece of metal, or the width is not a
whole number of sites.
