.subckt lofic_feedback CSX CSY FBEN FBENB FE0 FE1 FE2 FE3 FBOFF VFBS VDDFB VDD2 VSS

* COMMON-SOURCE STAGE
* 0.42 um wide and 8.5 um long, the gate area of the earlier 0.5 x 7.14 um device, so
* the same reset current buys about 20 % more overdrive. The source switch drops under
* 10 mV.
xng1 CSY CSX NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xsw NS1 FBEN VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* HEADER
xhd NGT FBENB VDDFB VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ drops under 10 mV at 1.3 uA

* DIODE LOAD NG2
* One 0.5 um wide stack in an isolated p-well tied to CSY, so A = sqrt((W1/L1)/(W2/L2)).
* L2 runs from 10.6 um (code 0) to 19.6 um (code 15) in 0.6 um units, which spans A of
* about 1.02 to 1.39 around the 1.2 that a ratio of 1.60 needs with the series injector.
xs3 NGT NGT N2 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4.8 ad=0.3 as=0.15 pd=2.2 ps=1.1
xs2 N2 NGT N1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.4 ad=0.15 as=0.15 pd=1.1 ps=1.1
xs1 N1 NGT N0 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.2 ad=0.15 as=0.15 pd=1.1 ps=1.1
xs0 N0 NGT NB CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.6 ad=0.15 as=0.15 pd=1.1 ps=1.1
xbase NB NGT CSY CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10.6 ad=0.15 as=0.3 pd=1.1 ps=2.2

* SEGMENT BYPASSES
* A high FE opens the bypass and inserts the segment. The top switch sees NGT, close to
* VDDFB, and stays a PMOS. The three lower segments sit 0.2 to 0.5 V above CSY, which
* is 1.3 V at cold reset and 2.4 V at the bottom of the range, so each takes a CMOS
* pair: the NMOS in the stack's p-well carries the top of the range and the PMOS, in an
* n-well tied to its upper terminal, the bottom. A PMOS with its well on VDD2 kept only
* 30 mV of overdrive at cold reset.
xp3 NGT FE3 N2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp2 N2 FE2 N1 N2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp1 N1 FE1 N0 N1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp0 N0 FE0 NB N0 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xn2 N2 FEB2 N1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xn1 N1 FEB1 N0 CSY sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xn0 N0 FEB0 NB CSY sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* BYPASS GATE INVERTERS
xip2 FEB2 FE2 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xin2 FEB2 FE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xip1 FEB1 FE1 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xin1 FEB1 FE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xip0 FEB0 FE0 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xin0 FEB0 FE0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0

* BOTTOM-PLATE CLAMP
xycl CSY FBOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ ties CSY down within a few ns

* WELL AND WIRE LOADS
* The isolated p-well hangs on CSY. The stack folds into four rows, so the well
* stays near 35 um2 (0.38 fF/um2), which the strobe settling at ss_cold needs. Each
* bypass n-well adds about 1.5 fF to substrate on its own node.
cwell CSY VSS 13f
cw_ngt NGT VSS 1f
cw_n2 N2 VSS 1.5f
cw_n1 N1 VSS 1.5f
cw_n0 N0 VSS 1.5f
cw_csx CSX VSS 1f
cw_ns1 NS1 VSS 0.5f
.ends lofic_feedback
