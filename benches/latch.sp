latch: input-referred offset, hysteresis and decision time of the StrongARM latch
.param vddv={vdd} vddlv={vddl} vcm=0.84 cm=1.4 center=0 span=0.1 nstep=80 per=200n
.param tramp=400n tup={tramp+nstep*per} tdown={tramp+2*nstep*per}
.param lo={center-span} hi={center+span}

* At the default reltol of 1e-3 the decisions within 2 mV of the trip were scattered
* by the time step's own error, so the deck tightens it.
.option reltol=1e-5 vntol=1e-8

* SUPPLIES
vddl vddl 0 {vddlv}
vvcm vcm 0 {vcm}

* OFFSET STORE
* Each input floats on an 80 fF store whose far plate is the preamp's output, about
* 800 kOhm and 14 fF. The stores are clamped to the IBP level through the preamp's
* switches and released before the ramp. The ramp goes up from lo to hi and back, one
* decision every two clocks.
vsrc_p src_p 0 pwl(0 {cm} 350n {cm} 360n {cm+lo/2} {tramp} {cm+lo/2} {tup} {cm+hi/2} {tdown} {cm+lo/2})
vsrc_n src_n 0 pwl(0 {cm} 350n {cm} 360n {cm-lo/2} {tramp} {cm-lo/2} {tup} {cm-hi/2} {tdown} {cm-lo/2})
rsrc_p src_p ampp 800k
rsrc_n src_n ampn 800k
camp_p ampp 0 14f
camp_n ampn 0 14f
cstore_p ampp inp 80f
cstore_n ampn inn 80f
vclamp clamp 0 pwl(0 {vddv} 300n {vddv} 302n 0)
xclamp_p inp clamp vcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_n inn clamp vcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH CLOCK
* High for one 100 ns clock in two, through the kit buffer as in the column.
vlatch latch_a 0 pulse(0 {vddlv} 499n 1n 1n 99n {per})
xblatch latch_a 0 0 vddl vddl latch sky130_fd_sc_hd__buf_2

* LATCH AND SYNCHRONISER LOAD
xdut inp inn latch cmp vddl 0 lofic_latch
ccmp cmp 0 5f

.csparam per={per}
.csparam nstep={nstep}
.csparam half_vddl={vddl/2}
.csparam vddl_level={vddl}
.tran 0.5n {tdown+100n}
.control
set num_threads=1
save inp inn src_p src_n latch cmp xdut.setb xdut.resetb xdut.midp xdut.midn

* TWO PASSES
* The coarse pass spans +-100 mV at the source in 2.5 mV steps. The fine pass spans
* +-3 mV in 75 uV steps round the coarse trip, scaled back to the source by the
* store's own division. Every trip is taken at the latch inputs, as the mean of the
* input at the first decision that changes CMP and at the one before it.
* Values carried from one pass to the next are shell variables, because each run
* and each linearized copy is a plot of its own.
set pass = 0
set source_center = 0
repeat 2
  if $pass = 1
    alterparam center = $source_center
    alterparam span = 3e-3
    reset
  end
  run
  linearize inp inn src_p src_n cmp latch xdut.setb xdut.resetb xdut.midp xdut.midn
  let dt = time[1] - time[0]
  let k = 0
  let last_vin = 0
  let last_cmp = 0
  let up_trip = 1
  let down_trip = 1
  let up_found = 0
  let down_found = 0
  let up_index = 0
  while k lt 2 * nstep
    let t_decide = 499e-9 + k * per
    let before = floor((t_decide - 2e-9) / dt)
    let after = floor((t_decide + 150e-9) / dt)
    let vin = inp[before] - inn[before]
    let vsrc = src_p[before] - src_n[before]
    let c = cmp[after] gt half_vddl
    if k = 0
      let vin_first = vin
      let source_first = vsrc
    end
    if k = nstep - 1
      let vin_last = vin
      let source_last = vsrc
    end
    if k gt 0
      if k lt nstep
        if up_found = 0
          if c gt last_cmp
            let up_trip = (vin + last_vin) / 2
            let up_found = 1
            let up_index = k
          end
        end
      end
      if k gt nstep
        if down_found = 0
          if c lt last_cmp
            let down_trip = (vin + last_vin) / 2
            let down_found = 1
          end
        end
      end
    end
    let last_vin = vin
    let last_cmp = c
    let k = k + 1
  end
  let store_pass = (vin_last - vin_first) / (source_last - source_first)
  if $pass = 0
    let center_next = (up_trip + down_trip) / 2 / store_pass
    set source_center = "$&center_next"
    set coarse_up = "$&up_trip"
    set coarse_down = "$&down_trip"
    set coarse_share = "$&store_pass"
  end
  set pass = 1
end

* The plot now in use is the fine pass, linearized. Decision time at its first change
* of CMP, from LATCH at the latch to CMP at half VDDL. Precharge at the end of the
* clock after it, when one side has just been at ground.
let t_flip = 499e-9 + up_index * per - 1e-9
let t_precharged = t_flip + 2 * per - 1e-9
meas tran flip_latch when v(latch)=half_vddl rise=1 from=$&t_flip
meas tran flip_cmp when v(cmp)=half_vddl rise=1 from=$&t_flip
meas tran setb_precharged find v(xdut.setb) at=$&t_precharged
meas tran resetb_precharged find v(xdut.resetb) at=$&t_precharged
meas tran midp_precharged find v(xdut.midp) at=$&t_precharged
meas tran midn_precharged find v(xdut.midn) at=$&t_precharged

* RESULTS
* A pass that finds no trip in either direction prints an offset of 1 V, which fails
* every row.
let offset = (up_trip + down_trip) / 2
if up_found * down_found = 0
  let offset = 1
end
let offset_mv = offset * 1e3
let offset_abs_mv = abs(offset) * 1e3
let hysteresis_mv = (up_trip - down_trip) * 1e3
let coarse_offset_mv = ($coarse_up + $coarse_down) / 2 * 1e3
let decision_ns = (flip_cmp - flip_latch) * 1e9
let lowest = setb_precharged
if resetb_precharged lt lowest
  let lowest = resetb_precharged
end
if midp_precharged lt lowest
  let lowest = midp_precharged
end
if midn_precharged lt lowest
  let lowest = midn_precharged
end
let precharge_mv = abs(vddl_level - lowest) * 1e3
* The store's share comes from the coarse pass's 200 mV. Over the fine pass's 6 mV it
* read from 0.750 to 0.793 across the 20 seeds at tt, as any shift of the floating
* inputs between the ends of the span counts in full.
let share = $coarse_share
let cin_ff = 80 * (1 / share - 1)
echo offset_mv = $&offset_mv
echo offset_abs_mv = $&offset_abs_mv
echo hysteresis_mv = $&hysteresis_mv
echo coarse_offset_mv = $&coarse_offset_mv
echo decision_ns = $&decision_ns
echo precharge_mv = $&precharge_mv
echo store_pass = $&share
echo cin_ff = $&cin_ff
rusage time
.endc
.end
