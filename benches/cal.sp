cal: power-up calibration with VDDL last, and the injected ratio at the published code
.include column_harness.spice
.include lofic_search.inc
.param t2on=0 tlon=1u

* TIMING
* The timing holds the pixel in reset and idle, so the power-up search may run. The
* search starts about pgood_settle + 4 clocks after PGOOD, and the run stops once its
* window has passed.
.param t_pgood=2.45u
.param t_start={t_pgood+(pgood_settle+4)*clock_period}
.param t_stop={t_start+t_search_window+1u}
.param t_read={t_stop-0.1u}
.csparam t_read={t_read}
.csparam t_window_end={t_start+t_search_window}
vt_rst t_rst_n 0 1
vt_tg t_tg_n 0 0
vt_sg t_sg_n 0 1
vt_sel t_sel_n 0 1
vt_fben t_fben_n 0 0
vt_fboff t_fboff_n 0 0
vidle idle_n 0 1
vreq cal_req_n 0 0
vpgood pgood_n 0 pwl(0 0 {t_pgood} 0 {t_pgood+2n} 1)
vpor rst_n_n 0 pwl(0 0 2.25u 0 2.252u 1)
iph pd 0 0

.tran 10n {t_stop}
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
save col busy cal_fail code3 code2 code1 code0 sa sb aza azb azo xcol.xcore.csx xcol.xcore.csy xcol.vrst
+ fe3 fe2 fe1 fe0 latch cmp xcol.outp xcol.outn xcol.xpre.inp xcol.xpre.inn xcol.xpre.ampp xcol.xpre.ampn
+ xcol.xpre.bota xcol.xpre.botb xcol.xpre.topa xcol.xpre.topb xcol.xpre.tail xfer
run
rusage time

* CODE
meas tran done_s when v(busy)=0.9 fall=last
meas tran busy_s when v(busy)=0.9 rise=1
meas tran c3 find v(code3) at=$&t_read
meas tran c2 find v(code2) at=$&t_read
meas tran c1 find v(code1) at=$&t_read
meas tran c0 find v(code0) at=$&t_read
meas tran failed find v(cal_fail) at=$&t_read
let code = 8*(c3 gt 0.8) + 4*(c2 gt 0.8) + 2*(c1 gt 0.8) + (c0 gt 0.8)
let cal_fail = failed gt 0.8
let done_us = done_s*1e6
let start_us = busy_s*1e6
let window_end_us = t_window_end*1e6
print code cal_fail done_us start_us window_end_us

* A search that has not ended inside its window voids the run.
if done_s gt t_window_end
  echo search ended at $&done_us us, after its window
  let search_in_window = search_overran + 1
end

* DECISIONS
* At each LATCH edge: the differential input at the pair, the differential at the
* latch inputs, and the preamp's differential output as stored when AZO opened.
let vpair = v(xcol.xpre.inp) - v(xcol.xpre.inn)
let vlatch = v(xcol.outp) - v(xcol.outn)
let vstore = v(xcol.xpre.ampp) - v(xcol.xpre.ampn)
meas tran vpair1 find vpair when v(latch)=0.9 rise=1
meas tran vlatch1 find vlatch when v(latch)=0.9 rise=1
meas tran vstore1 find vstore when v(azo)=0.9 fall=1
meas tran cmp1 find v(cmp) when v(latch)=0.9 fall=1
let vpair1_mv = vpair1*1e3
let vlatch1_mv = vlatch1*1e3
let vstore1_mv = vstore1*1e3
let cmp1_bit = cmp1 gt 0.8
print vpair1_mv vlatch1_mv vstore1_mv cmp1_bit
meas tran vpair2 find vpair when v(latch)=0.9 rise=2
meas tran vlatch2 find vlatch when v(latch)=0.9 rise=2
meas tran vstore2 find vstore when v(azo)=0.9 fall=2
meas tran cmp2 find v(cmp) when v(latch)=0.9 fall=2
let vpair2_mv = vpair2*1e3
let vlatch2_mv = vlatch2*1e3
let vstore2_mv = vstore2*1e3
let cmp2_bit = cmp2 gt 0.8
print vpair2_mv vlatch2_mv vstore2_mv cmp2_bit
meas tran vpair3 find vpair when v(latch)=0.9 rise=3
meas tran vlatch3 find vlatch when v(latch)=0.9 rise=3
meas tran vstore3 find vstore when v(azo)=0.9 fall=3
meas tran cmp3 find v(cmp) when v(latch)=0.9 fall=3
let vpair3_mv = vpair3*1e3
let vlatch3_mv = vlatch3*1e3
let vstore3_mv = vstore3*1e3
let cmp3_bit = cmp3 gt 0.8
print vpair3_mv vlatch3_mv vstore3_mv cmp3_bit
meas tran vpair4 find vpair when v(latch)=0.9 rise=4
meas tran vlatch4 find vlatch when v(latch)=0.9 rise=4
meas tran vstore4 find vstore when v(azo)=0.9 fall=4
meas tran cmp4 find v(cmp) when v(latch)=0.9 fall=4
let vpair4_mv = vpair4*1e3
let vlatch4_mv = vlatch4*1e3
let vstore4_mv = vstore4*1e3
let cmp4_bit = cmp4 gt 0.8
print vpair4_mv vlatch4_mv vstore4_mv cmp4_bit
meas tran vpair5 find vpair when v(latch)=0.9 rise=5
meas tran vlatch5 find vlatch when v(latch)=0.9 rise=5
meas tran vstore5 find vstore when v(azo)=0.9 fall=5
meas tran cmp5 find v(cmp) when v(latch)=0.9 fall=5
let vpair5_mv = vpair5*1e3
let vlatch5_mv = vlatch5*1e3
let vstore5_mv = vstore5*1e3
let cmp5_bit = cmp5 gt 0.8
print vpair5_mv vlatch5_mv vstore5_mv cmp5_bit
meas tran vpair6 find vpair when v(latch)=0.9 rise=6
meas tran vlatch6 find vlatch when v(latch)=0.9 rise=6
meas tran vstore6 find vstore when v(azo)=0.9 fall=6
meas tran cmp6 find v(cmp) when v(latch)=0.9 fall=6
let vpair6_mv = vpair6*1e3
let vlatch6_mv = vlatch6*1e3
let vstore6_mv = vstore6*1e3
let cmp6_bit = cmp6 gt 0.8
print vpair6_mv vlatch6_mv vstore6_mv cmp6_bit
meas tran vpair7 find vpair when v(latch)=0.9 rise=7
meas tran vlatch7 find vlatch when v(latch)=0.9 rise=7
meas tran vstore7 find vstore when v(azo)=0.9 fall=7
meas tran cmp7 find v(cmp) when v(latch)=0.9 fall=7
let vpair7_mv = vpair7*1e3
let vlatch7_mv = vlatch7*1e3
let vstore7_mv = vstore7*1e3
let cmp7_bit = cmp7 gt 0.8
print vpair7_mv vlatch7_mv vstore7_mv cmp7_bit
meas tran vpair8 find vpair when v(latch)=0.9 rise=8
meas tran vlatch8 find vlatch when v(latch)=0.9 rise=8
meas tran vstore8 find vstore when v(azo)=0.9 fall=8
meas tran cmp8 find v(cmp) when v(latch)=0.9 fall=8
let vpair8_mv = vpair8*1e3
let vlatch8_mv = vlatch8*1e3
let vstore8_mv = vstore8*1e3
let cmp8_bit = cmp8 gt 0.8
print vpair8_mv vlatch8_mv vstore8_mv cmp8_bit

* PASS CODES
* Each decision keeps its trial bit when CMP is high in pass 1 and low in pass 2, so
* CMP at the eight latches spells both codes, MSB first.
let pass1_code = 8*cmp1_bit + 4*cmp2_bit + 2*cmp3_bit + cmp4_bit
let pass2_code = 15 - (8*cmp5_bit + 4*cmp6_bit + 2*cmp7_bit + cmp8_bit)
print pass1_code pass2_code
if (cal_fail eq 0) and (code ne floor((pass1_code + pass2_code + 1)/2))
  echo the passes rebuilt from CMP do not give the published code
  let passes_give_code = passes_disagree + 1
end

* DROPS AT THE PUBLISHED CODE
* The search ends with one off phase on CA and one on phase on CB at the code it
* publishes. FE during both phases must equal the published CODE, or the run is void.
meas tran col_off_reset find v(col) when v(aza)=0.9 fall=last
meas tran col_off_held find v(col) when v(sa)=0.9 fall=last
meas tran col_on_reset find v(col) when v(azb)=0.9 fall=last
meas tran col_on_held find v(col) when v(sb)=0.9 fall=last
meas tran fa3 find v(fe3) when v(sa)=0.9 fall=last
meas tran fa2 find v(fe2) when v(sa)=0.9 fall=last
meas tran fa1 find v(fe1) when v(sa)=0.9 fall=last
meas tran fa0 find v(fe0) when v(sa)=0.9 fall=last
meas tran fb3 find v(fe3) when v(sb)=0.9 fall=last
meas tran fb2 find v(fe2) when v(sb)=0.9 fall=last
meas tran fb1 find v(fe1) when v(sb)=0.9 fall=last
meas tran fb0 find v(fe0) when v(sb)=0.9 fall=last
let check_off_code = 8*(fa3 gt 0.8) + 4*(fa2 gt 0.8) + 2*(fa1 gt 0.8) + (fa0 gt 0.8)
let check_on_code = 8*(fb3 gt 0.8) + 4*(fb2 gt 0.8) + 2*(fb1 gt 0.8) + (fb0 gt 0.8)
print check_off_code check_on_code
if (check_off_code ne code) or (check_on_code ne code)
  echo check pair ran at codes $&check_off_code and $&check_on_code, published code $&code
  let check_pair_at_code = check_pair_code_differs + 1
else
  let drop_off_mv = (col_off_reset - col_off_held)*1e3
  let drop_on_mv = (col_on_reset - col_on_held)*1e3
  let ratio = 1.6*drop_off_mv/drop_on_mv
  print drop_off_mv drop_on_mv ratio
end
meas tran vrst find v(xcol.vrst) at=$&t_read
wrdata decisions.dat v(fe3) v(fe2) v(fe1) v(fe0) v(latch) v(cmp) v(xcol.outp) v(xcol.outn) v(xcol.xpre.inp)
+ v(xcol.xpre.inn) v(xcol.xpre.ampp) v(xcol.xpre.ampn) v(azo) v(sa) v(sb) v(aza) v(azb) v(col)
+ v(xfer) v(xcol.xpre.topa) v(xcol.xpre.topb) v(xcol.xpre.bota) v(xcol.xpre.botb) v(xcol.xpre.tail)
.endc
.end
