.include ../circuits/lofic_column.spice
.include lofic_pd.spice

* Decks set the timing nets *_n (0 or 1, with edges), the photocurrent iph and the
* supply ramp starts t2on (VDD2) and tlon (VDDL).
.param vddv={vdd} vddlv={vddl} vtgl=1.1 vinjv=2.5 vfbsv=0.1 t2on=1u tlon=0

* OPERATING POINT
* The first Newton pass at t = 0 can throw the drawn preamp's poly loads into a power
* of 1e200 that ngspice reports as an error, although gmin stepping then converges, so
* the operating point goes to gmin stepping at once.
.option noopiter

* SUPPLIES AND BIASES
* Every supply and bias current starts at 0 and ramps in 1 us.
vdd2 vdd2 0 pwl(0 0 {t2on+1n} 0 {t2on+1u} {vddv})
vddfb vddfb 0 pwl(0 0 {t2on+1n} 0 {t2on+1u} {vddv})
vddl vddl 0 pwl(0 0 {tlon+1n} 0 {tlon+1u} {vddlv})
vtgl vtgl_s 0 pwl(0 0 {t2on+1n} 0 {t2on+1u} {vtgl})
vfbs vfbs_s 0 pwl(0 0 {t2on+1n} 0 {t2on+1u} {vfbsv})
vinj vinj_s 0 pwl(0 0 {t2on+1n} 0 {t2on+1u} {vinjv})
rtgl vtgl_s vtgl 1k
rfbs vfbs_s vfbs 1k
rinj vinj_s vinj 1k
ibn vdd2 ibn pwl(0 0 {t2on+1n} 0 {t2on+1u} 2u)
ibp vdd2 ibp pwl(0 0 {t2on+1n} 0 {t2on+1u} 4u)
rbn ibn 0 100meg
rbp ibp 0 100meg

* REPLICA BIAS
* IBR is the reference's 0.489 V over a high-poly resistor of the replica's own type,
* mirrored in, so the replica's IBR x R holds over the resistor's corners and temperature.
vrefr refr 0 pwl(0 0 {t2on+1n} 0 {t2on+1u} 0.489)
xrref refr refs 0 sky130_fd_pr__res_high_po w=0.35 l=122
vrefs refs 0 0
fibr vdd2 ibr vrefs 1
rbr ibr 0 100meg

* CLOCK AND TIMING
* 10 MHz. The timing generator runs from VDDL, and its nets change 50 ns past a rising
* clock edge. The clock is a sine, as from a crystal oscillator: every corner of a
* pulse is a breakpoint that costs the simulator a burst of short steps, and those were
* half the cal deck's time points. The input bridge's thresholds put its edges 7 ns past
* the zero crossings, each on the next time point, at most one 10 ns step late.
vclk clk_s 0 sin({vddlv/2} {vddlv/2} 10meg)
bt_rst t_rst_s 0 v={v(vddl)*v(t_rst_n)}
bt_tg t_tg_s 0 v={v(vddl)*v(t_tg_n)}
bt_sg t_sg_s 0 v={v(vddl)*v(t_sg_n)}
bt_sel t_sel_s 0 v={v(vddl)*v(t_sel_n)}
bt_fben t_fben_s 0 v={v(vddl)*v(t_fben_n)}
bt_fboff t_fboff_s 0 v={v(vddl)*v(t_fboff_n)}
bt_idle idle_s 0 v={v(vddl)*v(idle_n)}
bt_req cal_req_s 0 v={v(vddl)*v(cal_req_n)}
bt_pgood pgood_s 0 v={v(vddl)*v(pgood_n)}
bt_por rst_n_s 0 v={v(vddl)*v(rst_n_n)}
rt1 clk_s clk_a 1k
rt2 t_rst_s t_rst_a 1k
rt3 t_tg_s t_tg_a 1k
rt4 t_sg_s t_sg_a 1k
rt5 t_sel_s t_sel_a 1k
rt6 t_fben_s t_fben_a 1k
rt7 t_fboff_s t_fboff_a 1k
rt8 idle_s idle_a 1k
rt9 cal_req_s cal_req_a 1k
rt10 pgood_s pgood_a 1k
rt11 rst_n_s rst_n_a 1k
ct1 clk_a 0 20f
ct2 t_rst_a 0 20f
ct3 t_tg_a 0 20f
ct4 t_sg_a 0 20f
ct5 t_sel_a 0 20f
ct6 t_fben_a 0 20f
ct7 t_fboff_a 0 20f
ct8 idle_a 0 20f
ct9 cal_req_a 0 20f
ct10 pgood_a 0 20f
ct11 rst_n_a 0 20f

* CONTROLLER
* vlnggen counts the first node of each vector as its MSB.
ain [cmp t_fboff_a t_fben_a t_sel_a t_sg_a t_tg_a t_rst_a idle_a cal_req_a pgood_a rst_n_a clk_a]
+ [d_cmp d_tfboff d_tfben d_tsel d_tsg d_ttg d_trst d_idle d_req d_pgood d_rstn d_clk] bridge_in
.model bridge_in adc_bridge in_low={0.3*vddlv} in_high={0.7*vddlv}
actrl [d_cmp d_tfboff d_tfben d_tsel d_tsg d_ttg d_trst d_idle d_req d_pgood d_rstn d_clk]
+ [d_xfer d_azo d_fail d_code3 d_code2 d_code1 d_code0 d_busy d_latch d_azb d_aza d_sb d_sa d_inj8 d_inj5
+ d_fe3 d_fe2 d_fe1 d_fe0 d_fboff d_fben d_sel d_sg d_tg d_rst] controller
.model controller d_cosim simulation="$ROOT/build/lofic_ctrl_cosim.so"
aout [d_xfer d_azo d_fail d_code3 d_code2 d_code1 d_code0 d_busy d_latch d_azb d_aza d_sb d_sa d_inj8 d_inj5
+ d_fe3 d_fe2 d_fe1 d_fe0 d_fboff d_fben d_sel d_sg d_tg d_rst]
+ [xfer azo cal_fail code3 code2 code1 code0 busy latch azb aza sb sa inj8 inj5
+ fe3 fe2 fe1 fe0 fboff fben sel sg tg rst] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddlv} out_undef={0.5*vddlv} t_rise=1n t_fall=1n

* COLUMN
xcol pd col rst tg sg sel fben fboff fe0 fe1 fe2 fe3 inj5 inj8 sa sb aza azb azo xfer latch cmp
+ vinj vfbs vddfb vtgl ibn ibp ibr vdd2 vddl 0 lofic_column
xpd pd 0 lofic_pd
