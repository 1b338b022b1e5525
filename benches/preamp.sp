preamp: gain to the stored outputs, settling of the offset store and the pair's error from two equal drops
.include preamp_harness.spice

.csparam t_azo={(t1+5)*tc}
.csparam t_settled={(t1+33)*tc}
.csparam t_transfer={(t1+34)*tc}
.csparam t_latch={(t1+35)*tc}
.csparam half_vdd={vdd/2}
.tran 5n {(t1+36)*tc}
.control
set num_threads=1
save xpre.inp xpre.inn xpre.topa xpre.topb outp outn xpre.ampp xpre.ampn azo xfer

* The store's settling is taken on the first run: how far each output stands, as AZO
* starts to open, from the level it settles to later in the decision. XFER opened a
* clock before and stepped both gates.
*
* The gain comes from two runs with the differential drop at -2 and +2 mV, so the
* pair's offset and the charge that XFER and AZO leave cancel. Each run prints the
* differences at the pair's gates and at the stored outputs just before LATCH; their
* mean at the gates is the offset that the two samples bring to the pair.
*
* Three more runs take equal drops of col_drop on both samples, no drop in the measured
* decision, and no drop in either decision. The first two differ only in the measured
* drops: their difference is the part of the gate differential that grows with the
* drop, which a search cannot tell from the difference of the two drops. It is also
* taken at the top plates just before XFER closes. The last two differ in the first
* decision's drops, which COL is still settling from when AZA opens.
let run = 0
while run < 5
  if run = 0
    let diff = -2e-3
  end
  if run = 1
    let diff = 2e-3
  end
  if run = 2
    let diff = 0
  end
  alterparam diff = $&diff
  if run = 3
    alterparam col_drop = 0
  end
  if run = 4
    alterparam first_drop = 0
  end
  reset
  run
  let pair_wave = v(xpre.inp) - v(xpre.inn)
  let out_wave = v(outp) - v(outn)
  let top_wave = v(xpre.topa) - v(xpre.topb)
  if run = 0
    meas tran pair_low find pair_wave at=$&t_latch
    meas tran out_low find out_wave at=$&t_latch
    set pair_low_value = $&pair_low
    set out_low_value = $&out_low
    meas tran ampp_stored find v(xpre.ampp) at=$&t_azo
    meas tran ampn_stored find v(xpre.ampn) at=$&t_azo
    meas tran ampp_settled find v(xpre.ampp) at=$&t_settled
    meas tran ampn_settled find v(xpre.ampn) at=$&t_settled
    let store_residual_mv = (ampp_stored - ampp_settled) * 1e3
    let store_residual_diff_uv = (ampp_stored - ampn_stored - ampp_settled + ampn_settled) * 1e6
    echo store_residual_mv = $&store_residual_mv
    echo store_residual_diff_uv = $&store_residual_diff_uv
    wrdata preamp_low.dat v(xpre.inp) v(xpre.inn) v(outp) v(outn) v(xpre.ampp) v(xpre.ampn) v(azo) v(xfer)
  end
  if run = 1
    meas tran pair_high find pair_wave at=$&t_latch
    meas tran out_high find out_wave at=$&t_latch
    set pair_high_value = $&pair_high
    set out_high_value = $&out_high
  end
  if run = 2
    meas tran pair_equal find pair_wave at=$&t_latch
    meas tran top_equal find top_wave at=$&t_transfer
    set pair_equal_value = $&pair_equal
    set top_equal_value = $&top_equal
  end
  if run = 3
    meas tran pair_still find pair_wave at=$&t_latch
    meas tran top_still find top_wave at=$&t_transfer
    set pair_still_value = $&pair_still
    set top_still_value = $&top_still
  end
  if run = 4
    meas tran pair_quiet find pair_wave at=$&t_latch
    set pair_quiet_value = $&pair_quiet
  end
  destroy all
  let run = run + 1
end

* GAIN AND OFFSET
let pair_span = $pair_high_value - $pair_low_value
let out_span = $out_high_value - $out_low_value
let gain_value = out_span / pair_span
let pair_span_mv = pair_span * 1e3
let pair_offset_mv = ($pair_high_value + $pair_low_value) * 0.5e3
echo pair_span_mv = $&pair_span_mv
echo pair_offset_mv = $&pair_offset_mv
echo gain = $&gain_value

* COMMON DROP
let still_offset_mv = $pair_quiet_value * 1e3
let previous_drop_error_mv = ($pair_still_value - $pair_quiet_value) * 1e3
let common_drop_error_mv = ($pair_equal_value - $pair_still_value) * 1e3
let common_drop_error_magnitude_mv = abs(common_drop_error_mv)
let common_drop_top_error_mv = ($top_equal_value - $top_still_value) * 1e3
echo still_offset_mv = $&still_offset_mv
echo previous_drop_error_mv = $&previous_drop_error_mv
echo common_drop_error_mv = $&common_drop_error_mv
echo common_drop_error_magnitude_mv = $&common_drop_error_magnitude_mv
echo common_drop_top_error_mv = $&common_drop_top_error_mv
rusage time
.endc
.end
