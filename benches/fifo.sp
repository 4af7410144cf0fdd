* fr_trng FIFO passing twelve words

vdd vdd 0 {vdd}
vss vss 0 0

* rings held in reset, so that only the FIFO moves
vring_reset ring_reset_b 0 0
vref_reset ref_reset_b 0 0
vsample_clk sample_clk 0 0

* FIFO reset, released before the producer starts
vfifo_reset fifo_reset_b 0 pwl(0 0 1n 0 1.02n {vdd})
vstart start 0 pwl(0 0 1.5n 0 1.52n 1)

* count acknowledged words
* Two levels take turns. While in_ack is high count_high moves to count_low + 1, and while it
* is low count_low moves to count_high + 1. Each one settles on a level that is not moving,
* so every in_ack edge adds exactly 1 within about 50 ps and no error builds up. Until the
* producer starts, count_high is held at 0, so that the operating point has no floating node.
bcount_high 0 count_high i = v(start) < 0.5 ? -0.05 * v(count_high)
+ : (v(in_ack) > {vdd / 2} ? 0.05 * (v(count_low) + 1 - v(count_high)) : 0)
bcount_low 0 count_low i = v(in_ack) > {vdd / 2} ? 0 : 0.05 * (v(count_high) + 1 - v(count_low))
ccount_high count_high 0 1p
ccount_low count_low 0 1p
bsent sent 0 v = max(v(count_high), v(count_low)) - 1

* producer: next word on in_data, then its request, at once
* Word k goes out when the count passes k - 0.6 and its request follows at k - 0.4, both
* inside the in_ack edge. The request level is the parity of the requests made, twelve at most.
bin_data_0 in_data_0 0 v = {vdd} * pwl(v(sent),
+ -10, 1, 0.35, 1, 0.45, 0, 1.35, 0, 1.45, 0, 2.35, 0, 2.45, 1, 3.35, 1, 3.45, 1, 4.35, 1, 4.45, 0, 5.35, 0, 5.45, 0, 6.35, 0, 6.45, 1, 7.35, 1, 7.45, 1, 8.35, 1, 8.45, 0, 9.35, 0, 9.45, 0, 10.35, 0, 10.45, 1, 30, 1)
bin_data_1 in_data_1 0 v = {vdd} * pwl(v(sent),
+ -10, 0, 0.35, 0, 0.45, 1, 1.35, 1, 1.45, 0, 2.35, 0, 2.45, 1, 3.35, 1, 3.45, 1, 4.35, 1, 4.45, 0, 5.35, 0, 5.45, 1, 6.35, 1, 6.45, 0, 7.35, 0, 7.45, 0, 8.35, 0, 8.45, 1, 9.35, 1, 9.45, 0, 10.35, 0, 10.45, 1, 30, 1)
bin_data_2 in_data_2 0 v = {vdd} * pwl(v(sent),
+ -10, 1, 0.35, 1, 0.45, 0, 1.35, 0, 1.45, 0, 2.35, 0, 2.45, 1, 3.35, 1, 3.45, 0, 4.35, 0, 4.45, 1, 5.35, 1, 5.45, 1, 6.35, 1, 6.45, 0, 7.35, 0, 7.45, 0, 8.35, 0, 8.45, 1, 9.35, 1, 9.45, 1, 10.35, 1, 10.45, 0, 30, 0)
bin_data_3 in_data_3 0 v = {vdd} * pwl(v(sent),
+ -10, 0, 0.35, 0, 0.45, 1, 1.35, 1, 1.45, 0, 2.35, 0, 2.45, 1, 3.35, 1, 3.45, 0, 4.35, 0, 4.45, 1, 5.35, 1, 5.45, 0, 6.35, 0, 6.45, 1, 7.35, 1, 7.45, 0, 8.35, 0, 8.45, 1, 9.35, 1, 9.45, 0, 10.35, 0, 10.45, 1, 30, 1)
bin_req in_req 0 v = {vdd} * pwl(v(sent) + v(start),
+ -10, 0, 0.55, 0, 0.65, 1, 1.55, 1, 1.65, 0, 2.55, 0, 2.65, 1, 3.55, 1, 3.65, 0, 4.55, 0, 4.65, 1, 5.55, 1, 5.65, 0, 6.55, 0, 6.65, 1, 7.55, 1, 7.65, 0, 8.55, 0, 8.65, 1, 9.55, 1, 9.65, 0, 10.55, 0, 10.65, 1, 11.55, 1, 11.65, 0, 30, 0)

* consumer: acknowledges each request at once
bout_ack out_ack 0 v = v(out_req)

xdut ring_reset_b ring_tap ref_reset_b ref_tap sample_clk random_bit fifo_reset_b in_req in_ack
+ in_data_0 in_data_1 in_data_2 in_data_3 out_req out_ack
+ out_data_0 out_data_1 out_data_2 out_data_3 vdd vss fr_trng

* outputs
cring_tap ring_tap 0 5f
cref_tap ref_tap 0 5f
cin_ack in_ack 0 5f
cout_req out_req 0 5f
cout_data_0 out_data_0 0 5f
cout_data_1 out_data_1 0 5f
cout_data_2 out_data_2 0 5f
cout_data_3 out_data_3 0 5f

.save v(fifo_reset_b) v(in_req) v(in_ack) v(out_req) v(out_ack) v(sent)
+ v(in_data_0) v(in_data_1) v(in_data_2) v(in_data_3)
+ v(out_data_0) v(out_data_1) v(out_data_2) v(out_data_3)

* A 25 ps cap on the time step lengthened the cycle by 1.1 percent against a 5 ps cap at tt
* and took less than half the time.
.tran 10p 28n 0 25p

.control
set wr_singlescale
set wr_vecnames
run
wrdata fifo.txt v(fifo_reset_b) v(in_req) v(in_ack) v(out_req) v(out_ack) v(sent)
+ v(in_data_0) v(in_data_1) v(in_data_2) v(in_data_3)
+ v(out_data_0) v(out_data_1) v(out_data_2) v(out_data_3)
rusage time
quit
.endc
.end
