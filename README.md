# fickle-ring

fickle-ring is a cell library for IHP SG13G2 at 1.2 V. Its centre is a static symmetric
Muller C-element drawn as one custom cell, with the cells that a self-timed ring random-bit
generator needs around it. Every cell is a row cell 3.78 um high that abuts sg13g2_stdcell,
so you place and route it with OpenROAD beside the kit's own cells.

Each cell has a hand-written schematic (`cells/NAME.spice`) and a Python layout description
(`cells/NAME.py`) that Magic draws in batch. The views are generated and committed: LEF in
`lef/`, Liberty at tt and ss in `lib/`, Verilog models in `verilog/`, the CDL netlist in
`cdl/` and short reports in `reports/`.

## Commands

| Command | What it does |
|---|---|
| `make` | sets up a local Python environment in `.venv`, builds the library into `build/` and routes the block fr_trng |
| `make check` | runs every test and the whole sign-off, as CI does |

`make check` prints each stage's wall and CPU time and ends with the open items of
`signoff/pending`.

## Tools

The build needs these tools on PATH, with `PDK_ROOT` pointing at a tree that holds
ihp-sg13g2: Magic 8.3, netgen, KLayout, ngspice 45, Yosys, OpenROAD, OpenSTA, Icarus
Verilog and Python 3.11 or newer. `FLOW_HOME` must point at the `flow` folder of
OpenROAD-flow-scripts, which places and routes the block fr_trng, and `PYTHON_EXE` at a
Python with the klayout module, which runs the kit's KLayout LVS deck in the tests. The
Python packages (klayout, liberty-parser, sympy, matplotlib, pytest, cocotb) are installed
into `.venv` from PyPI.

Sign-off is the command `signoff`, which must be installed on the machine. The project
configures it in `signoff/fickle_ring.toml`, which includes the locked specification
`signoff/fickle_ring.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has every failing item listed in `signoff/pending`,
and no release is cut while that list holds a row. The run judges the cells and the block
that are built. The parts of the specification that are not built yet stand in
`signoff/pending` as `project:` rows, which the run does not judge, so a `SIGNOFF PASS`
with such rows still open is no release.

## Documentation

The user guide is in `doc/` (reStructuredText): the library, the cell template, the cells,
the routed block, its two self-timed rings and the design review table.
