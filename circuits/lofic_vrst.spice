.subckt lofic_vrst VRST VFBS IBR VDD2 VSS

* CURRENT INPUT
* IBR (4 uA) flows into an NMOS diode and is turned round by a 1:1 PMOS mirror.
xin IBR IBR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy
xmn PG IBR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy
xpd PG PG VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy
xpm VRST PG VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 2 um long for mirror accuracy

* OVERDRIVE RESISTOR
* VRST = VFBS + Vgs(replica) + IBR x R. IBR must come from a reference voltage over a
* high-poly resistor of this type, so the drop stays at 0.489 V over the resistor's
* corners and temperature, and NG1's overdrive at reset moves only with the replica's
* small overdrive at its low current density. 349 squares, about 122 kOhm.
xrov VRST RG VSS sky130_fd_pr__res_high_po w=0.35 l=122

* NG1 REPLICA
* Twelve NG1 copies at a third of a microampere each, and four copies of NG1's source
* switch.
xr1 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr2 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr3 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr4 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr5 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr6 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr7 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr8 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr9 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr10 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr11 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xr12 RG RG RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xs1 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xs2 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xs3 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xs4 RS VDD2 VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* RESET DECOUPLING
* A full-range reset draws 70 fC, which moves 0.5 pF by 0.14 V. The resistor and the
* replica bring it back with a time constant of about 80 ns, well inside a 600 ns
* reset.
xdec VRST VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
cw_vrst VRST VSS 5f
cw_rg RG VSS 3f
cw_pg PG VSS 1f
.ends lofic_vrst
