Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan, each hunting one kind of failure (ordinary operation, limits and mode changes,
budgets). Their figures came from short ngspice runs on schematic approximations and from
the OpenROAD flow scripts. A second reading of the plan and the specification added the
cases S1 to S3, and a review of the parts changed after it added R12 to R16. A review of the
parts added for the clocked cell, the sampler, the FIFO bench and the views added R17 to R21. The plan was changed for every finding that held, and no limit of the
specification was eased.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With timing-driven placement on, global placement removes the handshake delay cells
       and the tap buffers, ports get buffers and tie cells are split, so the block no
       longer matches its source netlist.
     - serious
     - The block's config turns off every step that changes the netlist and marks every
       instance and net dont_touch before floorplan.
     - netlist comparison after each flow stage of fr_trng, which passes at every stage
       of the flow run of 2026-12-22 (:doc:`block`), with its failing cases in
       ``tests/cases/netcompare``
   * - R2
     - The ihp-sg13g2 platform ignores ADDITIONAL_LIBS, so every ``fr_`` instance would be a
       black box to OpenSTA without an error.
     - serious
     - The Liberty files enter as ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the
       flow stops when an ``fr_`` instance has no Liberty cell.
     - fr_trng takes ``lib/fickle_ring_tt.lib`` and ``lib/fickle_ring_ss.lib`` as
       ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and its floorplan step stops when an
       ``fr_`` instance has no Liberty cell; ``tests/test_block_liberty.py`` cuts fr_strs_1
       from a copy of the Liberty and requires the check to fail
   * - R3
     - As a plain cell the block fails the logic check, because its ring taps never settle.
     - minor
     - The block's cell entry takes the ring bench instead, with that reason.
     - ``signoff run`` of 2026-12-22: the logic and arcs checks note that the ring bench
       stands in for fr_trng, and the block's extracted netlist matches its schematic in
       the lvs check
   * - R4
     - Metal2 tracks (0.42 um pitch) and sites (0.48 um) disagree, so no pin can sit on a
       track at every placement.
     - minor
     - Pins are Metal1 shapes at least as large as the kit's smallest input pin
       (0.0938 um2), and the routed block proves access.
     - pin sizes in ``lef/``; the routed item of ``signoff run``, which passes for
       fr_trng with both cells (2026-12-22)
   * - R5
     - The routed block came after the characteriser, while sign-off needs a routed block
       as soon as a row cell exists.
     - minor
     - A first block with fr_c2_1, fr_strs_1 and kit cells is routed right after the first
       two cells.
     - fr_trng, routed right after the first two cells and before any timing view; the
       routed item of ``signoff run`` passes (2026-12-22)
   * - R6
     - One ngspice point costs 0.7 to 1.8 s, mostly model loading, so per-point runs bring
       CI to about 185 minutes on 2 cores.
     - serious
     - One ngspice process measures a whole table, and every CI stage prints its wall and
       CPU time.
     - stage times printed by ``.ci/run``; one ngspice process measures a whole table, and
       the characterise stage of a clean-clone CI run of 2026-12-22 took 191 s
       wall and 742 s CPU for five cells at both corners, the whole run 327 s wall and
       1033 s CPU (17 core-minutes)
   * - R7
     - The 16-stage, 8-token ring ran at 0.92 to 0.95 GHz at ss before layout parasitics,
       under the first floor of 1000 MHz.
     - serious
     - The floor is 500 MHz, the ring stages are sized for speed at ss, taps hang behind
       minimum inverters, and 6 against 8 tokens is studied.
     - ring bench of ``signoff run`` (2026-12-23): the extracted custom ring runs at
       1283.3 MHz at ss and 2048.2 MHz at tt after the re-sizing from the ring sizing
       study, against 995.6 MHz and 1604.1 MHz before it (:doc:`ring`)
   * - R8
     - Removing an acknowledge delay cannot fail the FIFO test, because the next register's
       data still changes long after its clock edge.
     - serious
     - The early-request fault removes a request delay instead.
     - the early_request fault of ``signoff run``: stage 2 takes its request past the
       delay, and the routed FIFO testbench fails at tt and ss with word 0 unknown through
       the model's setup check (:doc:`block`)
   * - R9
     - A ring set stage reset instead leaves its neighbours at their power-up values, so the
       ring holds 6, 8 or 10 tokens by chance.
     - serious
     - A reset-state test requires the pattern 1100 at every stage during reset and no
       unknown value after release, and the lost-token fault must fail it.
     - the reset-state test of fr_trng in Icarus (:doc:`ring`), which passes on the block
       netlist, and the lost_token fault, which it catches in ``signoff run --only faults``
       of 2026-12-22: ring[3] and ring[5] stay unknown in reset
   * - R10
     - The network's only odd-degree nodes are its two midpoints, so the output inverter
       needs a diffusion break, and fr_c2_1 cannot fit eight sites.
     - minor
     - fr_c2_1 takes nine sites. Note that nine sites are 16.33 um2, while the plan's
       17.01 um2 is a width of 4.5 um.
     - area of fr_c2_1: 9 sites, 16.33 um2 (lvs figure of ``signoff run``, 2026-12-22)
   * - R11
     - A charge pulse on Q disturbs the good C-element more than one with its feedback cut,
       so a pulse cannot find the cut.
     - serious
     - The hold bench holds each level for 20 us and prints the droop of Q, and the
       cut-feedback fault must fail it at ss.
     - hold bench and the cut_feedback fault of ``signoff run`` (2026-12-22): the good
       cells droop by at most 0.53 mV, the cut copy by 0.51 mV at tt and 1080 mV
       at ss, so the fault is caught at ss only (:doc:`benches`)
   * - S1
     - Icarus Verilog parses ``$setup`` and ``$hold`` but does not run them. A register
       whose data arrives 10 ps before its edge, inside a 40 ps setup window, still
       captures the new word and the notifier never toggles, so the FIFO testbench passes
       while the real register can fail.
     - serious
     - The fr_detff_1 model checks setup and hold procedurally, comparing ``$realtime``
       stamps of data and both clock edges, and drives Q unknown inside a window.
     - ``tests/test_icarus_timing.py`` shows Icarus 13 ignoring the checks, and
       ``tests/test_detff_model.py`` puts D just inside and just outside every window of
       both edges at the tt and ss windows
   * - S2
     - The FIFO runs in ngspice only through the ring bench, which moves no words, and its
       Icarus run uses typical delays. If the kit's delay cells slow by 1.6 and the
       register by 1.8 at ss, a request delay with margin at tt is short at ss.
     - serious
     - An ngspice bench passes differing words through the extracted FIFO at tt and ss,
       and the Icarus testbench runs with routed delays from both corners.
     - the fifo bench of ``signoff run`` (fifo.errors 0 at tt and ss) and
       ``tests/test_fifo_block.py``, 40 words at tt and ss with the routed SDF (:doc:`block`)
   * - S3
     - Resetting the two-phase FIFO after an odd number of words drops in_ack and out_req
       while in_req and out_ack stay high, so the consumer takes a word that was never sent
       and stage 1 captures stale data after release.
     - serious
     - The block guide states that producer and consumer reset with the FIFO and hold
       in_req and out_ack low until release, and the testbench resets after an odd number
       of words.
     - the FIFO testbench resets after 11 words at the minimum width of 2.8 ns; a
       behavioural FIFO that ignores the reset fails it (``tests/test_fifo.py``)
   * - R12
     - Lowering in_req before the FIFO reset is itself a two-phase request. From the
       all-high idle state the first C-element falls, the edge runs down the FIFO and the
       consumer sees a word that nobody sent. A reset released before the acknowledge
       delay has settled lets stage 2 fire again.
     - serious
     - in_req and out_ack go low only after ``fifo_reset_b`` falls and stay low until it
       rises, and the reset has a minimum width at ss.
     - the FIFO testbench, which lowers in_req and out_ack 0.5 ns after fifo_reset_b falls,
       resets after 11 words at the minimum width of 2.8 ns and fails on any unexplained
       in_ack or out_req edge (``tests/test_fifo_block.py``, tt and ss)
   * - R13
     - The plan's CI table summed 8-core wall minutes. Characterisation alone was 80
       core-minutes and the rest at least 43, so the budget of 120 core-minutes was
       already passed before the FIFO bench and the two-corner Icarus runs were counted.
     - serious
     - The budget is kept per stage in core-minutes and characterisation is trimmed first.
       CI does not fail on CPU time, because these machines are noisy, and the sum is read
       at every landing.
     - stage times printed by ``.ci/run``: 614 s wall and 1734 s CPU (29 core-minutes) in
       the clean-clone run of 2026-12-23 at 00:29 UTC, of which characterisation took 920 s
       and the ring bench 230 s at tt and 211 s at ss
   * - R14
     - Fixed tt setup and hold windows in the register model miss violations at ss, where
       the kit's flip-flop setup grows from 112 to 191 ps. An SDF entry that matches no
       path is only a warning in Icarus and leaves a delay cell at zero delay, so the clean
       FIFO behaves like the early-request fault.
     - serious
     - The register model takes its windows from each corner's Liberty. Icarus runs use
       ``-gspecify``, and any SDF warning fails the run. The reset-state test holds
       sample_clk still and the reference ring in reset.
     - the reset-state test (:doc:`ring`) compiles with ``-gspecify``, holds the reference
       ring in reset, holds sample_clk low and fails on any input of fr_trng that its drive
       table leaves out; it annotates no SDF (``make unit`` of 2026-12-23). The SDF check
       is ``tests/test_sdf.py`` (:doc:`block`), in which one delay cell's simulated delay
       equals its SDF value rounded to the kit's 10 ps (``make unit`` of 2026-12-23). The
       fr_detff_1 model takes its windows from the ss Liberty with ``FR_CORNER_SS``, and the
       early_request fault fails the routed FIFO testbench at both corners
   * - R15
     - A committed CDL view that no rebuild compares can keep an old width after a
       re-size, and a user's KLayout LVS then fails.
     - serious
     - A ``[[rebuilt]]`` entry compares the CDL view, and a test checks the CDL writer
       against the schematics.
     - rebuilt item of ``signoff run`` and ``tests/test_cdl.py`` (clean-clone run of
       2026-12-22 at 22:45 UTC)
   * - R16
     - A variant ring stage without set and reset stages of its own gives a ring with no
       tokens, and its 12 percent gain was measured with only 1 fF on a node driven
       through two series transistors.
     - serious if built
     - The variant is studied as a family of plain, set and reset stages with the routed
       wire load on X at both corners, and built only if it is ahead at both.
     - ring variant study of 2026-12-22 (:doc:`ring`): ahead of the old stage by 10.1
       percent at tt and 9.2 percent at ss with the wire load, behind the re-sized stage
       by 3.1 and 2.9 percent, so it is not built

   * - R17
     - Icarus misreads OpenSTA's SDF of a double-edge flip-flop. Both CLK-to-Q lines come
       out as plain ``IOPATH CLK Q``, so the falling edge runs with the rising edge's delay
       and no message. The default ``(min::max)`` triple is skipped silently, and a
       TIMINGCHECK block warns once for every fr_detff_1.
     - serious
     - The SDF is written with the typical value and the CLK-to-Q lines with their edges.
       TIMINGCHECK blocks are left out, because the model takes its windows from the
       Liberty. Icarus runs with ``-gspecify -ginterconnect`` and every other SDF warning
       fails the run.
     - ``tests/test_sdf.py`` (:doc:`block`): the CLK-to-Q delays of fr_detff_1 in Icarus
       equal the Liberty values at both CLK edges, at tt and ss, OpenSTA's raw SDF fails
       the runner, and the routed fr_trng runs with its cleaned SDF at both corners
       without an SDF message (``make unit`` of 2026-12-23). OpenSTA 3.1.0 still writes
       both CLK-to-Q arcs of fr_detff_1 as ``IOPATH CLK Q``. The FIFO testbench runs the
       routed block with the cleaned SDF at tt and ss
   * - R18
     - A sampler check that judges the ring stage fails a good sampler. D is the stage
       through an inverter, and it moves 34 ps (tt) to 55 ps (ss) after the stage, so
       about 14 percent of the counted edges at ss would fall inside the real setup window.
     - serious
     - sampler.mismatches judges the level and steadiness of the flip-flop's D net, with
       that corner's Liberty setup and hold at the measured slews, and reads random_bit
       just before the next edge.
     - the sampler bench and the tests of its post step (:doc:`benches`): 0 mismatches,
       44 of 64 edges judged at tt and 46 at ss (``signoff run`` of 2026-12-23)
   * - R19
     - The constraint bench did not fit the CI budget. 256 fr_detff_1 searches of about 12
       runs and 1024 release-window searches add 50 to 60 core-minutes.
     - serious
     - Release windows only for the data edge that races, at the fastest slew pair.
       fr_detff_1 searches start from the neighbouring grid point with a narrow bracket,
       and the searches of one grid point share one ngspice process. The bench has a
       budget of 8 core-minutes.
     - the constraint bench's stage line in ``.ci/run``: 467.5 s of ngspice CPU for both
       corners in ``make constraints`` on 2026-12-23
   * - R20
     - A 10 percent push-out cannot define a release window where Q must not move (fr_c2r_1
       with A and B high and B falling before RESET_B rises), and a rising data edge does
       not race at all.
     - minor
     - A glitch bound where Q must stand, the push-out of the control-to-Q delay where Q
       moves, racing edges only, and one point compared with a second simulation.
     - ``tests/test_constraints.py`` and the second simulations of ``make constraints``
       (fr_c2r_1 A: glitch 9.31 percent at the window, 34.05 percent 30 percent inside)
   * - R21
     - Net labels that let the kit's KLayout deck pair the midpoints of fr_c2r_1 stop the
       LEF writer, which took every Metal1 label as a pin.
     - minor
     - The LEF writer takes the pins from the schematic's port list, and every other label
       must name a net of the schematic.
     - ``tests/test_lef.py``, with a misspelt label and a net label on a pin's Metal1

Found in a user's flow
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The kit's KLayout LVS deck, run with its default options, failed fr_c2r_1. It paired
       the network midpoints from an ambiguous group (``$4`` with ``M1``) and then found
       devices that did not match, while Magic and netgen matched the same cell. The CDL
       test ran the deck on fr_c2_1 only.
     - serious
     - Every C-element core labels its midpoints m1, m2, n1 and n2 on their Metal1 jumpers,
       as the schematics name them. The labels are not ports.
     - ``tests/test_cdl.py`` runs the deck on every cell with its default options, and a
       copy of the CDL with the gate of one fr_c2r_1 device moved from B to A must fail
   * - U2
     - The LEF gave no antenna data, so OpenROAD's check_antennas counted no gate behind an
       ``fr_`` pin and passed any wire that ended on one.
     - serious
     - The LEF writer adds ANTENNAGATEAREA to every input and ANTENNADIFFAREA to every
       output, computed from the layout (:doc:`views`).
     - ``tests/test_lef.py``, by hand sums on fr_c2_1 and against the kit's own LEF on four
       kit cells; lef and rebuilt items of ``signoff run``
   * - U3
     - The block flow skipped antenna repair and nothing checked antennas on fr_trng.
     - serious
     - The block flow runs check_antennas after routing and fails on any violation
       (:doc:`block`).
     - the antenna check of the block flow, which passed on the routed fr_trng, and
       ``tests/test_block_antenna.py`` with a gate area 1000 times smaller and a long
       Metal1 wire planted in copies

Found while drawing and simulating
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - No.
     - Case
     - Severity
     - Fix
   * - D1
     - Magic 8.3.629 kept only part of the second MASKHINTS_PSD rectangle in fr_strs_1, and
       abutted rows then failed pSD.b (95 places) in the abutment check.
     - serious
     - A KLayout step merges the template's bands after Magic (see :doc:`template`).
   * - D2
     - The sign-off stretch row c2_area_goal measures fr_c2_1 over the GDS bounding box,
       which includes the NWell's 0.24 um overhang and half of each rail, and reports
       21.07 um2 against the cell's 16.33 um2.
     - minor
     - None in the design. The row is a stretch row and gates nothing, and the area of
       record is the boundary area that the lvs check reports.
   * - D3
     - The first output inverter of fr_c2_1 (0.60 / 0.92) gave a rise time up to 1.27
       times the fall time at tt, and the PMOS cannot grow past 0.92 um in nine sites.
     - serious
     - The NMOS was narrowed to 0.50 um, which costs 16 ps of fall delay at 23.4 fF and
       no area (:doc:`cells`).
   * - D4
     - The cut-feedback fault cannot tie the feedback gates to the rails, because the
       nine-site layout has no room for the straps.
     - minor
     - The fault removes the feedback pair from both views instead. Only the off-state
       leakage of the pair between the two midpoints is lost, and the inner node still
       floats while the inputs disagree.
   * - D5
     - An active-low set cannot pull the inner node low with two transistors, because
       only a PMOS conducts while SET_B is low.
     - minor
     - fr_strss_1 sets Q instead, with a NAND of X and SET_B as its output stage, and its
       output devices are wider to keep the ring delays (:doc:`cells`).
   * - D6
     - The reset and set devices leave no free Metal1 track across the C-element core.
     - minor
     - The three cells cross it with short Metal2 jumpers, which the LEF covers as
       obstructions; fr_trng still routes with every pin reached (routed item,
       2026-12-22).
   * - D7
     - After release the extracted custom ring never settles to evenly spaced tokens.
       After about 16 periods it locks into groups of tokens, three short periods and one
       long one, and its mean frequency falls by 1.3 percent on the way, so a bench that
       times the first periods reads high.
     - serious
     - The ring bench waits 32 periods and measures 16, a multiple of the pattern. The
       ring sizing study found that a wider R inverter keeps the tokens evenly spaced, and
       the ring stages were re-sized to it. The re-sized ring settles within two periods,
       with its longest period 1.000 times its shortest at tt (ring bench deck of
       2026-12-23, :doc:`ring`).
   * - D8
     - fr_detff_1 takes D through transmission gates with no input inverter. With a slow D
       its setup and hold windows grow to about a nanosecond (784.5 ps setup and 781.0 ps
       hold at tt with D at 2.51 ns), its D capacitance is 6.5 fF against 1.4 fF for
       sg13g2_dfrbpq_1, and D reaches no gate, so the block's antenna check found no
       antenna model on it.
     - minor
     - None in the cell, which keeps 26 transistors and 22 sites. The sampler drives D from
       a kit inverter with a fast edge, where setup plus hold is under 50 ps at tt. The LEF gives D
       its diffusion area, and the antenna check accepts an input that carries
       ANTENNADIFFAREA alone, with a test that removing it fails (:doc:`block`).
   * - D9
     - fr_detff_1's CLK to Q is 335 ps (rising edge) and 363 ps (falling edge) at 96.6 ps
       and 23.4 fF, 1.3 to 1.4 times the kit's sg13g2_dfrbpq_1 and its latch and mux form.
     - minor
     - None yet. The edge passes two clock inverters and a mux transmission gate of
       0.42 / 0.60 um before the output inverter, and no sizing study of the path has been
       run (``benches/studies/detff_compare.txt``).
   * - D10
     - The characteriser's step of a tenth of an estimated output edge was 137.5 ps at
       300 fF, while the ring stages switch that load in about 500 ps. Delays in the 300 fF
       column were up to 4 percent off a run with an eighth of the step, and energy
       integrals far more: fr_strsr_1's F rise_power at 329.4 ps and 300 fF read 1.04 fJ
       against 16.0 fJ, which is the low point that finding R27 names.
     - serious
     - The step is at most 50 ps, which keeps the 300 fF column within 1 percent of the
       finer run in delay and 2 percent in energy (``tests/test_trim.py``, heavy-load test).
   * - D11
     - At 1 fF the input ramps of 1.263 ns and 2.507 ns began before the last walk edge of
       the deck had ended, because the walk's edges were one settling time apart. The
       energy of those points took in part of the walk edge (fr_detff_1's D energy read
       25.2 fJ at 2.51 ns against 3.1 fJ), while delays moved by under 1 ps.
     - serious
     - The walk is timed edge by edge and the measured ramp starts 0.3 ns after the last
       walk edge has ended (``tests/test_trim.py``, walk tests).
   * - D12
     - Where several side states allow an arc, the transition table took the transition of
       the state with the longest delay. States whose delays tie within a picosecond can
       differ by half in their transition (fr_strss_1's SET_B to Q rise at 300 fF: 2.89 ns
       and 4.44 ns), so the table jumped between states with the simulator's step.
     - minor
     - The transition table takes the longest transition over the side states, and the
       delay table the longest delay (``tests/test_characterise.py``, worst side state;
       arcs item of ``signoff run``).
   * - D13
     - fr_c2r_1 re-sized to fr_c2_1's delays needs 12.04 sites with its reset devices
       0.12 um from the left edge.
     - minor
     - The reset devices start 0.105 um from the edge, so that two such edges side by
       side keep the 0.21 um Activ space, and the cell takes 12 sites (abutment item of
       ``signoff run``).
   * - D14
     - The static C-elements miss the goal of 0.6 of their kit forms' delay at the middle
       grid point. The kit forms rise through two fast gates, as fast as a C-element's two
       series devices and output inverter, and fr_c2_2 and fr_c2s_1 also miss the area
       goal (``reports/kit_compare_tt.txt``).
     - minor
     - None yet. The misses stand in ``signoff/pending`` with their ratios.
   * - D15
     - The block guide let the producer move ``in_data`` and ``in_req`` together at any
       slew. Its budget assumes 20 ps edges, and slower ones can give stage 0 a wrong word.
     - serious
     - The guide allows it only on such edges (:doc:`block`).
