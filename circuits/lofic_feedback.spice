.subckt lofic_feedback CSX CSY FBEN FBENB FE0 FE1 FE2 FE3 FBOFF VFBS VDDFB VDD2 VSS

* COMMON-SOURCE STAGE
* W/L 0.07 puts 0.7 V of overdrive at the 1.33 uA reset current, so NG1 stays
* on 0.5 V lower at the bottom of the range. The source switch drops under 10 mV.
xng1 CSY CSX NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=7.14 ad=0.3 as=0.3 pd=2.2 ps=2.2
xsw NS1 FBEN VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* HEADER
xhd NGT FBENB VDDFB VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ drops under 10 mV at 1.3 uA

* DIODE LOAD NG2
* One 0.5 um wide stack in an isolated p-well tied to CSY. A = sqrt(L2/L1) for equal
* widths, and L2 runs from 11.2 um (code 0, A = 1.25) to 19.6 um (code 15, A = 1.66)
* in 0.63 um units. The trim range is centred on the A of about 1.47 that every
* corner needs for a ratio of 1.60. The eight-unit segment is drawn 4.0 um long, not
* 5.04 um, because the bypass switches leave the short segments weaker than their
* length, and a full-length segment made the step from code 7 to 8 five LSB wide.
xs3 NGT NGT N2 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4.0 ad=0.3 as=0.15 pd=2.2 ps=1.1
xs2 N2 NGT N1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.52 ad=0.15 as=0.15 pd=1.1 ps=1.1
xs1 N1 NGT N0 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.26 ad=0.15 as=0.15 pd=1.1 ps=1.1
xs0 N0 NGT NB CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.63 ad=0.15 as=0.15 pd=1.1 ps=1.1
xbase NB NGT CSY CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=11.2 ad=0.15 as=0.3 pd=1.1 ps=2.2

* SEGMENT BYPASSES
* A high FE opens the bypass and inserts the segment. PMOS, because the stack nodes
* sit 1.5 to 2.6 V up; 4 um keeps each switch under a fifth of a unit segment.
xp3 NGT FE3 N2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp2 N2 FE2 N1 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp1 N1 FE1 N0 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp0 N0 FE0 NB VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* BOTTOM-PLATE CLAMP
xycl CSY FBOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ ties CSY down within a few ns

* WELL AND WIRE LOADS
* The isolated p-well hangs on CSY. The stack folds into four rows, so the well
* stays near 35 um2 (0.38 fF/um2), which the strobe settling at ss_cold needs.
cwell CSY VSS 13f
cw_ngt NGT VSS 1f
cw_csx CSX VSS 1f
cw_ns1 NS1 VSS 0.5f
.ends lofic_feedback
