preamp_op: saturation margins of the pair and the cascodes at the decision, schematic only
.include preamp_harness.spice

* Device names reach the kit's inner model only in the schematic: run with --schematic.
.csparam t_latch={(t1+35)*tc}
.tran 5n {(t1+36)*tc}
.control
set num_threads=1
save xpre.ampp xpre.ampn
+ @m.xpre.xcasc_p.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpre.xcasc_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xpre.xcasc_n.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpre.xcasc_n.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xpre.xpair_p.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpre.xpair_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xpre.xpair_n.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpre.xpair_n.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
run

* MARGINS
* The kit's PMOS report vds and vdsat as magnitudes; the margin is vds - vdsat.
let casc_p_wave = @m.xpre.xcasc_p.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xpre.xcasc_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let casc_n_wave = @m.xpre.xcasc_n.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xpre.xcasc_n.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let pair_p_wave = @m.xpre.xpair_p.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xpre.xpair_p.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let pair_n_wave = @m.xpre.xpair_n.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xpre.xpair_n.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
meas tran casc_p_margin_v find casc_p_wave at=$&t_latch
meas tran casc_n_margin_v find casc_n_wave at=$&t_latch
meas tran pair_p_margin_v find pair_p_wave at=$&t_latch
meas tran pair_n_margin_v find pair_n_wave at=$&t_latch
meas tran ampp_v find v(xpre.ampp) at=$&t_latch
rusage time
.endc
.end
