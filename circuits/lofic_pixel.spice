.subckt lofic_pixel PD FD CSX CSY COL TG RSTB SG SGB SEL VRST VDD2 VSS

* TRANSFER GATE
* Its low level VTGL sets the overflow barrier, so it stays a plain 5 V NMOS.
xtg FD TG PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ minimum, small FD load

* RESET GATE
* PMOS, so CSX reaches VRST at every corner.
xprst CSX RSTB VRST VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ resets 140 fF in a few ns

* SEPARATION GATE
* CMOS pair: the NMOS passes the bottom of the range, the PMOS the top up to VRST.
xsgn FD SG CSX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ minimum, least charge on FD
xsgp FD SGB CSX VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ minimum, least charge on FD

* FOLLOWER AND SELECT
* The follower sits in an isolated p-well tied to its source. Without body effect
* COL stays above 0.6 V at the bottom of the range, which the cascoded sink needs.
xsf VDD2 FD SFS SFS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 25 uS at 2 uA, gate small against FD
xsel SFS SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ under 5 kOhm at the bottom of the range

* LOFIC CAPACITOR
* 4.32 um square gives 40 fF. Top plate (c0) on the floating node.
xcs CSX CSY sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
.ends lofic_pixel
