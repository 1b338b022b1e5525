cal: power-up calibration with VDDL last, and the injected ratio at the code found
.include column_harness.spice
.param t2on=0 tlon=1u

* TIMING
* The timing holds the pixel in reset and idle, so the power-up search may run.
vt_rst t_rst_n 0 1
vt_tg t_tg_n 0 0
vt_sg t_sg_n 0 1
vt_sel t_sel_n 0 1
vt_fben t_fben_n 0 0
vt_fboff t_fboff_n 0 0
vidle idle_n 0 1
vreq cal_req_n 0 0
vpgood pgood_n 0 pwl(0 0 2.45u 0 2.452u 1)
vpor rst_n_n 0 pwl(0 0 2.25u 0 2.252u 1)
iph pd 0 0

.tran 10n 38u
.control
save col busy cal_fail code3 code2 code1 code0 sa sb aza azb xcol.xcore.csx xcol.xcore.csy xcol.vrst
+ fe3 fe2 fe1 fe0 latch cmp xcol.outp xcol.outn xcol.xpre.inp xcol.xpre.inn
run
rusage time

* CODE
meas tran done_s when v(busy)=0.9 fall=last
meas tran busy_s when v(busy)=0.9 rise=1
meas tran c3 find v(code3) at=37.9u
meas tran c2 find v(code2) at=37.9u
meas tran c1 find v(code1) at=37.9u
meas tran c0 find v(code0) at=37.9u
meas tran failed find v(cal_fail) at=37.9u
let code = 8*(c3 gt 0.8) + 4*(c2 gt 0.8) + 2*(c1 gt 0.8) + (c0 gt 0.8)
let cal_fail = failed gt 0.8
let done_us = done_s*1e6
let start_us = busy_s*1e6
print code cal_fail done_us start_us

* DROPS AT THE CODE
* The search ends with one off phase on CA and one on phase on CB at the code found.
meas tran col_off_reset find v(col) when v(aza)=0.9 fall=last
meas tran col_off_held find v(col) when v(sa)=0.9 fall=last
meas tran col_on_reset find v(col) when v(azb)=0.9 fall=last
meas tran col_on_held find v(col) when v(sb)=0.9 fall=last
let drop_off_mv = (col_off_reset - col_off_held)*1e3
let drop_on_mv = (col_on_reset - col_on_held)*1e3
let ratio = 1.6*drop_off_mv/drop_on_mv
print drop_off_mv drop_on_mv ratio
meas tran vrst find v(xcol.vrst) at=37.9u
wrdata decisions.dat v(fe3) v(fe2) v(fe1) v(fe0) v(latch) v(cmp) v(xcol.outp) v(xcol.outn) v(xcol.xpre.inp) v(xcol.xpre.inn)
.endc
.end
