sim: whole column, power-up with VDD2 last, exposures with feedback on and off, reads
.include column_harness.spice
.include lofic_search.inc
.param t2on=1u tlon=0

* SEARCH WINDOWS
* The power-up search starts about pgood_settle + 4 clocks after PGOOD, and the first
* exposure waits until its window has passed. The deferred search's idle gap is its
* window and two clocks to start it. Every event after a window moves with it.
.param t_pgood=2.45u
.param t_first={t_pgood+(pgood_settle+4)*clock_period+t_search_window}
.param t_gap={t_search_window+2*clock_period}
.param shift_early={max(t_first-38u, 0)}
.param shift_late={shift_early+max(t_gap-32.5u, 0)}
.csparam shift_early={shift_early}
.csparam shift_late={shift_late}

* TIMING
* Power-up search, then a feedback-on exposure of 40 us (a strobe at 59 us, a
* calibration request at 50 us), its HCG and LCG reads, and the deferred search in
* the next idle reset. Then a bright exposure with a strobe, a shutter reset whose
* timing leaves FBEN low, and a dark exposure that must read zero. Last, the first
* exposure again with the feedback off. The exposures are two strobe periods long
* with the full charge of a longer frame, because the ratio rests on the charge alone.
* The times are written for a 32 us search and move with the windows above.
vt_rst t_rst_n 0 pwl(0 1 {39.05u+shift_early} 1 {39.052u+shift_early} 0 {82.05u+shift_early} 0
+ {82.052u+shift_early} 1 {82.65u+shift_early} 1 {82.652u+shift_early} 0 {83.45u+shift_early} 0
+ {83.452u+shift_early} 1 {116.45u+shift_late} 1 {116.452u+shift_late} 0 {127.05u+shift_late} 0
+ {127.052u+shift_late} 1 {127.65u+shift_late} 1 {127.652u+shift_late} 0 {138.55u+shift_late} 0
+ {138.552u+shift_late} 1 {139.15u+shift_late} 1 {139.152u+shift_late} 0 {139.95u+shift_late} 0
+ {139.952u+shift_late} 1 {141.05u+shift_late} 1 {141.052u+shift_late} 0 {184.05u+shift_late} 0
+ {184.052u+shift_late} 1 {184.65u+shift_late} 1 {184.652u+shift_late} 0)
vt_tg t_tg_n 0 pwl(0 0 {38.05u+shift_early} 0 {38.052u+shift_early} 1 {38.55u+shift_early} 1
+ {38.552u+shift_early} 0 {80.05u+shift_early} 0 {80.052u+shift_early} 1 {80.45u+shift_early} 1
+ {80.452u+shift_early} 0 {140.05u+shift_late} 0 {140.052u+shift_late} 1 {140.55u+shift_late} 1
+ {140.552u+shift_late} 0 {182.05u+shift_late} 0 {182.052u+shift_late} 1 {182.45u+shift_late} 1
+ {182.452u+shift_late} 0)
vt_sg t_sg_n 0 pwl(0 1 {79.25u+shift_early} 1 {79.252u+shift_early} 0 {81.05u+shift_early} 0
+ {81.052u+shift_early} 1 {181.25u+shift_late} 1 {181.252u+shift_late} 0 {183.05u+shift_late} 0
+ {183.052u+shift_late} 1)
vt_sel t_sel_n 0 1
vt_fben t_fben_n 0 pwl(0 0 {59.05u+shift_early} 0 {59.052u+shift_early} 1 {59.25u+shift_early} 1
+ {59.252u+shift_early} 0 {79.05u+shift_early} 0 {79.052u+shift_early} 1 {83.45u+shift_early} 1
+ {83.452u+shift_early} 0 {126.45u+shift_late} 0 {126.452u+shift_late} 1 {126.65u+shift_late} 1
+ {126.652u+shift_late} 0 {137.65u+shift_late} 0 {137.652u+shift_late} 1 {139.95u+shift_late} 1
+ {139.952u+shift_late} 0)
vt_fboff t_fboff_n 0 pwl(0 0 {140.05u+shift_late} 0 {140.052u+shift_late} 1)
vidle idle_n 0 pwl(0 1 {38.65u+shift_early} 1 {38.652u+shift_early} 0 {83.55u+shift_early} 0
+ {83.552u+shift_early} 1 {116.05u+shift_late} 1 {116.052u+shift_late} 0)
vreq cal_req_n 0 pwl(0 0 {50.05u+shift_early} 0 {50.052u+shift_early} 1 {50.55u+shift_early} 1
+ {50.552u+shift_early} 0)
vpgood pgood_n 0 pwl(0 0 {t_pgood} 0 {t_pgood+2n} 1)
vpor rst_n_n 0 pwl(0 0 2.25u 0 2.252u 1)

* LIGHT
* 0.96 nA for 40 us fills the photodiode, then moves CSX about 0.22 V with the
* feedback on and 0.36 V with it off at tt, so both passes stay inside the 0.5 V range at
* every corner. The bright exposure takes 5 nA for 10 us.
iph pd 0 pwl(0 0 {39.05u+shift_early} 0 {39.052u+shift_early} 0.96n {79.05u+shift_early} 0.96n
+ {79.052u+shift_early} 0 {116.45u+shift_late} 0 {116.452u+shift_late} 5n {126.45u+shift_late} 5n
+ {126.452u+shift_late} 0 {141.05u+shift_late} 0 {141.052u+shift_late} 0.96n {181.05u+shift_late}
+ 0.96n {181.052u+shift_late} 0)

* NG1 COPY
* The extracted core renumbers its devices, so NG1's vdsat is read from a bench copy of
* the same size held at NG1's own terminal voltages. It must follow lofic_feedback.
eng1g ng1g 0 xcol.xcore.csx 0 1
eng1d ng1d 0 xcol.xcore.csy 0 1
eng1s ng1s 0 xcol.xcore.ns1 0 1
xng1copy ng1d ng1g ng1s 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0

.tran 10n {185.5u+shift_late}
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
save col busy cal_fail code3 code2 code1 code0 sa sb aza azb xcol.xcore.csx xcol.xcore.csy
+ xcol.vrst xcol.xcore.ns1 xcol.xcore.fd
+ @m.xng1copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
run
rusage time

* READ TIMES
let t_first_code = 38e-6 + shift_early
let t_reset_point = 38.9e-6 + shift_early
let t_low_on = 79.9e-6 + shift_early
let t_hcg_on_ref = 79.95e-6 + shift_early
let t_hcg_on_sig = 80.95e-6 + shift_early
let t_lcg_on_sig = 81.95e-6 + shift_early
let t_lcg_on_ref = 83.35e-6 + shift_early
let t_dark_sig = 138.45e-6 + shift_late
let t_dark_ref = 139.85e-6 + shift_late
let t_low_off = 181.2e-6 + shift_late
let t_hcg_off_ref = 181.95e-6 + shift_late
let t_hcg_off_sig = 182.95e-6 + shift_late
let t_lcg_off_sig = 183.95e-6 + shift_late
let t_last_code = 185e-6 + shift_late
let t_lcg_off_ref = 185.35e-6 + shift_late

* CODES
meas tran c3a find v(code3) at=$&t_first_code
meas tran c2a find v(code2) at=$&t_first_code
meas tran c1a find v(code1) at=$&t_first_code
meas tran c0a find v(code0) at=$&t_first_code
meas tran c3b find v(code3) at=$&t_last_code
meas tran c2b find v(code2) at=$&t_last_code
meas tran c1b find v(code1) at=$&t_last_code
meas tran c0b find v(code0) at=$&t_last_code
meas tran faila find v(cal_fail) at=$&t_first_code
meas tran failb find v(cal_fail) at=$&t_last_code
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
meas tran hcg_on_ref find v(col) at=$&t_hcg_on_ref
meas tran hcg_on_sig find v(col) at=$&t_hcg_on_sig
meas tran lcg_on_sig find v(col) at=$&t_lcg_on_sig
meas tran lcg_on_ref find v(col) at=$&t_lcg_on_ref
meas tran hcg_off_ref find v(col) at=$&t_hcg_off_ref
meas tran hcg_off_sig find v(col) at=$&t_hcg_off_sig
meas tran lcg_off_sig find v(col) at=$&t_lcg_off_sig
meas tran lcg_off_ref find v(col) at=$&t_lcg_off_ref
let hcg_mv = (hcg_on_ref - hcg_on_sig)*1e3
let hcg_off_mv = (hcg_off_ref - hcg_off_sig)*1e3
let lcg_on_mv = (lcg_on_ref - lcg_on_sig)*1e3
let lcg_off_mv = (lcg_off_ref - lcg_off_sig)*1e3
let ratio = lcg_off_mv/lcg_on_mv
print hcg_mv hcg_off_mv lcg_on_mv lcg_off_mv ratio

* DARK EXPOSURE AFTER A SHUTTER RESET
meas tran dark_sig find v(col) at=$&t_dark_sig
meas tran dark_ref find v(col) at=$&t_dark_ref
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
meas tran vrst find v(xcol.vrst) at=$&t_reset_point
meas tran csx_reset find v(xcol.xcore.csx) at=$&t_reset_point
meas tran col_reset find v(col) at=$&t_reset_point
meas tran csy_reset find v(xcol.xcore.csy) at=$&t_reset_point
meas tran ns1_reset find v(xcol.xcore.ns1) at=$&t_reset_point
meas tran vdsat_reset find @m.xng1copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=$&t_reset_point
meas tran csx_low_on find v(xcol.xcore.csx) at=$&t_low_on
meas tran col_low_on find v(col) at=$&t_low_on
meas tran csy_low_on find v(xcol.xcore.csy) at=$&t_low_on
meas tran ns1_low_on find v(xcol.xcore.ns1) at=$&t_low_on
meas tran vdsat_low_on find @m.xng1copy.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=$&t_low_on
meas tran csx_low_off find v(xcol.xcore.csx) at=$&t_low_off
meas tran col_low_off find v(col) at=$&t_low_off
let ng1_margin_reset = csy_reset - ns1_reset - vdsat_reset
let ng1_margin_low_on = csy_low_on - ns1_low_on - vdsat_low_on
print ng1_margin_reset ng1_margin_low_on
let off_swing_mv = (csx_reset - csx_low_off)*1e3
print off_swing_mv
meas tran fd_sg find v(xcol.xcore.fd) at=$&t_lcg_on_sig
meas tran csx_sg find v(xcol.xcore.csx) at=$&t_lcg_on_sig
let fd_csx_mv = (fd_sg - csx_sg)*1e3
print fd_csx_mv
.endc
.end
