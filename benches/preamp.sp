preamp: gain to the stored outputs and settling of the offset store over one search decision
.include preamp_harness.spice

.csparam t_azo={(t1+5)*tc}
.csparam t_settled={(t1+33)*tc}
.csparam t_latch={(t1+35)*tc}
.csparam half_vdd={vdd/2}
.tran 5n {(t1+36)*tc}
.control
set num_threads=1
save xpre.inp xpre.inn outp outn xpre.ampp xpre.ampn azo xfer

* The store's settling is taken on the first run: how far each output stands, as AZO
* starts to open, from the level it settles to later in the decision. XFER opened a
* clock before and stepped both gates.
*
* The gain comes from two runs with the differential drop at -2 and +2 mV, so the
* pair's offset and the charge that XFER and AZO leave cancel. Each run prints the
* differences at the pair's gates and at the stored outputs just before LATCH; their
* mean at the gates is the offset that the two samples bring to the pair.
let run = 0
while run < 2
  if run = 0
    let diff = -2e-3
  else
    let diff = 2e-3
  end
  alterparam diff = $&diff
  reset
  run
  let pair_wave = v(xpre.inp) - v(xpre.inn)
  let out_wave = v(outp) - v(outn)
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
  else
    meas tran pair_high find pair_wave at=$&t_latch
    meas tran out_high find out_wave at=$&t_latch
    set pair_high_value = $&pair_high
    set out_high_value = $&out_high
  end
  destroy all
  let run = run + 1
end

let pair_span = $pair_high_value - $pair_low_value
let out_span = $out_high_value - $out_low_value
let gain_value = out_span / pair_span
let pair_span_mv = pair_span * 1e3
let pair_offset_mv = ($pair_high_value + $pair_low_value) * 0.5e3
echo pair_span_mv = $&pair_span_mv
echo pair_offset_mv = $&pair_offset_mv
echo gain = $&gain_value
rusage time
.endc
.end
