Benches
=======

The benches are plain ngspice decks in ``benches/``. ``signoff run`` simulates them on the
extracted netlists at tt and ss and judges the figures that they print against the rows
of the specification. While you design, ``signoff sim signoff/fickle_ring.toml BENCH``
prints every figure of one bench without judging the rest of the library.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Bound
     - Corners
   * - ``balance.sp``
     - ``balance.ratio``, rise over fall time of fr_c2_1's Q, 20 to 80 percent, at 5, 20
       and 50 fF
     - 0.9 to 1.1
     - tt (ss as a stretch row)
   * - ``balance_c2_2.sp``
     - ``balance_c2_2.ratio``, the same for fr_c2_2
     - 0.9 to 1.1
     - tt (ss as a stretch row)
   * - ``hold.sp``
     - ``hold.droop_mv``, the largest movement of Q of any C-element holding either level
     - 100 mV at most
     - tt and ss
   * - ``ring.sp``
     - ``ring.custom_mhz``, ``ring.reference_mhz`` and ``ring.speedup`` of the extracted
       fr_trng (:doc:`ring`)
     - 500 MHz, 100 MHz and 1.0 at least
     - tt and ss (speedup at tt)
   * - ``sampler.sp``
     - ``sampler.mismatches``, the sample_clk edges of the extracted fr_trng at which
       ``random_bit`` misses the sampler's D or a rail (:doc:`block`)
     - 0 at most
     - tt and ss
   * - ``fifo.sp``
     - ``fifo.errors``, words of a fixed sequence lost, repeated or changed by the FIFO of
       the extracted fr_trng, and ``fifo.cycle_ps`` and ``fifo.latency_ps``, which no row
       bounds
     - 0 errors
     - tt and ss

Output balance
--------------

Both inputs of fr_c2_1 come from one pulse through two sg13g2_buf_1, so Q rises and falls
with them into the load ``cload``. The bench measures the second rising and falling edges,
after the first period has settled, and prints their ratio. ``balance_c2_2.sp`` is the same deck for fr_c2_2, whose output
stage is balanced the same way, and its rows are the project's own.

Hold state
----------

A C-element has no keeper, so its inner node X is held only by the feedback transistors
that Q drives. The hold bench brings each C-element of the library to each level, then
gives it disagreeing inputs at 4 ns and waits 20 us. It measures how far Q moves up and
down from 5 ns to the end, and ``benches/hold_droop.py`` prints the largest of these
movements as ``droop_mv``. A measurement that is missing or not a number stops the bench,
so a lost case never reads as zero. Every cell and level that the deck measures is taken
from the deck itself, so a cell added to the deck is judged at once.

A charge pulse on Q cannot show a cut feedback path, because the output inverter still
drives Q. Only leakage of the inner node shows it, and only while Q is high, which is why
the bench waits 20 us at each corner.

FIFO words
----------

The fifo bench passes twelve words through the FIFO of the extracted fr_trng (:doc:`block`)
while both rings stay in reset, so that only the FIFO moves. The words are 5, a, 0, f, 3,
c, 6, 9, 1, e, 4 and b in hex, with bit 0 on ``in_data[0]``. No two neighbours are equal,
and every bit rises and falls at least once. ``fifo_reset_b`` rises at 1 ns, and the
producer sends its first word at 1.5 ns.

The producer and the consumer are behavioural sources that answer at once. The producer
counts ``in_ack`` edges on two levels that take turns, so that each edge adds exactly 1.
Within about 50 ps of an ``in_ack`` edge it drives the next word on ``in_data`` and then
toggles ``in_req``, and it stops after twelve requests. The consumer copies ``out_req`` to
``out_ack``. The deck writes its waveforms to ``fifo.txt`` in its run folder, and
``benches/fifo_words.py`` judges them:

* Each word sent is read halfway between two ``in_req`` edges. If the producer did not
  send the start of the fixed sequence, or ``in_req`` turned back short of a rail, the
  bench stops with an error, because the fault is the bench's own.
* Each word received is read from ``out_data`` at the 50 percent crossing of every full
  swing of ``out_req``, which is where the consumer acknowledges. A bit that is not within
  10 percent of a rail makes the word changed.
* The words received are aligned with the fixed sequence at the fewest lost, repeated and
  changed words, and ``errors`` is their sum. An ``out_req`` edge that turns back short of
  a rail adds one error.
* When all twelve words arrived, ``cycle_ps`` is the mean time between ``out_req`` edges 4
  and 12, and ``latency_ps`` the time from the first ``in_req`` edge to the first
  ``out_req`` edge, into the empty FIFO.

A missing waveform file, a line that is cut off or holds something that is not a number,
and a missing column stop the bench, so a lost run never reads as zero errors.

.. list-table:: Test cases of ``fifo_words.py`` (``tests/test_fifo_words.py``)
   :header-rows: 1

   * - Case
     - Expected
   * - the twelve words in order
     - 0 errors, cycle and latency of the drawn waveform
   * - a word lost at the start, the middle or the end
     - 1 error, no cycle
   * - a word repeated at the start, the middle or the end
     - 1 error
   * - bit 0 or bit 3 of a word flipped, or a bit at half the supply
     - 1 error
   * - a word lost and another repeated, in either order
     - 2 errors
   * - a runt on ``out_req``
     - 1 error
   * - seven words sent and received
     - 5 errors
   * - the producer skips a word
     - stop
   * - a missing, empty, cut or garbled file, or one without ``out_req``, and no supply
       given
     - stop

Second check of the cycle
~~~~~~~~~~~~~~~~~~~~~~~~~

``make check`` compares ``fifo.cycle_ps`` at tt with a hand sum from the Liberty files,
through ``python -m fickle_ring.fifobudget --post-log``, and fails when the two differ by
more than 30 percent. In steady state a word passes two neighbouring stages i and i + 1
through the request chain of i and the F to Q arc of i + 1, and the next word can enter
stage i after the acknowledge chain of i + 1 and the R to Q arc of i. The hand sum is the
slowest such loop, averaged over a rising and a falling word. The registers are not in the
loop, and enter it only as the load of the C-element output. The delays come from the tt
Liberty files at the routed loads, as in the delay budget of :doc:`block`. The producer and
the consumer close shorter loops of their own, which the hand sum takes in as well.

A factor of 2 either way fails the check, and so do a cycle 31 percent off, a post log
that does not print ``cycle_ps`` exactly once as a positive number, a missing post log
or SPEF, and a FIFO net without parasitics (``tests/test_fifobudget.py``).

Results
-------

The figures come from ``signoff run signoff/fickle_ring.toml`` on 2026-12-23, with the
three C-elements of use case 4 in the library and fr_c2r_1 re-sized.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - balance ratio, 5 / 20 / 50 fF
     - 0.981 / 1.035 / 1.053
     - 0.928 / 0.963 / 0.976
   * - fr_c2_2 balance ratio, 5 / 20 / 50 fF
     - 0.925 / 1.015 / 1.070
     - 0.899 / 0.961 / 0.999
   * - hold droop over all eight C-elements, mV
     - 0.763
     - 0.233

The fifo bench figures come from the signoff run of ``make check`` on 2026-12-23, with the
block routed at 05:44 UTC that day.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - ``fifo.errors``
     - 0
     - 0
   * - ``fifo.cycle_ps``
     - 1025.15
     - 1643.11
   * - ``fifo.latency_ps``
     - 2532.8
     - 4050.32
   * - ngspice analysis time of the run
     - 62.2 s
     - 67.4 s

The bench caps its time step at 25 ps. Runs of the tt deck on the same block on 2026-12-23
with the cap at 5 ps and at 25 ps gave a cycle of 1013.99 ps in 161.0 s and 1025.25 ps in
71.8 s of ngspice analysis, so the cap costs 1.1 percent of the cycle and saves more than
half the time. A cap of 50 ps, tried on an earlier form of the producer, lengthened the
cycle by 4.7 percent.

The cut-feedback fault (``tests/faults/cut_feedback.patch``) removes the feedback pair of
fr_c2_1 from its schematic and its layout description alike, so the copy still passes
LVS. In that copy the hold bench gives 0.51 mV at tt and 1080 mV at ss, where Q collapses
to ground, so ``spec:hold_state`` fails at ss and the fault is caught.

Sampler
-------

The sampler bench runs the extracted fr_trng with the reference ring held in reset. It
releases the custom ring at 1 ns and drives ``sample_clk`` from 2 ns at 575 MHz with
50 ps ramps, for 64 edges that are judged and one more that closes the last bit. 575 MHz
is no simple fraction of the custom ring's frequency at either corner, so the phase at
which the edges meet the ring walks through the ring period. The deck writes three
waveforms with ``wrdata`` into its run folder: the flip-flop's D net
(``v(xdut.sample_d)``), ``sample_clk`` and ``random_bit``. The post step,
``python -m fickle_ring.sampler --edges 64``, judges them against the Liberty of the
corner that ``SIGNOFF_CORNER`` names, and prints ``mismatches`` and ``judged``.

The bench judges D, never the ring stage. D is stage 8 inverted and one inverter delay
later, so the stage's own edges are neither the level nor the timing that the flip-flop
sees.

.. list-table:: Judging rules
   :header-rows: 1

   * - Item
     - Rule
   * - edge
     - a 50 percent crossing of ``sample_clk``, with its 20 to 80 percent slew
   * - D crossing
     - a 50 percent crossing of D, with its own 20 to 80 percent slew
   * - D's level at an edge
     - the side of 50 percent that D is on at the edge
   * - window
     - from the setup before the edge to the hold after it: ``setup_rising`` and
       ``hold_rising`` at a rising edge, ``setup_falling`` and ``hold_falling`` at a
       falling one, ``rise_constraint`` for a rising D crossing and ``fall_constraint``
       for a falling one, interpolated at the crossing's slew and the edge's slew
   * - judged edge
     - no D crossing lies strictly inside the window, and none at the edge itself
   * - bit
     - ``random_bit`` 20 ps before the next edge's 50 percent crossing
   * - mismatch
     - a judged edge whose bit is on the other side of 50 percent from D's level, or any
       edge whose bit is more than 10 percent of the supply from both rails

A negative setup or hold counts as zero, so every window contains its edge. A negative
setup lets D move shortly after the edge and still be captured at its new level, where D's
level at the edge is the old one, so such an edge is left out rather than counted as a
miss. Table lookups between grid points are bilinear, and beyond the grid they are linear,
as in Liberty readers. In the sign-off run of :doc:`block` every slew lay inside the grid.

The post step exits non-zero, so the bench fails, when:

* fewer than half of the edges are judged, or the judged edges leave out a clock edge
  direction or a level of D
* the waveforms hold a count of edges other than ``--edges`` plus one
* an edge, or a D crossing near an edge, has no whole 20 to 80 percent ramp
* the waveform file is missing or empty, its columns are not the three named above (a
  deck that writes the ring stage is refused), or a row is short, not a number or out of
  time order
* ``SIGNOFF_CORNER`` or ``SIGNOFF_VDD`` is unset, there is no Liberty file for the corner,
  or its ``nom_voltage`` is not the corner's supply
* a setup or hold table of fr_detff_1's pin D is missing, related to another pin, or does
  not fill its index

``tests/test_sampler_post.py`` tests the post step on waveforms that it writes from
breakpoints, against ``tests/cases/sampler/windows.lib``, a Liberty file with flat
windows of unequal size for every clock edge and D edge. ``windows.lib`` has a negative
setup for D falling at a falling edge, so the clamping to the edge is tested too.

.. list-table:: Tests of the post step
   :header-rows: 1

   * - Test
     - Expected
   * - ``stretch.toml``, six judged edges written by hand, with a table of the
       expected verdict of each edge
     - 2 mismatches (a wrong bit and a bit off the rails) and 5 edges judged, which the
       test also works out from the crossing times alone
   * - ``post_wrong_edge.patch``, ``post_wrong_polarity.patch``,
       ``post_early_read.patch``, ``post_no_edge.patch`` and ``post_no_window.patch`` on a
       copy of the post step: D taken at the next edge, the bit expected inverted, the bit
       read just after the edge, no bit compared with D, no window applied
     - each changes the figures of ``stretch.toml`` or fails, so the test catches it
   * - a D crossing 1 ps inside and 1 ps outside the setup and the hold, for each clock
       edge and D edge, and one exactly at the edge
     - inside is not judged, outside is judged at the right level
   * - a bit at 0.119 V, 0.121 V, 1.079 V and 1.081 V with a 1.2 V supply
     - only 0.121 V and 1.079 V are off the rails
   * - 3 and 2 of 6 edges judged
     - 3 passes, 2 fails
   * - the cases of the list above, and a garbled Liberty file
     - fail

The figures of the sign-off run are in :doc:`block`. Each corner's run costs less than the
ring bench, because it simulates 57.7 ns against 95 ns. ``make check`` prints the
analysis time of both benches after the sign-off run.

Constraint bench
----------------

The constraint bench measures the setup and hold of fr_detff_1 at both CLK edges and the
release windows of RESET_B and SET_B on fr_c2r_1, fr_strsr_1 and fr_strss_1. It is not a
deck in ``benches/``, because every step of a search depends on the one before. Instead
``fickle_ring/constraints.py`` drives ngspice, and ``make constraints`` runs it on the
extracted netlists and writes ``build/constraints/constraints.json`` and
``reports/constraints.txt``. You can run it on the schematic of fr_detff_1 instead
with ``make constraints DETFF_NETLIST=cells/fr_detff_1.spice``.

A constraint is the offset between the 50 percent points of D and CLK at which the CLK to Q
delay has grown by 10 percent over its value with D long settled, as the kit characterises
its own flip-flops. An offset is positive when D is steady for longer, so a setup offset
puts D before CLK and a hold offset puts D after it. Either can be negative. A run in which
Q does not end within 10 percent of its rail is a failed capture and counts as beyond the
limit. The corners, the 50 percent delays, the 20 to 80 percent slews and the straight
ramps are those of the characteriser.

.. list-table:: fr_detff_1 runs
   :header-rows: 1

   * - Item
     - Value
   * - grid
     - the kit's CONSTRAINT_4x4, D slew (rows) by CLK slew (columns), 18.6, 516.36, 1263
       and 2507.4 ps each
   * - load on Q
     - 23.4 fF, the second load of the kit's delay grid, so that the CLK to Q delay
       compares with the kit's tables at that point
   * - state before the edge
     - a CLK edge of the opposite direction with a 50 ps slew, after which D is held for
       0.5 ns
   * - D long settled
     - D reaches its rail 0.5 ns before the CLK ramp starts
   * - time step
     - 13 ps, the characteriser's step for 23.4 fF

The reference delay moved by less than 0.5 ps when D settled anywhere from 0.3 ns to 2 ns
before the CLK ramp, which is why 0.5 ns is taken as long settled.

Each grid point has eight searches (setup and hold, two CLK edges, two D edges) and four
reference runs. They share one ngspice process, which runs in pipe mode and receives each
run as ``alter`` commands and a new ``tran``, so the kit's models load once a point. The
points of one corner are visited row by row in a snake order, so that every point follows
a neighbour whose values are known.

.. list-table:: Search rule
   :header-rows: 1

   * - Step
     - Rule
   * - start
     - the previous point's value, moved by the change between the same two columns one
       row up where that row exists
   * - first bracket
     - 16 ps either side of the start
   * - widening
     - while both ends pass, a new short end 32, 64, 128 ps and so on below the old one,
       and while both fail, a new long end as far above, at most six times
   * - bisection
     - six halvings, after which the passing end is the constraint
   * - failure
     - no bracket after six widenings, an end at the edge of the deck's window, a bracket
       that passes at the short end and fails at the long one, or a measurement that is
       missing, failed or not a number

A crossing measure that fails because Q never moved is read as a failed capture. Any
other failed or missing measure, or any ngspice error, stops the bench.

Release windows
~~~~~~~~~~~~~~~

A release window says how long a data input must be steady before and after the control
rises. Only a data edge whose order against the release decides Q is searched, and the
bench finds these edges in ``cells/logic.toml``. Both slews are 18.6 ps, because the ring
and the FIFO drive these pins with fast edges, so each window is one number.

.. list-table:: Racing edges
   :header-rows: 1

   * - Cell
     - Held inputs
     - Racing edges
     - Q if the data moves first
     - Q if the control rises first
   * - fr_c2r_1
     - A and B high
     - A falling, B falling
     - stays 0
     - rises
   * - fr_strsr_1
     - F high, R low
     - F falling, R rising
     - stays 0
     - rises
   * - fr_strss_1
     - F low, R high
     - F rising, R falling
     - stays 1
     - falls

The setup window (``non_seq_setup_rising``) is judged where Q must stand, and Q must stay
within 10 percent of its rail. The hold window (``non_seq_hold_rising``) is judged where Q
moves, and the control to Q delay may grow by at most 10 percent over its value with the
data long settled. The search rule is the one above, started at 0 ps.

Second simulation
~~~~~~~~~~~~~~~~~

After the searches the bench simulates one setup of fr_detff_1 and both windows of one
fr_c2r_1 edge again at tt, in a fresh batch ngspice run of a deck of their own. The setup
is the greater of the two CLK edges for D rising at the fastest slew pair. At the found
value the push-out or glitch must be at most 10 percent and more than 8 percent, and 30
percent inside it (less time for the data) the cell must fail. Otherwise the bench fails.

Constraint results
~~~~~~~~~~~~~~~~~~

The figures come from ``make constraints WORKERS=3`` on 2026-12-23, after fr_c2r_1 was
re-sized and fr_c2s_1 added, on the extracted netlists of every cell. ``reports/constraints.txt`` holds every table. The values below
are in ps.

.. list-table:: fr_detff_1 at the fastest and the slowest slew pair
   :header-rows: 1

   * - Constraint
     - tt, 18.6 ps
     - tt, 2507.4 ps
     - ss, 18.6 ps
     - ss, 2507.4 ps
   * - setup_rising, D rising
     - -33.0
     - 37.5
     - -51.0
     - 18.5
   * - setup_rising, D falling
     - 17.0
     - 334.5
     - 30.5
     - 413.5
   * - setup_falling, D rising
     - 22.5
     - 440.5
     - 44.5
     - 542.0
   * - setup_falling, D falling
     - -65.0
     - -51.5
     - -100.0
     - -77.0
   * - hold_rising, D rising
     - 77.0
     - 339.5
     - 132.0
     - 501.0
   * - hold_rising, D falling
     - 5.5
     - 38.5
     - 7.0
     - 93.5
   * - hold_falling, D rising
     - 10.5
     - 43.5
     - 10.5
     - 53.5
   * - hold_falling, D falling
     - 100.0
     - 448.5
     - 162.0
     - 609.5

The largest values sit at the slowest D slew with the fastest CLK: a setup of 784.5 ps
and a hold of 781.0 ps at tt (950.5 ps and 921.0 ps at ss). D drives the transmission
gates of both latches directly, with no input inverter to sharpen a slow edge, so a latch
can close on a partly switched level. At that point at tt, sg13g2_dfrbpq_1 needs 517 ps of
setup and -355 ps of hold for D rising, where fr_detff_1 needs 440.5 ps and 696.0 ps at
its rising CLK edge.

.. list-table:: Release windows
   :header-rows: 1

   * - Cell
     - Data edge
     - Control
     - Setup, tt
     - Hold, tt
     - Setup, ss
     - Hold, ss
   * - fr_c2r_1
     - A falling
     - RESET_B
     - -51.0
     - 86.0
     - -77.0
     - 136.0
   * - fr_c2r_1
     - B falling
     - RESET_B
     - -50.0
     - 84.0
     - -76.0
     - 132.0
   * - fr_strsr_1
     - F falling
     - RESET_B
     - -61.0
     - 84.0
     - -93.0
     - 132.0
   * - fr_strsr_1
     - R rising
     - RESET_B
     - -40.0
     - 63.0
     - -64.0
     - 102.0
   * - fr_strss_1
     - F rising
     - SET_B
     - 42.5
     - 19.0
     - 65.0
     - 31.0
   * - fr_strss_1
     - R falling
     - SET_B
     - 69.0
     - -6.5
     - 106.0
     - -3.5
   * - fr_c2s_1
     - A rising
     - SET_B
     - 20.5
     - 49.0
     - 30.0
     - 82.0
   * - fr_c2s_1
     - B rising
     - SET_B
     - 24.0
     - 45.0
     - 35.5
     - 76.0

A negative setup of a reset cell means that the data may still fall that long after
RESET_B has risen and Q stays low, because the release takes that long to reach the
inner node. fr_c2s_1 is released with A and B low, so Q falls on release, and a rising A
or B races it: the data must be steady about 20 ps before and 50 ps after SET_B rises at
tt.

.. list-table:: Second simulation at tt
   :header-rows: 1

   * - Constraint
     - Value
     - At the value
     - 30 percent inside
   * - fr_detff_1 setup_falling, D rising
     - 22.5 ps
     - push-out 9.66 %
     - push-out 17.75 %
   * - fr_c2r_1 non_seq_setup_rising, A falling
     - -51.0 ps
     - glitch 9.69 %
     - glitch 37.24 %
   * - fr_c2r_1 non_seq_hold_rising, A falling
     - 86.0 ps
     - push-out 9.32 %
     - failed capture

The run made 1277 ngspice runs for fr_detff_1 at tt and 1304 at ss, of which 189 and 216
widened a bracket. Its ngspice processes used 233.2 s of CPU at tt and 234.3 s at ss, 467.5
s (7.8 core-minutes) in all against a budget line of 8 core-minutes for the bench. The
release windows took under 3 s of CPU a cell and corner. A run on the schematic of
fr_detff_1 used 442 to 463 s, so the extracted netlist costs little more.
