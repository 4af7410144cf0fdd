fickle-ring
===========

fickle-ring is a cell library for IHP SG13G2 at 1.2 V. Its centre is the static symmetric
Muller C-element, drawn as one custom cell, with the ring stages and registers that a
self-timed ring random-bit generator needs. Every cell is a row cell 3.78 um high on the
kit's CoreSite, with the kit's rails, wells and taps, so it abuts sg13g2_stdcell and you
place and route it with OpenROAD beside the kit's own cells.

A C-element's output rises when both inputs are high, falls when both are low, and holds
otherwise. Built from kit gates it forms a combinational loop that timing tools break at an
arbitrary pin. As one cell it is a single state-holding gate with clean arcs, and a ring of
such stages runs at a rate you can predict after extraction.

Building and checking
---------------------

You need Magic 8.3, netgen, KLayout, ngspice 45, Yosys, OpenROAD, Python 3.11 or newer
and the sign-off command ``signoff`` on PATH, ``PDK_ROOT`` pointing at a tree that holds
ihp-sg13g2, and ``FLOW_HOME`` pointing at the ``flow`` folder of OpenROAD-flow-scripts.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make``
     - sets up ``.venv`` and builds every cell into ``build/`` (GDS, LEF and the extracted
       netlist), measures setup, hold and release windows with the constraint bench,
       characterises the cells into Liberty at tt and ss, writes the Verilog and CDL
       views, then places and routes the block fr_trng
   * - ``make check``
     - runs the unit tests and ``signoff run signoff/fickle_ring.toml``, prints each
       stage's wall and CPU time and then ``signoff/pending``

Only a sign-off run whose last line is ``SIGNOFF PASS`` is signed off. While items are
open the run ends ``SIGNOFF OPEN`` and every open item stands in ``signoff/pending``. The
run judges what is built. Cells and parts of the specification that are not built yet
stand in ``signoff/pending`` as ``project:`` rows, and no release is cut while any row
stands, even after a passing run.

Contents
--------

.. toctree::
   :maxdepth: 1

   template
   cells
   views
   benches
   block
   ring
   design_review
