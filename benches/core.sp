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

* NG1 COPY
* The extracted core renumbers its devices, so NG1's vdsat is read from a bench copy of
* the same size held at NG1's own terminal voltages. It must follow lofic_feedback.
eng1g ng1g 0 xcore.csx 0 1
eng1d ng1d 0 xcore.csy 0 1
eng1s ng1s 0 xcore.ns1 0 1
xng1copy ng1d ng1g ng1s 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0

.tran 10n 4u
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
let ratios = vector(16)
let code = 0
while code < 16
  alterparam code = $&code
  reset

* A reset drops the saves, so they are set again for every code.
  save col xcore.csx xcore.csy xcore.ns1 xcore.m5 xcore.m8
  save @m.xng1copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  run
  meas tran off_reset find v(col) at=1.35u
  meas tran off_held find v(col) at=2.0u
  meas tran on_reset find v(col) at=3.35u
  meas tran on_held find v(col) at=4.0u
  let ratio = 1.6*(off_reset - off_held)/(on_reset - on_held)
  echo code_ratio = $&code $&ratio
  set ratio_now = $&ratio

* NG1 at the feedback-on reset, before the 8 units step
  let ng1_vds_wave = v(xcore.csy) - v(xcore.ns1)
  meas tran ng1_vds find ng1_vds_wave at=3.35u
  meas tran ng1_vdsat find @m.xng1copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=3.35u
  let margin = ng1_vds - ng1_vdsat
  if code = 0
    meas tran mid5_dc find v(xcore.m5) at=1.35u
    meas tran mid8_dc find v(xcore.m8) at=1.35u
    meas tran csx_reset find v(xcore.csx) at=3.35u
    meas tran csy_reset_code0 find v(xcore.csy) at=3.35u
    let ng1_margin_code0 = margin
    print ng1_margin_code0
  end
  if code = 15
    meas tran csy_reset_code15 find v(xcore.csy) at=3.35u
    let ng1_margin_code15 = margin
    print ng1_margin_code15
  end
  setplot const
  let ratios[code] = $ratio_now
  destroy all
  let code = code + 1
end

* CODE STEPS
* Each step is counted in mean LSBs of the whole trim range.
let steps = ratios[1,15] - ratios[0,14]
let mean_lsb = (ratios[15] - ratios[0])/15
let step_min_lsb = vecmin(steps)/mean_lsb
let step_max_lsb = vecmax(steps)/mean_lsb
print mean_lsb step_min_lsb step_max_lsb
rusage time
.endc
.end
