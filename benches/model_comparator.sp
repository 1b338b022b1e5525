model comparator: one search decision of the preamp and latch over a grid of COL differentials
* The caller sets col_reset and col_drop, COL's reset level and a typical drop.
.param vddv={vdd} vddlv={vddl} diff=0 tc=100n t0=3
.param drop_a={col_drop+diff/2} drop_b={col_drop-diff/2}

* SUPPLIES AND BIASES
vdd2 vdd2 0 {vddv}
vddl vddl 0 {vddlv}
ibp vdd2 ibp 4u
rbp ibp 0 100meg

* DECISION TIMING
* Two decisions as lofic_ctrl runs them, in clocks from t0 and t1: CA's phase from 0
* (reset 0 to 5, clamp open at 9, 5 units at 10, sample at 16), CB's from 17 (reset
* 17 to 22, clamp open at 26, 8 units at 27, sample at 33), XFER from 34 and LATCH at
* 35. CB is cleared and the gates held through XFER in CA's reset. Outputs follow the
* clock by 1 ns, with the bridges' 1 ns edges.
* The first decision, with equal drops, leaves the preamp and the offset store as a
* search does; only the second is measured.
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
vlatch latch_n 0 pwl(0 0
+ {(t0+35)*tc+1n} 0 {(t0+35)*tc+2n} {h} {(t0+36)*tc+1n} {h} {(t0+36)*tc+2n} 0
+ {(t1+35)*tc+1n} 0 {(t1+35)*tc+2n} {h} {(t1+36)*tc+1n} {h} {(t1+36)*tc+2n} 0)

* COLUMN LINE
* The pixel's follower drives COL with about 40 kOhm. Each drop arrives with the
* injector's edge and leaves at the next reset.
vcol col_s 0 pwl(0 {col_reset}
+ {(t0+10)*tc+2n} {col_reset} {(t0+10)*tc+7n} {col_reset-col_drop}
+ {(t0+17)*tc+2n} {col_reset-col_drop} {(t0+17)*tc+7n} {col_reset}
+ {(t0+27)*tc+2n} {col_reset} {(t0+27)*tc+7n} {col_reset-col_drop}
+ {t1*tc+2n} {col_reset-col_drop} {t1*tc+7n} {col_reset}
+ {(t1+10)*tc+2n} {col_reset} {(t1+10)*tc+7n} {col_reset-drop_a}
+ {(t1+17)*tc+2n} {col_reset-drop_a} {(t1+17)*tc+7n} {col_reset}
+ {(t1+27)*tc+2n} {col_reset} {(t1+27)*tc+7n} {col_reset-drop_b})
rcol col_s col 40k
cw_col col 0 100f

* CONTROL PATH
* Kit buffers and the column's level shifters, as the controller's outputs reach the preamp.
rsa sa_n sa_a 1k
raza aza_n aza_a 1k
rsb sb_n sb_a 1k
razb azb_n azb_a 1k
razo azo_n azo_a 1k
rxfer xfer_n xfer_a 1k
rlatch latch_n latch_a 1k
xbsa sa_a 0 0 vddl vddl sa_b sky130_fd_sc_hd__buf_2
xbsb sb_a 0 0 vddl vddl sb_b sky130_fd_sc_hd__buf_2
xbaza aza_a 0 0 vddl vddl aza_b sky130_fd_sc_hd__buf_2
xbazb azb_a 0 0 vddl vddl azb_b sky130_fd_sc_hd__buf_2
xbazo azo_a 0 0 vddl vddl azo_b sky130_fd_sc_hd__buf_2
xbxfer xfer_a 0 0 vddl vddl xfer_b sky130_fd_sc_hd__buf_2
xblatch latch_a 0 0 vddl vddl latch sky130_fd_sc_hd__buf_2
xlsa sa_b sa sab 0 vddl vdd2 0 lofic_levelshift
xlsb sb_b sb sbb 0 vddl vdd2 0 lofic_levelshift
xlaza aza_b aza azab 0 vddl vdd2 0 lofic_levelshift
xlazb azb_b azb azbb 0 vddl vdd2 0 lofic_levelshift
xlazo azo_b azo azob 0 vddl vdd2 0 lofic_levelshift
xlxfer xfer_b xfer xferb 0 vddl vdd2 0 lofic_levelshift

* COMPARATOR
* The level shifters swing between 0 and VDD2, and the latch side between 0 and VDDL.
xpre col sa sb aza azb azo xfer outp outn ibp vdd2 0 lofic_preamp
xlat outp outn latch cmp vddl 0 lofic_latch
ccmp cmp 0 5f

.csparam t_cmp={(t1+36.5)*tc}
.csparam half_vdd={vdd/2}
.csparam half_vddl={vddl/2}
.tran 10n {(t1+37)*tc}
.control
set num_threads=1
save col cmp latch aza azb sa sb xpre.inp xpre.inn outp outn

* Runs 0 and 1 take COL differentials of -20 and +20 mV for the gain, and 2 to 23 a
* grid from -1.5 to +1.5 mV. A bisection is not used: near its trip the latch decides
* differently for inputs a few mV apart at its own inputs, not monotonically, so only a
* grid shows the band. Each run prints its nominal differential, the drops COL held on
* CA and CB, the pair's differential at LATCH and CMP a clock later.
let step = 0
while step < 24
  if step = 0
    let diff = -0.02
  end
  if step = 1
    let diff = 0.02
  end
  if step > 1
    let diff = -1.5e-3 + (step - 2)*3e-3/21
  end
  alterparam diff = $&diff
  reset
  run

* The level shifters swing between 0 and VDD2, and the latch side between 0 and VDDL.
  let pair_wave = v(xpre.inp) - v(xpre.inn)
  meas tran col_a0 find v(col) when v(aza)=$&half_vdd fall=2
  meas tran col_a1 find v(col) when v(sa)=$&half_vdd fall=2
  meas tran col_b0 find v(col) when v(azb)=$&half_vdd fall=4
  meas tran col_b1 find v(col) when v(sb)=$&half_vdd fall=4
  meas tran pair find pair_wave when v(latch)=$&half_vddl rise=2
  meas tran cmp_level find v(cmp) at=$&t_cmp
  let held_a = col_a0 - col_a1
  let held_b = col_b0 - col_b1
  echo decision = $&diff $&held_a $&held_b $&pair $&cmp_level
  if step = 0
    wrdata comparator_low.dat v(col) v(xpre.inp) v(xpre.inn) v(outp) v(outn) v(cmp)
  end
  destroy all
  let step = step + 1
end
rusage time
.endc
.end
