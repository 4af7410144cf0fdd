The fr_trng block
=================

fr_trng is the block that proves the library in a real place-and-route run. It is a
structural Verilog netlist (``block/fr_trng/fr_trng.v``) that OpenROAD-flow-scripts places
and routes on the ihp-sg13g2 platform, beside the kit's own cells. ``make block`` runs the
flow into ``build/block``, and the routed item of ``signoff run`` checks that the block
uses every row cell as it is drawn now and that its merged GDS passes the kit's DRC and
LVS.

The block is also a cell of the sign-off configuration, with no row and no LEF, so that
``signoff extract`` writes its parasitic netlist for the ring, sampler and FIFO benches. Its
schematic, ``build/schematic/fr_trng.spice``, is written from the source netlist by
``python -m fickle_ring.blockspice`` and never from the layout. A bus port keeps its
brackets in the schematic (``in_data[0]``), as the pin labels of the routed GDS do, so
that LVS pairs the pins by name. The ring bench stands in for the logic check, because the
rings never settle.

Contents
--------

The block holds every row cell of the library in a role, and the spare cells where a cell
has no role yet.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - State
   * - custom ring
     - 16 stages, stage i with F from stage i - 1 and R from stage i + 1: fr_strss_1 at
       positions 0, 4, 8 and 12, fr_strsr_1 at 2, 6, 10 and 14, fr_strs_1 at the odd ones
     - 8 tokens, loaded by ``ring_reset_b``
   * - reference ring
     - the same ring of sg13g2_stdcell C-elements, four kit cells a stage (:doc:`ring`)
     - 8 tokens, loaded by ``ref_reset_b``
   * - ring taps
     - sg13g2_inv_1 on stage 0 of each ring, then sg13g2_buf_1 to ``ring_tap`` and
       ``ref_tap``
     - built
   * - sampler
     - sg13g2_inv_1 on stage 8 of the custom ring, fr_detff_1 clocked by ``sample_clk``,
       then sg13g2_buf_1 to ``random_bit``
     - built
   * - FIFO
     - four stages, each an fr_strsr_1, a request chain of sg13g2_dlygate4sd3_1 and
       sg13g2_dlygate4sd1_1, an acknowledge delay of one sg13g2_dlygate4sd2_1 and four
       fr_detff_1
     - empty after ``fifo_reset_b``
   * - spare cells
     - one each of fr_c2_1, fr_c2_2 and fr_c3_1 with every input tied low, and one each
       of fr_c2r_1 and fr_c2s_1 with A and B tied low and RESET_B or SET_B tied high, each
       input through its own kit tie cell
     - built

While ``ring_reset_b`` is low the custom ring's even stages hold 1, 0, 1, 0 and every odd
stage follows its F input, so the ring holds 1100 repeated: 8 tokens and 8 bubbles in 16
stages. When ``ring_reset_b`` rises, the ring runs freely. The reference ring does the same
under ``ref_reset_b``. :doc:`ring` gives both rings' frequencies after extraction. The
sampler and the FIFO are described below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ring_reset_b
     - input
     - holds the custom ring in its initial state while low
   * - ring_tap
     - output
     - stage 0 of the custom ring through a minimum inverter and a buffer
   * - ref_reset_b
     - input
     - holds the reference ring in its initial state while low
   * - ref_tap
     - output
     - stage 0 of the reference ring through a minimum inverter and a buffer
   * - sample_clk
     - input
     - clock of the sampler, which takes a bit at both edges
   * - random_bit
     - output
     - the bit taken at the last sample_clk edge, the inverse of stage 8 at that edge
   * - fifo_reset_b
     - input
     - empties the FIFO while low
   * - in_req
     - input
     - request of the producer, one word an edge
   * - in_ack
     - output
     - acknowledge to the producer, one word an edge
   * - in_data[3:0]
     - input
     - word from the producer
   * - out_req
     - output
     - request to the consumer, one word an edge
   * - out_ack
     - input
     - acknowledge of the consumer, one word an edge
   * - out_data[3:0]
     - output
     - word to the consumer

The sampler
-----------

Stage 8 of the custom ring drives a sg13g2_inv_1, whose output is the D input of
fr_detff_1, and a sg13g2_buf_1 drives the flip-flop's Q out as ``random_bit``. Stage 8 is
a set stage (fr_strss_1) like the tapped stage 0 and sits half a ring away from it, so the
tap and the sampler load the same kind of stage by one minimum inverter input each, and
no stage carries two loads. The inverter keeps the flip-flop's D capacitance off the ring
and gives D a fast edge, where the flip-flop's setup and hold windows are short
(:doc:`cells`).

fr_detff_1 takes D at both edges of ``sample_clk``, so the sampler gives two bits a
sample_clk period, and a 500 MHz clock gives 1 Gbit/s. Each bit is the inverse of stage 8
as it was at the edge. Each half period of sample_clk must cover the delay from the edge to a settled ``random_bit`` plus
the setup of whatever reads it. With 5 fF on ``random_bit``, the sampler bench measured
0.28 to 0.35 ns at tt. At ss it measured 0.52 to 0.56 ns where D was steady over the
flip-flop's window and up to 0.63 ns where the ring moved D inside it, which a sampler of
a free-running ring meets often.

Note that the flip-flop can stay undecided for longer than a half period after such an
edge. At one edge at ss, where D rose 29 ps before a falling sample_clk edge,
``random_bit`` held 0 V until after the next edge and only then rose, 0.96 ns after the
first edge, to the next edge's bit. Read ``random_bit`` just before each edge, as the
bench does. ``sample_clk``
may stop at either level, and the last bit then stays on ``random_bit``.

Sampler bench
~~~~~~~~~~~~~

The sampler bench (``benches/sampler.sp``, :doc:`benches`) runs the extracted block at tt
and ss and counts the sample_clk edges at which ``random_bit`` misses the level that D
had at the edge, or has not reached a rail by the next edge. It proves that the flip-flop
captures the ring after extraction, with its routed loads, at both clock edges. It does not
show that the bits are random. The benches run without transient noise, so the simulated
ring is strictly periodic, and the bits come in runs of equal values while the sampled
phase walks slowly through the ring period (mostly runs of five at ss). The entropy of the
sampler comes from the ring's jitter in silicon, which no test of this project measures.

.. list-table:: Sampler bench in ``signoff run signoff/fickle_ring.toml -j 2`` of 2026-12-23
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - sample_clk edges
     - 64
     - 64
   * - edges judged, with D steady over the window
     - 44
     - 46
   * - ``sampler.mismatches`` (limit 0)
     - 0
     - 0
   * - D slew, 20 to 80 percent
     - 23 to 36 ps
     - 37 to 68 ps
   * - sample_clk edge to ``random_bit``, 50 percent points
     - 0.28 to 0.35 ns
     - 0.52 to 0.63 ns
   * - ngspice analysis time, one thread
     - 125.1 s
     - 123.8 s

The slews and delays were read from the waveform files of the same run with the post
step's own functions.

Testing the sampler in Icarus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_sampler.py`` runs the cocotb testbench ``tests/sampler_bench.py`` on the
block netlist in Icarus Verilog, built as the reset-state test builds it (:doc:`ring`):
``-gspecify``, the library's models and the kit's, and no SDF. The other inputs follow the
reset-state drive table.

#. The ring is held in reset while sample_clk makes four edges. ``random_bit`` must
   read 0, the inverse of stage 8, before each next edge.
#. The ring is released with sample_clk held, and the test records D for 10 ns. Without
   back-annotated delays the model ring repeats exactly, so the test takes D's period and
   the length of each level from the last 8 periods (620 ps, 321 ps high and 299 ps low
   in the run of 2026-12-23), and fails if they vary by more than 1 ps.
#. The test places 48 edges, at least 1 ns apart, each in the middle of a D level chosen
   at random from a fixed seed. Half a level must be longer than the model's widest
   setup or hold window at tt (135 ps), or the test fails.
#. At each edge, ``random_bit`` read 10 ps before the next edge must be the inverse of
   stage 8 at the edge, and D must have the level that the test aimed at. ``random_bit``
   must never be X or Z after the release, and the 48 edges must hold both levels at
   both clock edges.

The edges avoid D's changes on purpose. The model drives Q unknown when D moves inside a
window, so a free-running clock would make X bits by design, and the windows are judged
by the sampler bench instead. The test takes about 1 s. Each failing case below is a
patch that the test applies to a copy of the block netlist.

.. list-table:: Failing cases of the sampler test
   :header-rows: 1

   * - Case
     - Fault
     - Failure
   * - ``tests/cases/sampler/block_true_stage.patch``
     - a sg13g2_buf_1 in place of the sampler's inverter
     - random_bit = 1 after the first edge in reset, where stage 8 was 1
   * - ``tests/cases/sampler/block_bypass.patch``
     - ``random_bit`` buffered from D, past the flip-flop
     - random_bit misses the inverse of stage 8 at the second edge after release

The FIFO
--------

The FIFO is a two-phase push Muller pipeline of four stages, four bits wide. Stage i has a
reset C-element, fr_strsr_1, with Q = C(F, not R). F is the request from stage i - 1 (or
``in_req``) and R is the acknowledge from stage i + 1 (or ``out_ack``). The stage fires
when a new request has arrived and the stage on its right has taken the previous word. Its
Q clocks four fr_detff_1, which take the word from the registers of stage i - 1 (or
``in_data``) at either edge. Q also drives two chains of kit delay cells. The request
chain to stage i + 1 waits out the CLK to Q delay of the stage's registers and the setup
time of the next ones. The acknowledge chain to stage i - 1 waits out the hold time of the
stage's registers. The request chain of stage 3 drives ``out_req``, its registers drive
``out_data``, and the acknowledge chain of stage 0 drives ``in_ack``.

Every edge of a handshake wire, rising or falling, carries one word. A word is pending
while the request and its acknowledge differ.

.. list-table:: Handshake of one word
   :header-rows: 1

   * - Step
     - Who
     - What
   * - 1
     - producer
     - puts the word on ``in_data`` while ``in_req`` equals ``in_ack``
   * - 2
     - producer
     - toggles ``in_req`` once ``in_data`` has settled, or together with it where both
       switch as fast as the budget below assumes
   * - 3
     - FIFO
     - takes the word in stage 0 and toggles ``in_ack``, after which ``in_data`` may
       change
   * - 4
     - FIFO
     - moves the word to stage 3 and toggles ``out_req`` after ``out_data`` has settled
   * - 5
     - consumer
     - reads ``out_data`` at or after the ``out_req`` edge, then toggles ``out_ack``, and
       ``out_data`` holds until that edge

Steps 1 to 3 of the next word can overlap steps 4 and 5 of this one. The producer may
change ``in_data`` and ``in_req`` together only on edges as fast as the budget below
assumes, a 20 ps slew from 20 to 80 percent, where the C-element of stage 0 delays the
clock by more than the setup time. Slower edges can make the registers of stage 0 take a
wrong word, because D reaches the latch of fr_detff_1 through a transmission gate and the
latch keeps whatever level D has reached when the gate closes (section Setup and hold in
:doc:`cells`). If your producer's edges are slower, let ``in_data`` settle for
fr_detff_1's setup at that slew, as the Liberty files give it, before ``in_req`` toggles.
The consumer may toggle ``out_ack`` at once, because ``out_data`` changes only after
stage 3 has fired again.

Reset
~~~~~

While ``fifo_reset_b`` is low every C-element is held at 0, which is the empty state with
``in_req`` and ``out_ack`` low. The registers have no reset and keep their words, so the
first word after reset is the first one that counts.

The producer and the consumer must reset with the FIFO. After an odd number of words all
four handshake wires are high, and lowering ``in_req`` before the reset would send a word,
because in two-phase signalling that edge is a request. A reset that cleared only the FIFO
would leave ``in_req`` and ``out_ack`` high, so the consumer would see a request that was
never sent and stale data would be taken after release (:doc:`design_review`, R12 and
S3). The rule is therefore:

* The producer and the consumer lower ``in_req`` and ``out_ack`` only after
  ``fifo_reset_b`` has fallen, and hold them low until it has risen.
* They ignore ``in_ack`` and ``out_req`` while ``fifo_reset_b`` is low.
* ``fifo_reset_b`` stays low for at least 2.8 ns.

The minimum width is the reset to output delay of fr_strsr_1 at ss (508.8 ps) plus the
longest delay chain at ss (862.9 ps, the request chain of stage 3 falling), doubled and
rounded up to 0.1 ns. Until the chains have settled, a stage can see a request from a
half-cleared neighbour and fire again on release. Both figures are read from the ss
Liberty files at the routed loads, as described in the next section.

Delay budget
~~~~~~~~~~~~

``make fifo-budget`` reads the routed block's SPEF
(``build/block/results/ihp-sg13g2/fr_trng/base/6_final.spef``) and the Liberty files, and
prints the budget of every stage. The C-element and the registers come from
``lib/fickle_ring_tt.lib`` and ``lib/fickle_ring_ss.lib``, and the delay cells from the
kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``. A
net's load is its routed wire capacitance from the SPEF plus the input pin capacitances on
it, and 5 fF more on an output port, as in the fifo bench. The C-element outputs carry 16.0
to 17.4 fF and the register outputs 6.8 to 9.7 fF. The input ports switch with a 20 ps
slew, and every inner slew is the transition that the driving cell's table gives, taken
around the handshake loops until it settles. Each line below is the worst stage and edge
of the FIFO.

.. list-table:: Budget of one stage, in ps
   :header-rows: 1

   * - Item
     - tt
     - ss
   * - C-element, F to Q
     - 111.8
     - 178.3
   * - C-element, R to Q
     - 135.6
     - 217.5
   * - slew of the C-element output (CLK)
     - 46.3
     - 73.0
   * - slew of a register output (D)
     - 63.5
     - 100.0
   * - request chain
     - 531.7
     - 790.5
   * - CLK to Q plus the next setup
     - 321.3
     - 479.2
   * - request margin
     - 210.4
     - 311.4
   * - acknowledge chain
     - 195.9
     - 310.1
   * - hold
     - 91.3
     - 158.8
   * - acknowledge margin
     - 104.6
     - 151.2
   * - ``out_req`` after ``out_data`` settles
     - 239.2
     - 365.4
   * - setup margin of ``in_data`` sent with ``in_req``
     - 85.6
     - 133.5

The request margin is the request chain less the slowest CLK to Q of the stage's
registers and the longest setup of the next stage, over both data edges. The C-element of
the next stage adds its own delay on top. The acknowledge margin is the acknowledge chain
less the longest hold of the stage's registers. The previous stage's C-element and CLK to
Q add at least 344 ps at tt before the data moves. From tt to ss the request chain and
CLK to Q plus setup both grow by 1.49 times at these loads, while the hold grows by 1.74
times and the acknowledge chain by 1.58 times. Delay cells and registers need not keep
this relation at other loads, so the extracted bench below checks the FIFO at both
corners. The budget was printed by ``make fifo-budget`` on 2026-12-23, on the block routed
by ``make check`` at 05:44 UTC that day.

Throughput and latency
~~~~~~~~~~~~~~~~~~~~~~

The fifo bench (:doc:`benches`) passes twelve words through the extracted block with a
producer and a consumer that answer at once, so the cycle below is the FIFO's own limit. A
slower producer or consumer sets a longer one. The figures come from the signoff run of
``make check`` on 2026-12-23, with the block routed at 05:44 UTC, and the hand sums from
``make fifo-budget`` on the same block.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - words lost, repeated or changed (``fifo.errors``)
     - 0
     - 0
   * - time a word in steady state (``fifo.cycle_ps``)
     - 1025.2 ps
     - 1643.1 ps
   * - hand sum of the slowest handshake loop
     - 962.4 ps
     - 1536.4 ps
   * - first ``in_req`` edge to first ``out_req`` edge, empty FIFO (``fifo.latency_ps``)
     - 2532.8 ps
     - 4050.3 ps

The cycle is 1.07 times the hand sum at both corners. A word's latency is four C-element
firings and four request chains, because every stage passes an empty FIFO's first word on
as soon as it arrives.

Testbench
~~~~~~~~~

``tests/fifo_bench.py`` is a cocotb testbench that runs on Icarus Verilog against the routed
netlist (``6_final.v``) with the block's own SDF of each corner (see the SDF section
below), compiled with ``-gspecify -ginterconnect``. Both rings stay in reset and
``sample_clk`` stays low. A producer and a consumer wait a random 0 to 3 ns before every
step, drawn from a fixed seed. The producer sets ``in_data``, waits 0.2 ns and toggles
``in_req``, then waits for ``in_ack``. The consumer waits for ``out_req``, reads
``out_data`` and toggles ``out_ack``. After 11 of the 40 words, with every handshake wire
high, the testbench resets the FIFO for the minimum width of 2.8 ns and lowers ``in_req``
and ``out_ack`` 0.5 ns after ``fifo_reset_b`` has fallen, as the reset rule asks. The test
fails when a word is lost, repeated, changed or unknown, when ``in_ack`` moves with no
request outstanding or ``out_req`` moves before the last word was acknowledged, when
either rises during reset or is not low at its end, or when a handshake waits more than
200 ns. ``make fifo-test`` runs it at tt and ss.

The fr_detff_1 model checks setup and hold in procedural code and drives Q unknown on a
violation, because Icarus Verilog parses ``$setup`` and ``$hold`` but never runs them. The
``early_request`` fault of the sign-off configuration feeds stage 2 its request straight
from stage 1's C-element, re-routes the block and writes its SDF again. Stage 2's registers
then clock before the new word arrives, and the testbench fails at both corners with
``word 0 is unknown (expected 0100)``.

.. list-table:: Testbench results
   :header-rows: 1

   * - Case
     - Result
   * - routed block, tt and ss SDF
     - 40 words sent, 40 received, no fault (``make fifo-test`` on 2026-12-23)
   * - ``early_request``, re-routed, tt and ss
     - fail, word 0 unknown, then every word one place late
   * - behavioural FIFO (``tests/cases/fifo/model.v``), seeds 1 to 3
     - pass
   * - the same FIFO firing stage 3 without the consumer's acknowledge
     - fail, ``out_req`` moves before the last word was acknowledged
   * - the same FIFO ignoring ``fifo_reset_b``
     - fail, ``out_req`` is not low at the end of reset
   * - the same FIFO passing a request past stage 0
     - fail, words changed
   * - a reset after an even number of words
     - refused

Using the cells in OpenROAD-flow-scripts
----------------------------------------

The cells need no platform of their own. Hand the flow the LEF abstracts and the GDS, and
hand it the netlist as you wrote it.

.. list-table:: Flow variables
   :header-rows: 1

   * - Variable
     - Value in fr_trng
     - Why
   * - ADDITIONAL_LEFS
     - ``lef/fr_*.lef``
     - abstracts of the library's cells
   * - ADDITIONAL_GDS
     - ``build/gds/fr_*.gds``
     - merged into the final GDS
   * - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS
     - ``lib/fickle_ring_tt.lib``, ``lib/fickle_ring_ss.lib``
     - timing views for OpenSTA (see below)
   * - SYNTH_NETLIST_FILES
     - the block's netlist
     - the synthesis step copies it instead of running Yosys
   * - PRE_FLOORPLAN_TCL
     - ``before_floorplan.tcl``
     - checks that every ``fr_`` instance has a Liberty cell, then marks every instance and
       net dont_touch
   * - PRE_PDN_TCL, POST_PDN_TCL
     - ``before_pdn.tcl``, ``after_pdn.tcl``
     - lift and restore the mark around the supply connection
   * - GPL_TIMING_DRIVEN
     - 0
     - timing-driven placement removes buffers
   * - DONT_BUFFER_PORTS
     - 1
     - no buffer is added on a port
   * - SKIP_REPAIR_TIE_FANOUT
     - 1
     - tie cells are not split or duplicated
   * - SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR
     - 1
     - no repair step resizes or buffers a cell
   * - SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT
     - 1
     - no diode is inserted, and the antenna check below must pass without one
   * - FILL_CELLS
     - sg13g2_fill_1, _2, _4 and _8
     - fill only, no decap
   * - OR_SEED
     - 1
     - repeatable placement

A self-timed circuit has no clock that the flow can time, and its delays are part of its
function. The flow's repair steps treat a ring stage's load, a tap buffer or a handshake
delay cell as something to optimise. With GPL_TIMING_DRIVEN at its default, global
placement calls ``remove_buffers`` and deletes the tap buffer and every delay cell, and
port buffering, tie fanout repair and timing repair add or resize cells. Any of these
changes the ring's period or breaks a handshake's bundling constraint, and the block no
longer matches the netlist that you simulated. Synthesis would also break the ring and the
pipeline loops at an arbitrary pin, so the netlist goes in as written.

Note that the flow's ``global_connect`` skips every instance that is dont_touch, which
would leave the cells' VDD and VSS pins off the supply nets. ``before_pdn.tcl`` therefore
lifts the mark for the supply connection, and ``after_pdn.tcl`` sets it again.

The platform's list of fill cells also holds sg13g2_decap_4 and sg13g2_decap_8. They break
the kit's DRC rule M1.b, and a decap is an added instance, so FILL_CELLS names the fill
cells alone.

The ihp-sg13g2 platform builds its Liberty list from the kit's typical library and
ADDITIONAL_TYP_LIBS only, and ignores ADDITIONAL_LIBS. The library's Liberty files must
therefore enter as ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, or every ``fr_`` instance is
a black box to OpenSTA without an error. ``block/liberty_check.tcl`` stops the flow at
floorplan when an ``fr_`` instance has no Liberty cell, and you can source it in your own
flow:

.. code-block:: tcl

   source block/liberty_check.tcl
   check_library_cells fr_*

The platform's power ring needs a core of at least 100 um with 20 um of die around it, so
the block's die is 142.56 um by 142.38 um although its cells take about 2110 um2 (``Design area 2108 um^2`` in the floorplan log of
``make all`` on 2026-12-23 at 06:02 UTC).

Netlist comparison
------------------

After each flow stage the block's Makefile writes the stage's netlist from its database,
with supply pins, and compares it with the source netlist:

.. code-block:: sh

   python -m fickle_ring.netcompare block/fr_trng/fr_trng.v build/block/netlists/3_place.v

Both netlists are read through Yosys (``read_verilog`` and ``write_json``), with no cell
elaborated. The comparison requires the same instances with the same masters, the same
ports, and every source net present as the same set of pins and ports, under any name.
The stage may add only sg13g2_fill cells, and every instance's VDD and VSS must be on the
nets of those names. A missing or unreadable netlist, a syntax error or a missing Yosys
fails the comparison, and so does any difference, which stops the flow.

.. list-table:: Test cases in ``tests/cases/netcompare``
   :header-rows: 1

   * - Case
     - Expected
   * - ``fill_added.v``, ``escaped_names.v``
     - pass
   * - ``buffer_added.v``
     - fail, an added sg13g2_buf_1
   * - ``instance_removed.v``
     - fail, the tap buffer is missing
   * - ``connection_swapped.v``
     - fail, the A and B inputs of one fr_c2_1 exchanged
   * - ``master_changed.v``
     - fail, sg13g2_buf_1 became sg13g2_buf_2
   * - ``decap_added.v``
     - fail, a decap is not a fill cell
   * - ``supply_open.v``
     - fail, a tie cell's VSS is open
   * - ``garbled.v``, a missing file
     - fail

Antenna check
-------------

After the finish stage the block's Makefile checks the antennas of the routed design. The
script ``block/antenna_check.tcl`` reads the platform's tech and cell LEF, the library's
``lef/fr_*.lef`` and the flow's ``6_final.def``, and runs OpenROAD's ``check_antennas``
against the kit's antenna rules. It prints its progress, the counts of net and pin
violations and the details of every violating net, and it writes those details to
``build/block/reports/ihp-sg13g2/fr_trng/base/antenna_check.rpt``. Any net or pin violation
stops the flow.

You can run the check alone on the last routed block, or on any routed DEF:

.. code-block:: sh

   make -C block antenna-check
   make -C block antenna-check ANTENNA_DEF=/path/to/routed.def

The checker finds the gates behind a pin only through the pin's ANTENNAGATEAREA, so a cell
without antenna data would let any wire pass. The check therefore fails in these cases as
well:

* an input pin of a cell in the block has no antenna model, unless its LEF gives the pin
  an ANTENNADIFFAREA and no gate area (D of fr_detff_1, which reaches only transmission
  gate diffusion)
* a LEF or the DEF is missing or cannot be read
* a net carries no routing, or an input pin is on no net
* ``check_antennas`` prints no count of net or pin violations, or a line that the script
  does not expect
* the count of violating nets differs from the nets that ``check_antennas`` details

.. list-table:: Test cases of the antenna check
   :header-rows: 1

   * - Case
     - Expected
   * - the routed block as built
     - pass
   * - ``tests/cases/antenna/small_gate_area.patch`` on a copy of ``lef/fr_strsr_1.lef``,
       which makes the gate area of pin F 1000 times smaller
     - fail, with a violation on in_req at fifo_0/F
   * - a copy of the routed DEF with a Metal1 serpentine of 12 rows across the core added
       to in_req at the via over fifo_0/F
     - fail, with a violation on in_req
   * - a copy of ``lef/fr_strs_1.lef`` without its antenna statements
     - fail, fr_strs_1/F and fr_strs_1/R have no antenna model
   * - a copy of ``lef/fr_detff_1.lef`` without the ANTENNADIFFAREA of D
     - fail, fr_detff_1/D has no antenna model
   * - a missing DEF, a DEF cut off in its nets, a DEF without routing, a DEF with one net
       left out, a missing LEF
     - fail

The check passed on the flow run of ``make all`` of 2026-12-23 at 06:02 UTC, with the
sampler and the FIFO in place and the committed LEF, no net violation and no pin
violation, so antenna repair stays off and no antenna diode enters the netlist. The check
took 0.31 s of that run.

Results
-------

These figures come from the flow run of ``make block`` on 2026-12-23 at 13:06 UTC, with
NUM_CORES = 4, the sampler and the FIFO in place and the spares of fr_c2_2, fr_c2s_1 and
fr_c3_1 added, and from the routed item of ``signoff run`` on the same block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - instances of the netlist
     - 138: 42 ``fr_`` cells, and 96 kit cells (28 inverters, 3 buffers, 12 delay cells,
       16 OR2, 16 A22OI, 4 NAND2, 4 NOR2, 13 tie cells)
   * - cell area
     - 2226 um2, of which 1399.0 um2 is ``fr_`` cells
   * - fill cells added
     - 633
   * - die
     - 142.56 um by 142.38 um, core utilisation 22 percent
   * - netlist comparison
     - passes after synthesis, floorplan, placement, CTS, routing and finish
   * - detailed routing
     - 0 violations
   * - kit DRC and LVS of the merged GDS
     - no violation, 1286 devices match (routed item of ``signoff run`` on 2026-12-23 at 13:09 UTC)
   * - flow time
     - 62 s wall, 157 s CPU, netlist comparisons included

Simulating the routed block with SDF
------------------------------------

``make sdf`` writes the delays of the routed fr_trng for Icarus Verilog, one file a
corner. OpenSTA reads the flow's ``6_final.v``, ``6_final.spef`` and ``6_final.sdc`` with
the kit's Liberty and the library's own of that corner and writes the SDF with
``write_sdf -include_typ -no_timestamp -no_version -digits 3``. ``python -m
fickle_ring.sdf`` then rewrites that file into a form that Icarus reads correctly.

.. list-table:: SDF files
   :header-rows: 1

   * - Corner
     - Kit Liberty
     - Library Liberty
     - SDF for Icarus
     - Compile define
   * - tt
     - sg13g2_stdcell_typ_1p20V_25C.lib
     - ``lib/fickle_ring_tt.lib``
     - ``build/sdf/fr_trng_tt.sdf``
     - none
   * - ss
     - sg13g2_stdcell_slow_1p08V_125C.lib
     - ``lib/fickle_ring_ss.lib``
     - ``build/sdf/fr_trng_ss.sdf``
     - ``FR_CORNER_SS``

OpenSTA's own file stays beside it as ``fr_trng_CORNER.raw.sdf``, with OpenSTA's list of
arc sets (``.raw.arcs``) and its log. The writer stops when an instance has no Liberty
cell or when OpenSTA prints any message, because a warning such as a SPEF net that is not
found changes the delays. For another netlist, run the module yourself:

.. code-block:: sh

   python -m fickle_ring.sdf --corner ss --netlist my_block.v --top my_block \
       --spef my_block.spef --sdc my_block.sdc --out build/sdf/my_block_ss.sdf

Running a testbench
~~~~~~~~~~~~~~~~~~~

``fickle_ring.icarus`` compiles and runs a cocotb testbench on a netlist with its SDF:

.. code-block:: python

   from fickle_ring.icarus import simulate

   verdicts = simulate("build/block/results/ihp-sg13g2/fr_trng/base/6_final.v", "fr_trng",
                       "my_bench", "build/sim/my_bench_ss", sdf="build/sdf/fr_trng_ss.sdf",
                       corner="ss")

The runner compiles with ``iverilog -gspecify -ginterconnect`` the kit's
``sg13g2_stdcell.v`` and ``sg13g2_udp.v``, the library's ``verilog/fr_*.v`` and the
netlist, and defines ``FR_CORNER_SS`` at ss, so that the fr_detff_1 model checks the ss
windows. Icarus finds no net for an INTERCONNECT that ends on a port of the top module, so
the runner writes a top module ``fr_trng_top`` with the block's ports, places the netlist
in it as instance ``block`` and annotates that instance. Your testbench sees the ports on
``dut`` and the block's nets under ``dut.block``. The runner returns ``{test: (status,
message)}`` from cocotb's results.

The simulator runs with ``-sdf-warn``, so that Icarus also reports the entries that it
ignores. The run stops with ``IcarusError`` when any of these happens:

* iverilog prints a warning or error on any file other than the kit's models, which draw
  known warnings for the timing checks and ``ifnone`` paths that Icarus drops
* Icarus prints an SDF error, warning or note, a VPI error or "Could not find net"
* the annotation does not run exactly once, or the run leaves no results

What OpenSTA writes and Icarus misreads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - OpenSTA writes
     - Icarus
     - Done for Icarus
   * - the ``rising_edge`` and ``falling_edge`` arcs of fr_detff_1 as two plain
       ``IOPATH CLK Q`` lines
     - applies the last line to both CLK edges, with no message
     - each line is given its edge, ``(posedge CLK)`` or ``(negedge CLK)``
   * - ``(min::max)`` triples by default
     - skips a triple without a typical value, with no message, so the path keeps its
       model's delay
     - ``-include_typ``, and any delay without a typical value fails
   * - TIMINGCHECK blocks
     - warns once for every cell that has one
     - dropped, because the fr_detff_1 model takes its windows from the Liberty of the
       corner
   * - INTERCONNECT lines
     - fails on each of them without ``-ginterconnect``
     - the runner compiles with ``-ginterconnect``
   * - VOLTAGE and TEMPERATURE as ``min::max``, also with ``-include_typ``
     - prints "SDF ERROR: Chosen value not defined"
     - the single value is written as the typical one, and a file whose minimum and
       maximum differ fails
   * - COND entries for the kit's conditional arcs (96 in fr_trng, all on
       sg13g2_a22oi_1)
     - ignores them, and warns with ``-sdf-warn``
     - dropped, so the plain entry that OpenSTA writes for the same pins applies, and a
       pin pair with only COND entries fails

The first four are the ones that the design review names (R17). Without the edges, the
falling CLK edge of fr_detff_1 in the test netlist at tt took the rising edge's 406 ps
instead of 472 ps, and Icarus printed nothing (``pytest tests/test_sdf.py`` of
2026-12-23). The COND count is that of ``make sdf`` of the same day.

How the CLK edges are found
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same OpenSTA run, the writer lists every arc set of every instance in the order
in which ``write_sdf`` visits them, with the CLK edge and the delay of each arc. The post
step pairs the IOPATH entries of each pin pair with that list in order. Each rise and fall
triple must agree with its arc set's delay within half a unit of the last written digit
(0.5 ps). Where a pin pair has more than one plain entry, each entry must come from an arc
set of a single CLK edge, and it is written ``(IOPATH (posedge CLK) Q ...)`` or
``(IOPATH (negedge CLK) Q ...)``. OpenSTA 3.1.0 writes the ``falling_edge`` arc first. A
file whose CLK-to-Q lines are in another order than the list fails, rather than being
relabelled.

The post step also fails on a missing or empty file, a missing arc list, a value that is
not a number, an unclosed parenthesis, a construct it does not read (INCREMENT, PATHPULSE,
an IOPATH that already names an edge), an entry count that differs from OpenSTA's arc
sets, an escaped name and a name that Icarus takes for an SDF keyword (an instance named
``delay`` or ``hold``, for example).

Limits
~~~~~~

The kit's models set a time precision of 10 ps (``timescale 1ns/10ps``), so Icarus
rounds the SDF delay of a kit cell to 10 ps. The library's models keep 1 ps.

Icarus could not place an INTERCONNECT delay on a two-bit vector net with one bit unused
(``tests/cases/sdf/partial_bus.v``). It prints "VPI error: Could not insert
intermodpath", and the runner fails. The vector nets of fr_trng annotate cleanly.

Tests
~~~~~

``tests/test_sdf.py`` holds the tests, with its own cases in ``tests/cases/sdf``. ``make
unit`` runs them, and the tests on fr_trng need ``make sdf`` first. The test netlist ``pair.v`` holds one sg13g2_dlygate4sd3_1 and one fr_detff_1. OpenSTA writes
its SDF at each corner with the input slew and loads of ``pair.sdc``, which lie between
the Liberty grid points, so that the models' own delays cannot pass.

.. list-table::
   :header-rows: 1

   * - Test
     - Expected
   * - delay cell A to X in Icarus, both edges
     - the SDF value rounded to 10 ps
   * - fr_detff_1 CLK to Q in Icarus, both CLK edges and both Q edges
     - the SDF value, which must equal the Liberty table read at 200 ps and 50 fF within
       0.5 ps, and the two CLK edges must differ by more than 2 ps
   * - OpenSTA's raw SDF of the test netlist and of fr_trng in the runner
     - fail, on "Chosen value not defined" and "TIMINGCHECK not supported"
   * - the cleaned SDF with both edges removed, and with the edges exchanged
     - Icarus is silent, and the testbench fails on the falling-edge delays
   * - fr_trng with ``build/sdf/fr_trng_CORNER.sdf``, both rings released for 20 ns
     - no SDF message, and both taps toggle
   * - ``capture.sdf`` and ``cond.sdf`` through the post step
     - the committed ``capture_clean.sdf`` and ``cond_clean.sdf``
   * - ``swapped.sdf``, ``missing_clk_to_q.sdf``, ``no_typical.sdf``, ``garbled.sdf``,
       ``truncated.sdf``, ``keyword_instance.sdf``, ``header_span.sdf``,
       ``cond_only.sdf``, an empty file, a missing file or arc list, a garbled arc
     - fail
   * - ``capture.sdf`` with INCREMENT, PATHPULSE, an edge on an IOPATH port, an escaped
       instance name or an unknown TIMESCALE
     - fail
   * - OpenSTA's delay 0.4996 ps and 0.5004 ps from the written value, on each side
     - pass and fail
   * - the writer on ``unknown_cell.v``, with ``unknown_port.sdc``, with a wrong top
       module, on a file that is no netlist and on a missing netlist
     - fail
   * - ``partial_bus.v``, and ``width_warning.v``, whose net is wider than its pin
     - the runner fails
