sim: whole column, power-up with VDD2 last, exposures with feedback on and off, reads
.include column_harness.spice
.param t2on=1u tlon=0

* TIMING
* Power-up search, then a feedback-on exposure of 40 us (a strobe at 59 us, a
* calibration request at 50 us), its HCG and LCG reads, and the deferred search in
* the next idle reset. Then a bright exposure with a strobe, a shutter reset whose
* timing leaves FBEN low, and a dark exposure that must read zero. Last, the first
* exposure again with the feedback off. The exposures are two strobe periods long
* with the full charge of a longer frame, because the ratio rests on the charge alone.
vt_rst t_rst_n 0 pwl(0 1 39.05u 1 39.052u 0 82.05u 0 82.052u 1 82.65u 1 82.652u 0 83.45u 0 83.452u 1
+ 116.45u 1 116.452u 0 127.05u 0 127.052u 1 127.65u 1 127.652u 0 138.55u 0 138.552u 1 139.15u 1
+ 139.152u 0 139.95u 0 139.952u 1 141.05u 1 141.052u 0 184.05u 0 184.052u 1 184.65u 1 184.652u 0)
vt_tg t_tg_n 0 pwl(0 0 38.05u 0 38.052u 1 38.55u 1 38.552u 0 80.05u 0 80.052u 1 80.45u 1 80.452u 0
+ 140.05u 0 140.052u 1 140.55u 1 140.552u 0 182.05u 0 182.052u 1 182.45u 1 182.452u 0)
vt_sg t_sg_n 0 pwl(0 1 79.25u 1 79.252u 0 81.05u 0 81.052u 1 181.25u 1 181.252u 0 183.05u 0 183.052u 1)
vt_sel t_sel_n 0 1
vt_fben t_fben_n 0 pwl(0 0 59.05u 0 59.052u 1 59.25u 1 59.252u 0 79.05u 0 79.052u 1 83.45u 1 83.452u 0
+ 126.45u 0 126.452u 1 126.65u 1 126.652u 0 137.65u 0 137.652u 1 139.95u 1 139.952u 0)
vt_fboff t_fboff_n 0 pwl(0 0 140.05u 0 140.052u 1)
vidle idle_n 0 pwl(0 1 38.65u 1 38.652u 0 83.55u 0 83.552u 1 116.05u 1 116.052u 0)
vreq cal_req_n 0 pwl(0 0 50.05u 0 50.052u 1 50.55u 1 50.552u 0)
vpgood pgood_n 0 pwl(0 0 2.45u 0 2.452u 1)
vpor rst_n_n 0 pwl(0 0 2.25u 0 2.252u 1)

* LIGHT
* 1.07 nA for 40 us fills the photodiode, then moves CSX about 0.28 V with the
* feedback on and 0.45 V with it off. The bright exposure takes 5 nA for 10 us.
iph pd 0 pwl(0 0 39.05u 0 39.052u 1.07n 79.05u 1.07n 79.052u 0 116.45u 0 116.452u 5n 126.45u 5n
+ 126.452u 0 141.05u 0 141.052u 1.07n 181.05u 1.07n 181.052u 0)

.tran 10n 185.5u
.control
save col busy cal_fail code3 code2 code1 code0 sa sb aza azb xcol.xcore.csx xcol.xcore.csy
+ xcol.vrst xcol.xcore.ns1 xcol.xcore.fd
+ @m.xcol.xcore.xfb.xng1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
run
rusage time

* CODES
meas tran c3a find v(code3) at=38u
meas tran c2a find v(code2) at=38u
meas tran c1a find v(code1) at=38u
meas tran c0a find v(code0) at=38u
meas tran c3b find v(code3) at=185u
meas tran c2b find v(code2) at=185u
meas tran c1b find v(code1) at=185u
meas tran c0b find v(code0) at=185u
meas tran faila find v(cal_fail) at=38u
meas tran failb find v(cal_fail) at=185u
let code = 8*(c3a gt 0.8) + 4*(c2a gt 0.8) + 2*(c1a gt 0.8) + (c0a gt 0.8)
let code_requested = 8*(c3b gt 0.8) + 4*(c2b gt 0.8) + 2*(c1b gt 0.8) + (c0b gt 0.8)
let cal_fail = (faila gt 0.8) + (failb gt 0.8)
meas tran first_done when v(busy)=0.9 fall=1
meas tran second_start when v(busy)=0.9 rise=2
meas tran second_done when v(busy)=0.9 fall=2
let first_done_us = first_done*1e6
let requested_start_us = second_start*1e6
let requested_done_us = second_done*1e6
print code code_requested cal_fail first_done_us requested_start_us requested_done_us

* READS
meas tran hcg_on_ref find v(col) at=79.95u
meas tran hcg_on_sig find v(col) at=80.95u
meas tran lcg_on_sig find v(col) at=81.95u
meas tran lcg_on_ref find v(col) at=83.35u
meas tran hcg_off_ref find v(col) at=181.95u
meas tran hcg_off_sig find v(col) at=182.95u
meas tran lcg_off_sig find v(col) at=183.95u
meas tran lcg_off_ref find v(col) at=185.35u
let hcg_mv = (hcg_on_ref - hcg_on_sig)*1e3
let hcg_off_mv = (hcg_off_ref - hcg_off_sig)*1e3
let lcg_on_mv = (lcg_on_ref - lcg_on_sig)*1e3
let lcg_off_mv = (lcg_off_ref - lcg_off_sig)*1e3
let ratio = lcg_off_mv/lcg_on_mv
print hcg_mv hcg_off_mv lcg_on_mv lcg_off_mv ratio

* DARK EXPOSURE AFTER A SHUTTER RESET
meas tran dark_sig find v(col) at=138.45u
meas tran dark_ref find v(col) at=139.85u
let dark_mv = (dark_ref - dark_sig)*1e3
print dark_mv

* INJECTED RATIO OF THE LAST CHECK PAIR
meas tran inj_off_reset find v(col) when v(aza)=0.9 fall=last
meas tran inj_off_held find v(col) when v(sa)=0.9 fall=last
meas tran inj_on_reset find v(col) when v(azb)=0.9 fall=last
meas tran inj_on_held find v(col) when v(sb)=0.9 fall=last
let injected_ratio = 1.6*(inj_off_reset - inj_off_held)/(inj_on_reset - inj_on_held)
print injected_ratio

* OPERATING POINTS
* Reset with the feedback on (38.9 us), the lowest point of the feedback-on exposure
* during its read (79.9 us), and the lowest point of the feedback-off exposure
* (181.2 us).
meas tran vrst find v(xcol.vrst) at=38.9u
meas tran csx_reset find v(xcol.xcore.csx) at=38.9u
meas tran col_reset find v(col) at=38.9u
meas tran csy_reset find v(xcol.xcore.csy) at=38.9u
meas tran ns1_reset find v(xcol.xcore.ns1) at=38.9u
meas tran vdsat_reset find @m.xcol.xcore.xfb.xng1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=38.9u
meas tran csx_low_on find v(xcol.xcore.csx) at=79.9u
meas tran col_low_on find v(col) at=79.9u
meas tran csy_low_on find v(xcol.xcore.csy) at=79.9u
meas tran ns1_low_on find v(xcol.xcore.ns1) at=79.9u
meas tran vdsat_low_on find @m.xcol.xcore.xfb.xng1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=79.9u
meas tran csx_low_off find v(xcol.xcore.csx) at=181.2u
meas tran col_low_off find v(col) at=181.2u
let ng1_margin_reset = csy_reset - ns1_reset - vdsat_reset
let ng1_margin_low_on = csy_low_on - ns1_low_on - vdsat_low_on
print ng1_margin_reset ng1_margin_low_on
meas tran fd_sg find v(xcol.xcore.fd) at=81.95u
meas tran csx_sg find v(xcol.xcore.csx) at=81.95u
let fd_csx_mv = (fd_sg - csx_sg)*1e3
print fd_csx_mv
.endc
.end
