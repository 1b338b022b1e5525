.subckt lofic_vrst VRST VFBS IBR VDD2 VSS

* CURRENT INPUT
* IBR (4 uA) flows into an NMOS diode and is turned round by a 1:1 PMOS mirror.
xin IBR IBR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy
xmn PG IBR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy
xpd PG PG VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy
xpm VRST PG VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy

* NG1 REPLICA
* Three NG1 copies and three source switches at 4 uA put each copy at NG1's reset
* current (1.33 uA), so VRST = VFBS + Vgs(NG1) at every corner and temperature.
xr1 VRST VRST RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=7.14 ad=0.3 as=0.3 pd=2.2 ps=2.2
xr2 VRST VRST RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=7.14 ad=0.3 as=0.3 pd=2.2 ps=2.2
xr3 VRST VRST RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=7.14 ad=0.3 as=0.3 pd=2.2 ps=2.2
xs1 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs2 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs3 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* RESET DECOUPLING
* A full-range reset draws 70 fC, which moves 0.5 pF by 0.14 V. The replica's 11 uS
* brings it back with a 45 ns time constant, well inside a 600 ns reset.
xdec VRST VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
cw_vrst VRST VSS 5f
cw_pg PG VSS 1f
.ends lofic_vrst
