The self-timed rings
====================

fr_trng holds two self-timed rings of 16 stages with 8 tokens each. The custom ring is
built from the library's ring stages, and the reference ring from sg13g2_stdcell gates, so
that you can compare the two after extraction in the same block. Stage i of either ring is
a C-element that takes F from stage i - 1 and the inverse of R from stage i + 1, so
Q = C(F, not R).

.. list-table::
   :header-rows: 1

   * - Ring
     - Stages
     - Reset
     - Tap
   * - custom
     - fr_strss_1 at 0, 4, 8 and 12, fr_strsr_1 at 2, 6, 10 and 14, fr_strs_1 at the odd
       positions
     - ``ring_reset_b``
     - ``ring_tap``
   * - reference
     - OR2, A22OI and an inverter a stage, with a NAND2 in place of the inverter at 0, 4, 8
       and 12 and a NOR2 at 2, 6, 10 and 14
     - ``ref_reset_b``
     - ``ref_tap``

Each reference stage computes the majority of F, rb and Q, where rb = not R comes from the
stage's own sg13g2_inv_1:

.. code-block:: text

   u  = OR2(rb, Q)
   qb = A22OI(A1 = F, A2 = u, B1 = Q, B2 = rb)      = not(F.rb + F.Q + Q.rb)
   Q  = INV(qb), NAND2(qb, ref_reset_b) or NOR2(not ref_reset_b, qb)

Starting a ring
---------------

While its reset is low, a ring's even stages are forced to 1, 0, 1, 0 and so on. Each odd
stage then sees equal F and rb and settles to F, so the ring holds 1100 repeated: 8 tokens
and 8 bubbles in 16 stages. When the reset rises, the even stages fire at once, and the
ring runs freely. The ring bench holds both resets low for 1 ns. The two resets are
separate, so you can run either ring alone, and a ring that you do not use should stay in
reset, because a free-running ring draws current all the time.

Reading the taps
----------------

Stage 0 of each ring drives its tap through a sg13g2_inv_1 and a sg13g2_buf_1, so the tap
loads the ring by one minimum inverter input. The tap is the inverse of stage 0. A period
of the ring is four firings, in which every stage rises once and falls once, so every
stage and the tap toggle at the ring's frequency. Measure the frequency between rising
edges of a tap.

Frequencies after extraction
----------------------------

The ring bench (``benches/ring.sp``) releases both resets at 1 ns and times each tap over
16 periods after 32 periods of settling. It runs on the netlist that ``signoff extract``
writes for the routed block, with Magic's coupling capacitance, at the specification's
corners. ``ring_speedup`` is the custom frequency over the reference frequency.

.. list-table:: Ring bench in the clean-clone ``.ci/run`` of 2026-12-23 at 00:29 UTC after the re-sizing, beside the one of 2026-12-22 at 22:45 UTC before it
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - Limit
   * - custom ring, ``custom_mhz``
     - 1604.1 MHz
     - 2048.2 MHz
     - 995.6 MHz
     - 1283.3 MHz
     - at least 500 MHz (goal 2500 MHz at tt)
   * - reference ring, ``reference_mhz``
     - 998.0 MHz
     - 1007.6 MHz
     - 619.7 MHz
     - 625.7 MHz
     - at least 100 MHz
   * - speedup
     - 1.607
     - 2.033
     - 1.607
     - 2.051
     - at least 1.0 at tt (goal 2.0)

Every limit holds at its corners. Of the two stretch goals, the speedup of 2.0 is met and
the 2500 MHz is missed. The re-sizing of the ring stages (see below) made the custom ring
27.7 percent faster at tt and 28.9 percent faster at ss. The reference ring moved by under
1 percent, because the block was placed and routed again around the wider stages. Note
that the custom ring keeps its lead at ss, where both rings slow by about the same factor.

The bench's time step is capped at 10 ps. The same tt run capped at 1 ps gave 2055.2 MHz
for the custom ring and 1009.5 MHz for the reference ring after the re-sizing, so the
10 ps figures are 0.34 and 0.20 percent low (before the re-sizing, 0.25 and 0.20 percent).
The 1 ps run took 2215 s of CPU, against about 230 s at 10 ps.

One ring bench run took 230 s of ngspice analysis at tt and 211 s at ss, on one thread
each, in the clean-clone ``.ci/run`` of 2026-12-23 at 00:29 UTC after the re-sizing, whose
total was 614 s wall and 1734 s CPU (29 core-minutes). ``make check`` prints these times
after the sign-off run.

The extracted block holds about 6000 coupling capacitors. In a 1.5 ns tt run of the ring
bench deck with ngspice's ``acct`` option (2026-12-22, before the re-sizing), the default
sparse solver spent 81 percent of the run factoring the matrix, and KLU took the same run
from 77 s to 13 s of CPU, so the sign-off configuration selects KLU.

With the sampler
~~~~~~~~~~~~~~~~

The sampler (:doc:`block`) adds one sg13g2_inv_1 input to stage 8 of the custom ring, and
the block was placed and routed again with it. The figures below come from
``signoff run signoff/fickle_ring.toml -j 2`` of 2026-12-23 on that block, against the
clean-clone run above. The custom ring lost under 1 percent at both corners.

.. list-table:: Ring bench without and with the sampler
   :header-rows: 1

   * - Figure
     - tt without
     - tt with
     - ss without
     - ss with
   * - custom ring, ``custom_mhz``
     - 2048.2 MHz
     - 2031.5 MHz (-0.82 %)
     - 1283.3 MHz
     - 1272.6 MHz (-0.84 %)
   * - reference ring, ``reference_mhz``
     - 1007.6 MHz
     - 1010.4 MHz (+0.28 %)
     - 625.7 MHz
     - 627.6 MHz (+0.31 %)
   * - speedup
     - 2.033
     - 2.011 (-1.10 %)
     - 2.051
     - 2.028 (-1.14 %)

The stretch goal of a speedup of 2.0 is still met at both corners. The reference ring's
small gain comes from the new placement and routing, since nothing was added to it.

With the FIFO beside both rings, the block was placed and routed again. The FIFO is held in
reset during the ring bench. ``signoff run signoff/fickle_ring.toml`` of 2026-12-23 at
06:10 UTC gave 2039.2 MHz and 1277.6 MHz for the custom ring at tt and ss, 1008.9 MHz and
626.6 MHz for the reference ring, and a speedup of 2.021 at tt and 2.039 at ss, all within
0.4 percent of the figures with the sampler alone.

Settling after release
----------------------

.. figure:: ring_release.png
   :width: 100%

   Both taps at tt after release, and each ring's period in turn, after the re-sizing.
   Made by ``benches/studies/ring_waveforms.py`` from the ring bench deck of the
   ``signoff run`` of 2026-12-23.

The custom ring settles within two periods to an even 488 ps and keeps its tokens evenly
spaced, the longest of the 16 measured periods 1.000 times the shortest. The reference
ring wobbles by up to 3 percent over its first periods and is within 1.1 percent of 992 ps
from period 33 on. Before the re-sizing the custom ring never reached even spacing. After
about 16 periods it locked into a pattern of three periods of 571 ps and one of 782 ps, in
which the tokens travelled in groups, and its mean frequency fell from 1624.8 MHz over
periods 5 to 20 to 1604.1 MHz in the locked pattern (D7 in :doc:`design_review`). The
bench therefore waits 32 periods and measures 16, a multiple of that pattern's length, at
both corners.

Sizing the ring stages
----------------------

The ring stage drives the next stage's network gates, the previous stage's R inverter and
its own feedback gate, and its R inverter sits in every reverse path of the ring. The ring
sizing study (``benches/studies/ring_sizing.py``, report ``ring_sizing.txt``) rebuilds
fr_trng's custom ring from the extracted cell netlists, with each ring net's routed wire
capacitance from the block's SPEF, and scales the devices of each role (R inverter,
network, output stage) the same way in all three cells. It runs at tt and ss with the
ring bench's counts and a 10 ps step. The study ring reads 2.6 percent fast at tt and 3.6
percent at ss against the ring bench on the whole extracted block, whose ring nets carry
more coupling capacitance.

.. figure:: ring_sizing.png
   :width: 100%

   Study ring frequency against the output NMOS width and the R inverter width of
   fr_strs_1, at tt and ss. Made by ``benches/studies/ring_sizing.py`` from its runs of
   2026-12-22 (116 runs, 4334 s of CPU).

.. list-table:: Sizes of fr_strs_1 in the study (N / P in um, study ring)
   :header-rows: 1

   * - Sizes
     - R inverter
     - Network
     - Output
     - tt
     - ss
     - Sites s / r / ss
   * - before
     - 0.60 / 0.90
     - 0.73 / 1.01
     - 0.60 / 0.92
     - 1645.5 MHz (1.43)
     - 1031.5 MHz (1.42)
     - 11 / 14 / 14
   * - chosen and drawn
     - 1.525 / 2.28
     - 0.73 / 1.01
     - 1.44 / 2.21
     - 2193.4 MHz (1.00)
     - 1382.1 MHz (1.00)
     - 14 / 18 / 22
   * - best in the old cells
     - 0.665 / 1.00
     - 0.44 / 0.605
     - 0.60 / 0.92
     - 1755.3 MHz (1.00)
     - 1089.7 MHz (1.00)
     - 11 / 14 / 14

The number in parentheses is the mode, the longest over the shortest of the 16 measured
periods, so 1.00 means evenly spaced tokens. The chosen sizes give the highest ss
frequency of every point that keeps tt at least at its old value. The R inverter moves the
frequency most: widening it both shortens the reverse path and brings the ring out of the
grouped mode of D7. The set and reset stages take the same R inverter and network, and
output stages scaled by the same factor, with the set NMOS of fr_strss_1 scaled with its
output NMOS. :doc:`cells` gives the drawn widths. The three cells grow from 11, 14 and 14
sites to 14, 18 and 22 sites, and the 16 stages from 200 to 272 sites.

.. list-table:: Ring bench before and after the re-sizing (``signoff run`` of 2026-12-22 and 2026-12-23)
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - custom ring
     - 1604.1 MHz
     - 2048.2 MHz
     - 995.6 MHz
     - 1283.3 MHz
   * - speedup
     - 1.607
     - 2.033
     - 1.607
     - 2.051

The bench gains 27.7 percent at tt and 28.9 percent at ss, against the study ring's 33 and
34 percent, because the study kept the old routed wire loads while the wider stages
lengthen the ring nets. The Liberty estimate below, in the clean-clone ``.ci/run`` of each
state, sees 11.4 to 17.0 fF on a ring net after the re-sizing, against 7.7 to 12.3 fF
before.

Token count
-----------

``benches/studies/ring_tokens.py`` (report ``ring_tokens.txt``) runs the study ring with 4
to 12 tokens in 16 stages, each count loaded by its own arrangement of set and reset
stages, before and after the re-sizing.

.. figure:: ring_tokens.png
   :width: 100%

   Study ring frequency against token count at tt and ss, with the mode beside each
   point. Made by ``benches/studies/ring_tokens.py`` from its runs of 2026-12-22.

.. list-table:: Study ring frequency by token count (MHz, mode in parentheses)
   :header-rows: 1

   * - Tokens
     - Set and reset stages
     - tt, old sizes
     - ss, old sizes
     - tt, new sizes
     - ss, new sizes
   * - 4
     - 12
     - 1124.5 (1.16)
     - 693.7 (1.15)
     - 1227.8 (1.03)
     - 777.2 (1.04)
   * - 6
     - 10
     - 1711.5 (1.20)
     - 1052.7 (1.24)
     - 1880.2 (1.63)
     - 1189.8 (1.63)
   * - 8
     - 8
     - 1645.5 (1.43)
     - 1031.5 (1.42)
     - 2193.4 (1.00)
     - 1382.1 (1.00)
   * - 10
     - 10
     - 1241.4 (1.92)
     - 763.0 (1.85)
     - 1596.7 (1.60)
     - 1011.4 (1.68)
   * - 12
     - 12
     - 827.0 (1.06)
     - 515.6 (1.08)
     - 1063.0 (1.02)
     - 666.9 (1.01)

The block keeps 8 tokens. With the new sizes it is the fastest count at both corners, 16
percent ahead of 6 tokens, its tokens stay evenly spaced, and it needs the fewest set and
reset stages. With the old sizes 6 tokens were 4 percent faster at tt, as the schematic
runs of the plan found, but that lead goes with the narrow R inverter.

The variant stage
-----------------

A stage that brings its inner node X out as a second output lets the previous stage take
X as its inverted R input and drop its own R inverter. ``benches/studies/ring_variant.py``
(report ``ring_variant.txt``) builds plain, set and reset variants from the extracted
cells, loads every X net with the routed wire capacitance of the matching ring net, and
compares the ring with the fr_strs_1 ring of the same sizes.

.. list-table:: Variant ring against the fr_strs_1 ring (study ring, 2026-12-22)
   :header-rows: 1

   * - Sizes
     - Load on X
     - tt
     - ss
   * - old
     - routed wire
     - 1812.2 MHz (+10.1 %)
     - 1126.2 MHz (+9.2 %)
   * - old
     - 1 fF
     - 1849.5 MHz (+12.4 %)
     - 1149.9 MHz (+11.5 %)
   * - new
     - routed wire
     - 2126.4 MHz (-3.1 %)
     - 1342.2 MHz (-2.9 %)

The variant wins against the old, narrow R inverter, and loses to the re-sized stage,
whose wide R inverter does more for the reverse path than removing it does, because X is
driven through two series transistors. The variant is therefore not built. Its own sizes
were not swept.

A second estimate from Liberty
------------------------------

``python -m fickle_ring.ringestimate`` estimates the custom ring's frequency at tt by hand
from the project's tt Liberty, and ``make check`` compares it with the bench. Each ring
net's load is the Liberty capacitance of the input pins on it plus the net's routed wire
capacitance from the flow's SPEF (11.4 to 17.0 fF after the re-sizing). A stage fires when both its F and its R
have moved, so each firing takes the slower of the F-to-Q and R-to-Q arcs at that load,
with the input slews of the neighbouring stages' outputs. The R arc, which includes the
stage's inverter, is the slower one at every firing. The period is four mean firings.

.. list-table:: Estimate against the bench at tt, ``signoff run`` before and after the re-sizing, and with the sampler
   :header-rows: 1

   * - Sizes
     - Mean firing
     - Estimate
     - Bench
     - Bench over estimate
   * - before
     - 148.0 ps
     - 1688.6 MHz
     - 1604.1 MHz
     - 0.950
   * - after
     - 118.9 ps
     - 2102.1 MHz
     - 2048.2 MHz
     - 0.974
   * - after, with the sampler
     - 119.7 ps
     - 2088.0 MHz
     - 2031.5 MHz
     - 0.973

The estimate is 3 to 5 percent fast. Liberty times each arc with the other input long
settled, while in the ring F and R of a stage move close together, which is known to slow
a C-element, so an estimate from single arcs is expected to be fast. The comparison fails
outside 1 +- 0.25, so a factor of 2 either way is caught
(``tests/test_ringestimate.py``).

Choosing the reference stage
----------------------------

The comparison is fair only if the reference stage is the fastest that the kit's gates
allow. ``benches/studies/reference_forms.py`` builds the whole 16-stage reference ring in
seven forms, with set and reset stages, 2 fF on every ring net and the same tap, and
times it before layout. Its report is ``benches/studies/reference_forms.txt``.

.. list-table:: Reference ring forms before layout (run of 2026-12-22, 10 ps step)
   :header-rows: 1

   * - Form
     - tt
     - ss
     - Cells a stage
   * - a22oi_rq: A22OI(F, OR2(rb, Q), Q, rb), inverter (built)
     - 1044.7 MHz
     - 658.6 MHz
     - 4
   * - a22oi: A22OI(F, rb, Q, OR2(F, rb)), inverter
     - 980.0 MHz
     - 619.3 MHz
     - 4
   * - a22oi_fq: A22OI(rb, OR2(F, Q), Q, F), inverter
     - 950.8 MHz
     - 597.9 MHz
     - 4
   * - nand_o21ai: NAND2(NAND2(F, rb), O21AI(F, rb, Q))
     - 947.4 MHz
     - 598.9 MHz
     - 4
   * - majority: NAND3 of three NAND2
     - 933.0 MHz
     - 580.8 MHz
     - 5
   * - nand_o21ai_swap: as nand_o21ai, NAND2 inputs exchanged
     - 926.2 MHz
     - 588.8 MHz
     - 4
   * - nor_a21oi: NOR2(A21OI(F, rb, Q), NOR2(F, rb))
     - 877.2 MHz
     - 561.4 MHz
     - 4

The cell counts include the R inverter. The NAND-NAND majority is 11 percent slower than
the built form, and the NAND2 with O21AI form 9 percent slower.

Testing the reset state
-----------------------

The reset-state test simulates the block netlist ``block/fr_trng/fr_trng.v`` in Icarus
Verilog, with the library's models from ``verilog/`` and the kit's sg13g2_stdcell models.
It is a cocotb testbench (``tests/reset_state_bench.py``) that pytest runs through cocotb's
Python runner from ``tests/test_reset_state.py``. The netlist is compiled with
``-gspecify``, because the specify delays of the models are the ring's only delays, and
without them the ring is a zero-delay loop. No SDF is annotated, so each arc takes its
model's delay, which is the tt Liberty value at 23.4 fF.

Every input of fr_trng is driven from one table in ``fickle_ring/resetstate.py``.

.. list-table:: Inputs of the reset-state test
   :header-rows: 1

   * - Input
     - 0 to 10 ns
     - 10 to 94 ns
   * - ring_reset_b
     - 0
     - 1
   * - ref_reset_b
     - 0
     - 0
   * - sample_clk
     - 0
     - 0
   * - in_req
     - 0
     - 0
   * - out_ack
     - 0
     - 0

The reference ring stays in reset for the whole run, because the kit's models have zero
delays and a free reference ring would be a zero-delay loop. Before it simulates, the test
reads the block's ports through Yosys and fails if the table leaves out an input, so an
input added later (the FIFO's reset, for example) must be given a level in the table.
``sample_clk`` is held low, so the sampler never clocks in this test, and
:doc:`block` describes the sampler's own test.

The test requires the following:

* After 5 ns in reset, the custom ring holds 1100 repeated from stage 0. Stage i is 1 when
  i mod 4 is 0 or 1 and 0 when it is 2 or 3, and no stage is X or Z.
* No stage changes from then until the release at 10 ns.
* For 20 ns after the release, no stage is X or Z at any change of the ring.
* Every stage toggles at least 20 times in those 20 ns. That is 10 periods, or the
  specification's floor of 500 MHz, so a stuck ring fails.
* Every change in those 20 ns is a firing that the ring's logic allows, and the firing
  counts of any two stages differ by at most one.
* From 30 ns each stage in turn is held for 2 ns and then let go for 2 ns. Every change
  through the holds is again a firing that the logic allows, no stage is X or Z, and every
  stage fires at least twice in the 2 ns after each hold.

In a passing run every stage toggles 64 or 65 times in the first 20 ns after release, and
every stage fires 3 to 7 times after each hold (``make reset-state`` of 2026-12-23). Run the
test alone with ``make reset-state``, which takes about 1 s. ``make unit`` runs it with the
other tests, together with the failing cases below, each of which the testbench must fail.
Each case is a patch that the test applies to a copy of ``block/fr_trng/fr_trng.v``, so the
cases follow the block, and a case that no longer applies fails the test.

.. list-table:: Failing cases of the reset-state test
   :header-rows: 1

   * - Case
     - Fault
     - Failure
   * - ``tests/cases/reset_state/open_input.patch``
     - the F input of ring_9 is open
     - ring[9] is X in reset
   * - ``tests/cases/reset_state/closed_wrong.patch``
     - ring_0 takes F from ring_1 and R from ring_15
     - the ring stops after a few firings, ring[0] never toggles
   * - ``tests/cases/reset_state/undriven_input.patch``
     - an input fifo_reset_b that the table does not name
     - refused before simulation
   * - ``tests/cases/reset_state/skipped_stage.patch``
     - ring_0 takes F from ring_14, past ring_15
     - the ring locks up after ring[1] is held, and every stage fires fewer than 2 times in
       the 2 ns after it is let go
   * - ``tests/cases/reset_state/early_firing.patch``
     - ring_4 takes F from ring_2, past ring_3
     - ring[4] fires ahead of ring[3] while ring[3] is held
   * - the lost_token fault of ``signoff run``
     - ring_4 is a fr_strsr_1 reset stage instead of a fr_strss_1 set stage
     - ring[3] and ring[5] keep their unknown power-up values in reset

Checking the stage order
~~~~~~~~~~~~~~~~~~~~~~~~

The rule for a firing is read from the logic table of the three ring cells
(``cells/logic.toml``), with RESET_B and SET_B high. A stage changes Q only when F differs
from Q and R equals Q, and Q then takes F. The three cells must give the same rule, or the
test fails. The test replays every change of the ring from the release and judges each one
on its neighbours' levels just before that time step, so two neighbours that change
together fail. It follows that the firings of two neighbouring stages alternate. Stage
i + 1 fires only after stage i has fired, and stage i fires again only after stage i + 1
has followed it. A firing that breaks the rule is reported as ahead of the stage before
it, or as coming before the stage after it had followed.

With the models' fixed delays the ring runs in lockstep, the even stages together and then
the odd ones. In that mode a ring that skips a stage can fire in exactly the order of a
good ring, as skipped_stage does, because the skipped stage has always fired by the time it
would matter. The test therefore holds each stage in turn by forcing the Q pin of ring_0 to
ring_15 to its present level, which makes that stage slow. A good ring waits at the held
stage and restarts when it is let go, while a ring with a missing link fires out of turn or
locks up. The firing counts are not compared through the holds, because the tokens bunch
up behind a held stage. The test fails when fr_trng has no instance ring_0 to ring_15, or
when a held stage still changes.

Note that a stage that takes R from two stages on only waits longer than a good stage.
Such a ring still works, more slowly, and its firings stay within the rule. In trial runs of
2026-12-23 the test passed a ring in which ring_6 takes R from ring_8, and failed one in
which ring_12 takes R from ring_14 only because its firing counts drifted two apart.
