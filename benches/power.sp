power: feedback-branch current over three strobe periods in the dark, mid code
.include core_harness.spice
.param code=8

* TIMING
* Reset with the feedback on, then 200 ns strobes every 20 us.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0)
vsg sg_l 0 1
vsel sel_l 0 1
vtg tg_l 0 pwl(0 0 0.1u 0 0.102u 1 0.7u 1 0.702u 0)
vfboff fboff_l 0 0
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
vfben fben_l 0 pwl(0 1 1.2u 1 1.202u 0 20u 0 20.002u 1 20.2u 1 20.202u 0 40u 0 40.002u 1 40.2u 1
+ 40.202u 0 60u 0 60.002u 1 60.2u 1 60.202u 0)
iph pd 0 0

.tran 2n 62u
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
save vddfb#branch xcore.csx xcore.csy
run
rusage time
meas tran ifb_avg avg vddfb#branch from=2u to=62u
let ifb_avg_na = -ifb_avg*1e9
print ifb_avg_na
meas tran ifb_strobe find vddfb#branch at=20.19u
let ifb_strobe_ua = -ifb_strobe*1e6
print ifb_strobe_ua
.endc
.end
