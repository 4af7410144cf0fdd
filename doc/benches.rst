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
   * - ``hold.sp``
     - ``hold.droop_mv``, the largest movement of Q of any C-element holding either level
     - 100 mV at most
     - tt and ss
   * - ``ring.sp``
     - ``ring.custom_mhz``, ``ring.reference_mhz`` and ``ring.speedup`` of the extracted
       fr_trng (:doc:`ring`)
     - 500 MHz, 100 MHz and 1.0 at least
     - tt and ss (speedup at tt)

Output balance
--------------

Both inputs of fr_c2_1 come from one pulse through two sg13g2_buf_1, so Q rises and falls
with them into the load ``cload``. The bench measures the second rising and falling edges,
after the first period has settled, and prints their ratio.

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

Results
-------

The figures come from ``signoff run signoff/fickle_ring.toml`` on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - balance ratio, 5 / 20 / 50 fF
     - 0.981 / 1.035 / 1.053
     - 0.928 / 0.963 / 0.976
   * - hold droop over all five C-elements, mV
     - 0.534
     - 0.341

The cut-feedback fault (``tests/faults/cut_feedback.patch``) removes the feedback pair of
fr_c2_1 from its schematic and its layout description alike, so the copy still passes
LVS. In that copy the hold bench gives 0.51 mV at tt and 1080 mV at ss, where Q collapses
to ground, so ``spec:hold_state`` fails at ss and the fault is caught.
