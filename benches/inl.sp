inl: overflow linearity over 0.5 V of CSX below reset, feedback on, mid code
.include core_harness.spice
.param code=8

* TIMING
* The feedback stays on, as during readout, while a constant photocurrent fills the
* photodiode and then overflows through the 0.5 V range in about 22 us.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0)
vsg sg_l 0 1
vsel sel_l 0 1
vtg tg_l 0 pwl(0 0 0.1u 0 0.102u 1 0.7u 1 0.702u 0)
vfboff fboff_l 0 0
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
vfben fben_l 0 1
iph pd 0 pwl(0 0 1u 0 1.002u 3.8n)

* The record starts after the reset is released: the PD reset through TG dips CSX
* while the reset is still on, and the level window would take those samples in.
.tran 5n 30u 1.05u
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
save col xcore.csx
run
rusage time
meas tran col_reset find v(col) at=1.2u
meas tran csx_reset find v(xcore.csx) at=1.2u
meas tran csx_end find v(xcore.csx) at=30u
wrdata inl.dat v(col) v(xcore.csx)
.endc
.end
