hcg: HCG read of dim exposures that stay in the photodiode, feedback on
.include core_harness.spice
.param level=0.5

* TIMING
* Reset with SG on and the photodiode emptied, an exposure of 4 us, then the read.
* SG opens at 6 us and FD's step is read 50 ns later. FD is sampled at 6.9 us, TG
* transfers from 7 us to 7.4 us and the signal is sampled at 7.9 us. The feedback
* stays on, as during readout.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0)
vsg sg_l 0 pwl(0 1 6u 1 6.002u 0)
vsel sel_l 0 1
vtg tg_l 0 pwl(0 0 0.1u 0 0.102u 1 0.7u 1 0.702u 0 7u 0 7.002u 1 7.4u 1 7.402u 0)
vfboff fboff_l 0 0
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
vfben fben_l 0 1

* LIGHT
* Level 1 collects 0.8 fC (4993 electrons) in 4 us, in sixteen steps from the dark.
iph pd 0 pwl(0 0 1.5u 0 1.502u {level*0.2n} 5.5u {level*0.2n} 5.502u 0)

.tran 5n 8u
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
save col xcore.fd xcore.csx pd
let level = 0
while level < 1.01
  alterparam level = $&level
  reset
  run
  meas tran csx_start find v(xcore.csx) at=1.4u
  meas tran csx_exposed find v(xcore.csx) at=5.9u
  meas tran fd_closed find v(xcore.fd) at=5.95u
  meas tran fd_open find v(xcore.fd) at=6.05u
  meas tran col_ref find v(col) at=6.9u
  meas tran col_sig find v(col) at=7.9u
  let overflow_mv = (csx_start - csx_exposed)*1e3
  let sg_step_mv = (fd_open - fd_closed)*1e3
  let hcg_mv = (col_ref - col_sig)*1e3
  echo hcg_point = $&level $&hcg_mv $&overflow_mv $&sg_step_mv
  destroy all
  let level = level + 0.0625
end
rusage time
.endc
.end
