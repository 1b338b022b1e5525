core: injected ratio of the core at every code, bench-driven controls
.include core_harness.spice

* TIMING
* An off phase (5 units, CSY clamped) and an on phase (8 units, feedback on), each
* after its own reset, as the calibration runs them.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0 2u 0 2.002u 1 3u 1 3.002u 0)
vsg sg_l 0 1
vsel sel_l 0 1
vtg tg_l 0 0
vinj5 inj5_l 0 pwl(0 0 1.4u 0 1.402u 1 2.1u 1 2.102u 0)
vinj8 inj8_l 0 pwl(0 0 3.4u 0 3.402u 1)
vfboff fboff_l 0 pwl(0 1 2.1u 1 2.102u 0)
vfben fben_l 0 pwl(0 0 2.1u 0 2.102u 1)
iph pd 0 0

.tran 10n 4u
.control
save col xcore.csx xcore.csy
let code = 0
while code < 16
  alterparam code = $&code
  reset
  let off_reset = -1
  let off_held = -1
  let on_reset = -1
  let on_held = -1
  run
  meas tran off_reset find v(col) at=1.35u
  meas tran off_held find v(col) at=2.0u
  meas tran on_reset find v(col) at=3.35u
  meas tran on_held find v(col) at=4.0u
  let ratio = 1.6*(off_reset - off_held)/(on_reset - on_held)
  echo code_ratio = $&code $&ratio
  destroy all
  let code = code + 1
end
rusage time
.endc
.end
