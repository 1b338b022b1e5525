model pixel: FD's capacitance from two dim HCG reads, and the photodiode's well from a spill
.include core_harness.spice
.param light=0 off=0

* TIMING
* The timing of the HCG bench: reset with SG on and the photodiode emptied, a 4 us
* exposure from 1.5 us, SG open at 6 us, FD sampled at 6.9 us, TG from 7 us to 7.4 us
* and the signal sampled at 7.9 us. off=1 clamps CSY in place of the feedback.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0)
vsg sg_l 0 pwl(0 1 6u 1 6.002u 0)
vsel sel_l 0 1
vtg tg_l 0 pwl(0 0 0.1u 0 0.102u 1 0.7u 1 0.702u 0 7u 0 7.002u 1 7.4u 1 7.402u 0)
vfboff fboff_l 0 {off}
vfben fben_l 0 {1-off}
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
iph pd 0 pwl(0 0 1.5u 0 1.502u {light} 5.5u {light} 5.502u 0)

.tran 5n 8u
.control
set num_threads=1

* HCG READS
* 0.02 nA and 0.06 nA for 4 us, 500 and 1500 electrons, stay inside the well at
* every corner.
foreach level 0.02e-9 0.06e-9
  alterparam light = $level
  alterparam off = 0
  reset
  save col xcore.fd xcore.csx
  run
  meas tran col_ref find v(col) at=6.9u
  meas tran col_sig find v(col) at=7.9u
  let hcg = col_ref - col_sig
  echo hcg_read = $level $&hcg
  destroy all
end

* SPILL
* 1 nA for 4 us (25000 electrons) fills the well early and spills the rest onto FD
* and CSX, with CSY clamped.
alterparam light = 1e-9
alterparam off = 1
reset
save xcore.csx pd
run
wrdata pixel_spill.dat v(xcore.csx) v(pd)
echo spill_light = 1e-9
rusage time
.endc
.end
