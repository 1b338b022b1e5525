core: injected ratio of the core over codes, bench-driven controls
.include ../circuits/lofic_core.spice
.include lofic_pd.spice

.param vddv={vdd} vtgl=1.1 code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* SUPPLIES AND BIASES
vdd2 vdd2 0 {vddv}
vdl vdl 0 {vtgl}
rfbs vfbs_s vfbs 1k
vfbs vfbs_s 0 0.45
rinj vinj_s vinj 1k
vinj vinj_s 0 1.5
ibn vdd2 ibn 2u
ibr vdd2 ibr 4u
rbn ibn 0 100meg
rbr ibr 0 100meg

* CONTROLS
* 3.3 V levels with 2 ns edges through 1 kOhm.
.param e=2n
vrstb rstb_s 0 pwl(0 0 1u 0 {1u+e} {vddv} 2u {vddv} {2u+e} 0 3u 0 {3u+e} {vddv})
vinj5 inj5_s 0 pwl(0 0 1.4u 0 {1.4u+e} {vddv} 2.1u {vddv} {2.1u+e} 0)
vinj8 inj8_s 0 pwl(0 0 3.4u 0 {3.4u+e} {vddv})
vfboff fboff_s 0 pwl(0 {vddv} 2.1u {vddv} {2.1u+e} 0)
vfben fben_s 0 pwl(0 0 2.1u 0 {2.1u+e} {vddv})
vfbenb fbenb_s 0 pwl(0 {vddv} 2.1u {vddv} {2.1u+e} 0)
vsg sg_s 0 {vddv}
vsgb sgb_s 0 0
vsel sel_s 0 {vddv}
vtg tg_s 0 {vtgl}
vfe0 fe0_s 0 {b0*vddv}
vfe1 fe1_s 0 {b1*vddv}
vfe2 fe2_s 0 {b2*vddv}
vfe3 fe3_s 0 {b3*vddv}
r1 rstb_s rstb 1k
r2 inj5_s inj5 1k
r3 inj8_s inj8 1k
r4 fboff_s fboff 1k
r5 fben_s fben 1k
r6 fbenb_s fbenb 1k
r7 sg_s sg 1k
r8 sgb_s sgb 1k
r9 sel_s sel 1k
r10 tg_s tg 1k
r11 fe0_s fe0 1k
r12 fe1_s fe1 1k
r13 fe2_s fe2 1k
r14 fe3_s fe3 1k

* DUT
xcore pd col tg rstb sg sgb sel fben fbenb fe0 fe1 fe2 fe3 fboff inj5 inj8 vinj vfbs vdd2 ibn ibr vdd2 0 lofic_core
xpd pd 0 lofic_pd
cpdload col 0 200f

.tran 2n 4u
.control
save col xcore.vrst xcore.csx xcore.csy
run
meas tran vr1 find v(col) at=1.35u
meas tran vs1 find v(col) at=2.0u
meas tran vr2 find v(col) at=3.35u
meas tran vs2 find v(col) at=4.0u
meas tran vrst find v(xcore.vrst) at=0.9u
meas tran csx_r find v(xcore.csx) at=3.35u
meas tran csy_r find v(xcore.csy) at=3.35u
meas tran csy_s find v(xcore.csy) at=4.0u
meas tran csx_s find v(xcore.csx) at=4.0u
let ratio = 1.6*(vr1-vs1)/(vr2-vs2)
print ratio
let doff = vr1-vs1
let don = vr2-vs2
print doff don
.endc
.end
