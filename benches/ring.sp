* fr_trng ring frequencies after release from reset
* Both rings start from 1100 repeated. Each is timed on its tap over 16 periods after 32
* periods of settling, because a ring can drift for tens of periods after release. The
* custom ring with narrow R inverters locked into groups of tokens only after 16 periods.

vdd vdd 0 {vdd}
vss vss 0 0
vring_reset ring_reset_b 0 pwl(0 0 1n 0 1.02n {vdd})
vref_reset ref_reset_b 0 pwl(0 0 1n 0 1.02n {vdd})

* sampler and FIFO at rest
vsample_clk sample_clk 0 0
vfifo_reset fifo_reset_b 0 0
vin_req in_req 0 0
vin_data in_data 0 0
vout_ack out_ack 0 0

xdut ring_reset_b ring_tap ref_reset_b ref_tap sample_clk random_bit fifo_reset_b in_req in_ack
+ in_data in_data in_data in_data out_req out_ack out_data_0 out_data_1 out_data_2 out_data_3 vdd vss fr_trng
cring_tap ring_tap 0 5f
cref_tap ref_tap 0 5f
crandom_bit random_bit 0 5f

* a 10 ps step is within 0.3 percent of a run capped at 1 ps
.tran 10p 95n

.meas tran custom_start when v(ring_tap)={vdd / 2} rise=33
.meas tran custom_end when v(ring_tap)={vdd / 2} rise=49
.meas tran custom_mhz param='16 / (custom_end - custom_start) / 1e6'
.meas tran reference_start when v(ref_tap)={vdd / 2} rise=33
.meas tran reference_end when v(ref_tap)={vdd / 2} rise=49
.meas tran reference_mhz param='16 / (reference_end - reference_start) / 1e6'
.meas tran speedup param='custom_mhz / reference_mhz'
.end
