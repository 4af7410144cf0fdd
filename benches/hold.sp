* Hold state of every C-element, droop of Q over 20 us
* Each cell is brought to a level, then given disagreeing inputs at 4 ns, the last input
* edge. The drift of Q is measured from 5 ns to the end, in mV, up and down.

vdd vdd 0 {vdd}
vss vss 0 0

* high: both inputs rise at 1 ns, one falls at 4 ns
vboth_up both_up 0 pwl(0 0 1n 0 1.05n {vdd})
vone_down one_down 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
* low: both inputs fall at 1 ns, one rises at 4 ns
vboth_down both_down 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vone_up one_up 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})
* inverses for the R inputs of the ring stages
vboth_up_b both_up_b 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vboth_down_b both_down_b 0 pwl(0 0 1n 0 1.05n {vdd})

* fr_c2_1, Q = C(A, B)
xc2_high one_down both_up q_c2_high vdd vss fr_c2_1
xc2_low one_up both_down q_c2_low vdd vss fr_c2_1

* fr_strs_1, Q = C(F, not R)
xstrs_high one_down both_up_b q_strs_high vdd vss fr_strs_1
xstrs_low one_up both_down_b q_strs_low vdd vss fr_strs_1

* fr_c2r_1, fr_strsr_1 and fr_strss_1, control inactive
xc2r_high one_down both_up vdd q_c2r_high vdd vss fr_c2r_1
xc2r_low one_up both_down vdd q_c2r_low vdd vss fr_c2r_1
xstrsr_high one_down both_up_b vdd q_strsr_high vdd vss fr_strsr_1
xstrsr_low one_up both_down_b vdd q_strsr_low vdd vss fr_strsr_1
xstrss_high one_down both_up_b vdd q_strss_high vdd vss fr_strss_1
xstrss_low one_up both_down_b vdd q_strss_low vdd vss fr_strss_1

* fr_c2_2 and fr_c2s_1 as fr_c2_1, SET_B inactive
xc2x2_high one_down both_up q_c2x2_high vdd vss fr_c2_2
xc2x2_low one_up both_down q_c2x2_low vdd vss fr_c2_2
xc2s_high one_down both_up vdd q_c2s_high vdd vss fr_c2s_1
xc2s_low one_up both_down vdd q_c2s_low vdd vss fr_c2s_1

* fr_c3_1, Q = C(A, B, C), two inputs steady and one moved last
xc3_high one_down both_up both_up q_c3_high vdd vss fr_c3_1
xc3_low one_up both_down both_down q_c3_low vdd vss fr_c3_1

.tran 1n 20.005u 0 50n

.meas tran start_c2_high find v(q_c2_high) at=5n
.meas tran least_c2_high min v(q_c2_high) from=5n to=20.005u
.meas tran most_c2_high max v(q_c2_high) from=5n to=20.005u
.meas tran up_c2_high param='1000 * (most_c2_high - start_c2_high)'
.meas tran down_c2_high param='1000 * (start_c2_high - least_c2_high)'

.meas tran start_c2_low find v(q_c2_low) at=5n
.meas tran least_c2_low min v(q_c2_low) from=5n to=20.005u
.meas tran most_c2_low max v(q_c2_low) from=5n to=20.005u
.meas tran up_c2_low param='1000 * (most_c2_low - start_c2_low)'
.meas tran down_c2_low param='1000 * (start_c2_low - least_c2_low)'

.meas tran start_strs_high find v(q_strs_high) at=5n
.meas tran least_strs_high min v(q_strs_high) from=5n to=20.005u
.meas tran most_strs_high max v(q_strs_high) from=5n to=20.005u
.meas tran up_strs_high param='1000 * (most_strs_high - start_strs_high)'
.meas tran down_strs_high param='1000 * (start_strs_high - least_strs_high)'

.meas tran start_strs_low find v(q_strs_low) at=5n
.meas tran least_strs_low min v(q_strs_low) from=5n to=20.005u
.meas tran most_strs_low max v(q_strs_low) from=5n to=20.005u
.meas tran up_strs_low param='1000 * (most_strs_low - start_strs_low)'
.meas tran down_strs_low param='1000 * (start_strs_low - least_strs_low)'
.meas tran start_c2r_high find v(q_c2r_high) at=5n
.meas tran least_c2r_high min v(q_c2r_high) from=5n to=20.005u
.meas tran most_c2r_high max v(q_c2r_high) from=5n to=20.005u
.meas tran up_c2r_high param='1000 * (most_c2r_high - start_c2r_high)'
.meas tran down_c2r_high param='1000 * (start_c2r_high - least_c2r_high)'

.meas tran start_c2r_low find v(q_c2r_low) at=5n
.meas tran least_c2r_low min v(q_c2r_low) from=5n to=20.005u
.meas tran most_c2r_low max v(q_c2r_low) from=5n to=20.005u
.meas tran up_c2r_low param='1000 * (most_c2r_low - start_c2r_low)'
.meas tran down_c2r_low param='1000 * (start_c2r_low - least_c2r_low)'

.meas tran start_strsr_high find v(q_strsr_high) at=5n
.meas tran least_strsr_high min v(q_strsr_high) from=5n to=20.005u
.meas tran most_strsr_high max v(q_strsr_high) from=5n to=20.005u
.meas tran up_strsr_high param='1000 * (most_strsr_high - start_strsr_high)'
.meas tran down_strsr_high param='1000 * (start_strsr_high - least_strsr_high)'

.meas tran start_strsr_low find v(q_strsr_low) at=5n
.meas tran least_strsr_low min v(q_strsr_low) from=5n to=20.005u
.meas tran most_strsr_low max v(q_strsr_low) from=5n to=20.005u
.meas tran up_strsr_low param='1000 * (most_strsr_low - start_strsr_low)'
.meas tran down_strsr_low param='1000 * (start_strsr_low - least_strsr_low)'

.meas tran start_strss_high find v(q_strss_high) at=5n
.meas tran least_strss_high min v(q_strss_high) from=5n to=20.005u
.meas tran most_strss_high max v(q_strss_high) from=5n to=20.005u
.meas tran up_strss_high param='1000 * (most_strss_high - start_strss_high)'
.meas tran down_strss_high param='1000 * (start_strss_high - least_strss_high)'

.meas tran start_strss_low find v(q_strss_low) at=5n
.meas tran least_strss_low min v(q_strss_low) from=5n to=20.005u
.meas tran most_strss_low max v(q_strss_low) from=5n to=20.005u
.meas tran up_strss_low param='1000 * (most_strss_low - start_strss_low)'
.meas tran down_strss_low param='1000 * (start_strss_low - least_strss_low)'
.meas tran start_c2x2_high find v(q_c2x2_high) at=5n
.meas tran least_c2x2_high min v(q_c2x2_high) from=5n to=20.005u
.meas tran most_c2x2_high max v(q_c2x2_high) from=5n to=20.005u
.meas tran up_c2x2_high param='1000 * (most_c2x2_high - start_c2x2_high)'
.meas tran down_c2x2_high param='1000 * (start_c2x2_high - least_c2x2_high)'

.meas tran start_c2x2_low find v(q_c2x2_low) at=5n
.meas tran least_c2x2_low min v(q_c2x2_low) from=5n to=20.005u
.meas tran most_c2x2_low max v(q_c2x2_low) from=5n to=20.005u
.meas tran up_c2x2_low param='1000 * (most_c2x2_low - start_c2x2_low)'
.meas tran down_c2x2_low param='1000 * (start_c2x2_low - least_c2x2_low)'

.meas tran start_c2s_high find v(q_c2s_high) at=5n
.meas tran least_c2s_high min v(q_c2s_high) from=5n to=20.005u
.meas tran most_c2s_high max v(q_c2s_high) from=5n to=20.005u
.meas tran up_c2s_high param='1000 * (most_c2s_high - start_c2s_high)'
.meas tran down_c2s_high param='1000 * (start_c2s_high - least_c2s_high)'

.meas tran start_c2s_low find v(q_c2s_low) at=5n
.meas tran least_c2s_low min v(q_c2s_low) from=5n to=20.005u
.meas tran most_c2s_low max v(q_c2s_low) from=5n to=20.005u
.meas tran up_c2s_low param='1000 * (most_c2s_low - start_c2s_low)'
.meas tran down_c2s_low param='1000 * (start_c2s_low - least_c2s_low)'

.meas tran start_c3_high find v(q_c3_high) at=5n
.meas tran least_c3_high min v(q_c3_high) from=5n to=20.005u
.meas tran most_c3_high max v(q_c3_high) from=5n to=20.005u
.meas tran up_c3_high param='1000 * (most_c3_high - start_c3_high)'
.meas tran down_c3_high param='1000 * (start_c3_high - least_c3_high)'

.meas tran start_c3_low find v(q_c3_low) at=5n
.meas tran least_c3_low min v(q_c3_low) from=5n to=20.005u
.meas tran most_c3_low max v(q_c3_low) from=5n to=20.005u
.meas tran up_c3_low param='1000 * (most_c3_low - start_c3_low)'
.meas tran down_c3_low param='1000 * (start_c3_low - least_c3_low)'
.end
