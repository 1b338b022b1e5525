.include ../circuits/lofic_core.spice
.include ../circuits/lofic_vrst.spice
.include lofic_pd.spice

* Decks drive the logic nets *_l (0 or 1, with edges) and the photocurrent iph.
.param vddv={vdd} vtgl=1.1 vinjv=2.5 code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* SUPPLIES AND BIASES
vdd2 vdd2 0 {vddv}
vddfb vddfb 0 {vddv}
rfbs vfbs_s vfbs 1k
vfbs vfbs_s 0 0.1
rinj vinj_s vinj 1k
vinj vinj_s 0 {vinjv}
ibn vdd2 ibn 2u
rbn ibn 0 100meg

* REPLICA BIAS
* IBR is the sensor reference's 0.489 V over a high-poly resistor of the replica's own
* type, mirrored in. The replica's IBR x R then holds over the resistor's corners and
* temperature. A fixed 4 uA cost NG1 0.2 V of its margin at reset at ss_hot.
vrefr refr 0 0.489
xrref refr refs 0 sky130_fd_pr__res_high_po w=0.35 l=122
vrefs refs 0 0
fibr vdd2 ibr vrefs 1
rbr ibr 0 100meg

* CONTROL DRIVERS
* Levels of the level shifters, through 1 kOhm.
brstb rstb_s 0 v={vddv*(1-v(rst_l))}
bsg sg_s 0 v={vddv*v(sg_l)}
bsgb sgb_s 0 v={vddv*(1-v(sg_l))}
bsel sel_s 0 v={vddv*v(sel_l)}
btg tg_s 0 v={vtgl+(vddv-vtgl)*v(tg_l)}
bfben fben_s 0 v={vddv*v(fben_l)}
bfbenb fbenb_s 0 v={vddv*(1-v(fben_l))}
bfboff fboff_s 0 v={vddv*v(fboff_l)}
binj5 inj5_s 0 v={vddv*v(inj5_l)}
binj8 inj8_s 0 v={vddv*v(inj8_l)}
vfe0 fe0_s 0 {b0*vddv}
vfe1 fe1_s 0 {b1*vddv}
vfe2 fe2_s 0 {b2*vddv}
vfe3 fe3_s 0 {b3*vddv}
r1 rstb_s rstb 1k
r2 sg_s sg 1k
r3 sgb_s sgb 1k
r4 sel_s sel 1k
r5 tg_s tg 1k
r6 fben_s fben 1k
r7 fbenb_s fbenb 1k
r8 fboff_s fboff 1k
r9 inj5_s inj5 1k
r10 inj8_s inj8 1k
r11 fe0_s fe0 1k
r12 fe1_s fe1 1k
r13 fe2_s fe2 1k
r14 fe3_s fe3 1k

* CORE AND ITS LOADS
* The preamp's two sampling capacitors and the column line load COL.
xcore pd col tg rstb sg sgb sel fben fbenb fe0 fe1 fe2 fe3 fboff inj5 inj8 vinj vfbs vddfb ibn vrst vdd2 0 lofic_core
xrep vrst vfbs ibr vdd2 0 lofic_vrst
xpd pd 0 lofic_pd
ccol col 0 300f
cw_col col 0 100f
