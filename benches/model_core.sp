model core: CSX and COL drops at every code, and the injected charge with CSX held
.include core_harness.spice
.param hold_v=2 hold_r=1e15 t8=3.4u

* TIMING
* The phases of the core bench: 5 units with CSY clamped, then 8 units with the
* feedback on, each after its own reset.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0 2u 0 2.002u 1 3u 1 3.002u 0)
vsg sg_l 0 1
vsel sel_l 0 1
vtg tg_l 0 0
vinj5 inj5_l 0 pwl(0 0 1.4u 0 1.402u 1 2.1u 1 2.102u 0)
vinj8 inj8_l 0 pwl(0 0 {t8} 0 {t8+2n} 1)
vfboff fboff_l 0 pwl(0 1 2.1u 1 2.102u 0)
vfben fben_l 0 pwl(0 0 2.1u 0 2.102u 1)
iph pd 0 0

* CHARGE PROBE
* Only the last run closes it (hold_r of 1 kOhm), at CSX's own reset level. It then
* takes the charge each group moves, and 1e15 Ohm leaves CSX free in the others.
* That run steps both groups with CSY clamped, since with the feedback on CSY would
* move and carry charge through CS into the probe.
vhold hold_s 0 {hold_v}
rhold hold_s xcore.csx {hold_r}

.tran 10n 4u
.control
set num_threads=1
let code = 0
while code < 16
  alterparam code = $&code
  reset
  save col xcore.csx
  run
  meas tran csx_off_reset find v(xcore.csx) at=1.35u
  meas tran csx_off_held find v(xcore.csx) at=2.0u
  meas tran csx_on_reset find v(xcore.csx) at=3.35u
  meas tran csx_on_held find v(xcore.csx) at=4.0u
  meas tran col_off_reset find v(col) at=1.35u
  meas tran col_off_held find v(col) at=2.0u
  meas tran col_on_reset find v(col) at=3.35u
  meas tran col_on_held find v(col) at=4.0u
  let csx_off = csx_off_reset - csx_off_held
  let csx_on = csx_on_reset - csx_on_held
  let col_off = col_off_reset - col_off_held
  let col_on = col_on_reset - col_on_held
  echo code_drops = $&code $&csx_off $&csx_on $&col_off $&col_on
  echo code_levels = $&code $&csx_off_reset $&csx_on_reset $&col_off_reset
  set hold_level = $&csx_off_reset
  if code = 0
    wrdata core_code0.dat v(xcore.csx) v(col)
  end
  destroy all
  let code = code + 1
end

* INJECTED CHARGE
* CSX is held at the feedback-off reset level of the last code, and both groups step
* with CSY clamped, the 5 units at 1.4 us and the 8 at t8. The probe's current goes to
* core_charge.dat, whose windows lie between the reset and the end of the off phase.
alterparam hold_v = $hold_level
alterparam hold_r = 1k
alterparam t8 = 1.7u
reset
save i(vhold) xcore.csx xcore.csy
run
wrdata core_charge.dat i(vhold) v(xcore.csx) v(xcore.csy)
rusage time
.endc
.end
