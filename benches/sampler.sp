* fr_trng sampler on the extracted block
* Only the custom ring runs. sample_clk runs at 575 MHz, no simple fraction of the ring's
* frequency at either corner, so the sampled phase walks through the ring period.
* fickle_ring/sampler.py judges the waveforms, and its --edges must equal edges below.

.param half=0.869565n ramp=50p first=2n edges=64

vdd vdd 0 {vdd}
vss vss 0 0
vring_reset ring_reset_b 0 pwl(0 0 1n 0 1.02n {vdd})
vref_reset ref_reset_b 0 0
vsample_clk sample_clk 0 pulse(0 {vdd} {first - ramp / 2} {ramp} {ramp} {half - ramp} {2 * half})

* FIFO at rest
vfifo_reset fifo_reset_b 0 0
vin_req in_req 0 0
vin_data in_data 0 0
vout_ack out_ack 0 0

xdut ring_reset_b ring_tap ref_reset_b ref_tap sample_clk random_bit fifo_reset_b in_req in_ack
+ in_data in_data in_data in_data out_req out_ack out_data_0 out_data_1 out_data_2 out_data_3 vdd vss fr_trng
cring_tap ring_tap 0 5f
cref_tap ref_tap 0 5f
crandom_bit random_bit 0 5f

* one edge more closes the last bit
.tran 10p {first + edges * half + ramp}

.control
run
set wr_singlescale
set wr_vecnames
wrdata sampler.txt v(xdut.sample_d) v(sample_clk) v(random_bit)
rusage time
.endc
.end
