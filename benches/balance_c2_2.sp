* fr_c2_2 output balance, rise over fall time of Q
* Both inputs come from one pulse through kit buffers, so Q rises and falls with them.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
xdrive_a a in vdd vss sg13g2_buf_1
xdrive_b b in vdd vss sg13g2_buf_1
xdut a b q vdd vss fr_c2_2
cload q 0 {cload}

.tran 1p 22n

* second edges, after the first period has settled
.meas tran rise_time trig v(q) val={0.2 * vdd} rise=2 targ v(q) val={0.8 * vdd} rise=2
.meas tran fall_time trig v(q) val={0.8 * vdd} fall=2 targ v(q) val={0.2 * vdd} fall=2
.meas tran ratio param='rise_time / fall_time'
.end
