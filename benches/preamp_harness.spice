* The level shifters drive the controls as in the column and run as schematic. Decks
* measure the second of two decisions, from t1.
.include ../circuits/lofic_levelshift.spice
.param vddv={vdd} vddlv={vddl} tc=100n t0=3
.param col_reset=1.2 col_drop=0.18 diff=0 $ COL near the core's reset level, a typical drop
.param first_drop=0.18 $ the first decision's drops, apart so that a deck can hold them
.param drop_a={col_drop+diff/2} drop_b={col_drop-diff/2}

* SUPPLIES AND BIAS
vdd2 vdd2 0 {vddv}
vddl vddl 0 {vddlv}
ibp vdd2 ibp 4u
rbp ibp 0 100meg

* DECISION TIMING
* Two decisions as lofic_ctrl runs them, in clocks from t0 and t1: CA's phase from 0
* (reset 0 to 5, clamp open at 9, sample at 16), CB's from 17 (clamp open at 26, sample
* at 33), XFER from 34 and LATCH at 35. XFER opens at 4 and AZO at 5 of CA's reset.
* The first decision takes equal drops and leaves the store as a search does; only the
* second is measured.
.param t1={t0+39}
.param h={vddlv}
vsa sa_n 0 pwl(0 0
+ {t0*tc+1n} 0 {t0*tc+2n} {h} {(t0+16)*tc+1n} {h} {(t0+16)*tc+2n} 0
+ {t1*tc+1n} 0 {t1*tc+2n} {h} {(t1+16)*tc+1n} {h} {(t1+16)*tc+2n} 0)
vaza aza_n 0 pwl(0 0
+ {t0*tc+1n} 0 {t0*tc+2n} {h} {(t0+9)*tc+1n} {h} {(t0+9)*tc+2n} 0
+ {t1*tc+1n} 0 {t1*tc+2n} {h} {(t1+9)*tc+1n} {h} {(t1+9)*tc+2n} 0)
vsb sb_n 0 pwl(0 0
+ {t0*tc+1n} 0 {t0*tc+2n} {h} {(t0+6)*tc+1n} {h} {(t0+6)*tc+2n} 0
+ {(t0+17)*tc+1n} 0 {(t0+17)*tc+2n} {h} {(t0+33)*tc+1n} {h} {(t0+33)*tc+2n} 0
+ {t1*tc+1n} 0 {t1*tc+2n} {h} {(t1+6)*tc+1n} {h} {(t1+6)*tc+2n} 0
+ {(t1+17)*tc+1n} 0 {(t1+17)*tc+2n} {h} {(t1+33)*tc+1n} {h} {(t1+33)*tc+2n} 0)
vazb azb_n 0 pwl(0 0
+ {t0*tc+1n} 0 {t0*tc+2n} {h} {(t0+6)*tc+1n} {h} {(t0+6)*tc+2n} 0
+ {(t0+17)*tc+1n} 0 {(t0+17)*tc+2n} {h} {(t0+26)*tc+1n} {h} {(t0+26)*tc+2n} 0
+ {t1*tc+1n} 0 {t1*tc+2n} {h} {(t1+6)*tc+1n} {h} {(t1+6)*tc+2n} 0
+ {(t1+17)*tc+1n} 0 {(t1+17)*tc+2n} {h} {(t1+26)*tc+1n} {h} {(t1+26)*tc+2n} 0)
vazo azo_n 0 pwl(0 0
+ {t0*tc+1n} 0 {t0*tc+2n} {h} {(t0+5)*tc+1n} {h} {(t0+5)*tc+2n} 0
+ {t1*tc+1n} 0 {t1*tc+2n} {h} {(t1+5)*tc+1n} {h} {(t1+5)*tc+2n} 0)
vxfer xfer_n 0 pwl(0 0
+ {t0*tc+1n} 0 {t0*tc+2n} {h} {(t0+4)*tc+1n} {h} {(t0+4)*tc+2n} 0
+ {(t0+34)*tc+1n} 0 {(t0+34)*tc+2n} {h} {(t1+4)*tc+1n} {h} {(t1+4)*tc+2n} 0
+ {(t1+34)*tc+1n} 0 {(t1+34)*tc+2n} {h})

* COLUMN LINE
* The pixel's follower drives COL through about 40 kOhm, with 5 ns edges.
vcol col_s 0 pwl(0 {col_reset}
+ {(t0+10)*tc+2n} {col_reset} {(t0+10)*tc+7n} {col_reset-first_drop}
+ {(t0+17)*tc+2n} {col_reset-first_drop} {(t0+17)*tc+7n} {col_reset}
+ {(t0+27)*tc+2n} {col_reset} {(t0+27)*tc+7n} {col_reset-first_drop}
+ {t1*tc+2n} {col_reset-first_drop} {t1*tc+7n} {col_reset}
+ {(t1+10)*tc+2n} {col_reset} {(t1+10)*tc+7n} {col_reset-drop_a}
+ {(t1+17)*tc+2n} {col_reset-drop_a} {(t1+17)*tc+7n} {col_reset}
+ {(t1+27)*tc+2n} {col_reset} {(t1+27)*tc+7n} {col_reset-drop_b})
rcol col_s col 40k
cw_col col 0 100f

* CONTROL PATH
rsa sa_n sa_a 1k
raza aza_n aza_a 1k
rsb sb_n sb_a 1k
razb azb_n azb_a 1k
razo azo_n azo_a 1k
rxfer xfer_n xfer_a 1k
xbsa sa_a 0 0 vddl vddl sa_b sky130_fd_sc_hd__buf_2
xbsb sb_a 0 0 vddl vddl sb_b sky130_fd_sc_hd__buf_2
xbaza aza_a 0 0 vddl vddl aza_b sky130_fd_sc_hd__buf_2
xbazb azb_a 0 0 vddl vddl azb_b sky130_fd_sc_hd__buf_2
xbazo azo_a 0 0 vddl vddl azo_b sky130_fd_sc_hd__buf_2
xbxfer xfer_a 0 0 vddl vddl xfer_b sky130_fd_sc_hd__buf_2
xlsa sa_b sa sab 0 vddl vdd2 0 lofic_levelshift
xlsb sb_b sb sbb 0 vddl vdd2 0 lofic_levelshift
xlaza aza_b aza azab 0 vddl vdd2 0 lofic_levelshift
xlazb azb_b azb azbb 0 vddl vdd2 0 lofic_levelshift
xlazo azo_b azo azob 0 vddl vdd2 0 lofic_levelshift
xlxfer xfer_b xfer xferb 0 vddl vdd2 0 lofic_levelshift

* PREAMP
* Each output carries the latch's input, about 10 fF.
xpre col sa sb aza azb azo xfer outp outn ibp vdd2 0 lofic_preamp
cl_p outp 0 10f
cl_n outn 0 10f
