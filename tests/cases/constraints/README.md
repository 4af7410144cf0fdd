# Recorded ngspice output

Each `.out` file is what one ngspice session of `fickle_ring/constraints.py` printed for one
run, cut from its session log. The runs are of `cells/fr_detff_1.spice` at tt, at the fastest
slew pair, unless named otherwise.

| File | Run |
|---|---|
| reference.out | CLK rising, D long settled high |
| pass.out | setup_rising, D rising 16 ps before CLK |
| late.out | setup_rising, D rising 16 ps after CLK, so Q is late |
| failed_capture.out | setup_rising, D falling 16 ps after CLK, so Q stays high |
| glitch_pass.out, glitch_fail.out | extracted fr_c2r_1, A falling before RESET_B rises |
| no_vector.out | a measure of a node that the deck does not have |
| no_measure.out | pass.out with the vend lines removed |
| garbled.out | pass.out with the tq value replaced by -nan |
