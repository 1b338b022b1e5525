.subckt lofic_feedback CSX CSY NS1 FBEN FBENB FE0 FE1 FE2 FE3 FBOFF VFBS VDDFB VDD2 VSS

* COMMON-SOURCE STAGE
* 0.42 um wide and 8.5 um long, the gate area of the earlier 0.5 x 7.14 um device, so
* the same reset current buys about 20 % more overdrive. The source switch drops under
* 10 mV. It is 1 um long: at 0.5 um, with VFBS at 0.1 V, the kit's noise model gives
* the fully-on switch a NaN thermal noise at 105 C and the noise bench cannot run.
xng1 CSY CSX NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
xsw NS1 FBEN VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2

* HEADER
xhd NGT FBENB VDDFB VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ drops under 10 mV at 2 uA

* DIODE LOAD NG2
* A stack in an isolated p-well tied to CSY, so A = sqrt((W1/L1)/(W2/L2)) with L2/W2
* the sum of its squares. The base is 0.42 um wide and 12.2 um long, and the segments
* are strings of 1, 2, 4 and 8 unit cells of the minimum 0.42 x 0.5 um. The drawn core
* carries wiring on CSX that these leaves do not show, and the base is sized for the
* extracted core: there 1.60 falls at codes 6 to 9 over the corners and crossings,
* while the schematic alone reads 1.63 to 1.74 at tt. The minimum cells keep the step
* near 0.006 of ratio, and with it A at code 15 inside the headroom NG1 needs at cold
* reset. NG2's gate sits on NGT, held by the header, so its channel capacitance loads
* CSY: the minimum width keeps it small.
* Each cell acts shorter than drawn. Single segments of 1, 2, 4 and 8 units
* therefore weighed less than binary at the low end, and the step from code 7 to 8
* came out two LSB wide; strings of equal cells keep the weights binary.
xs3_1 NGT NGT S3_1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.13 pd=2.0 ps=1.0
xs3_2 S3_1 NGT S3_2 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs3_3 S3_2 NGT S3_3 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs3_4 S3_3 NGT S3_4 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs3_5 S3_4 NGT S3_5 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs3_6 S3_5 NGT S3_6 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs3_7 S3_6 NGT S3_7 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs3_8 S3_7 NGT N2 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs2_1 N2 NGT S2_1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs2_2 S2_1 NGT S2_2 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs2_3 S2_2 NGT S2_3 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs2_4 S2_3 NGT N1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs1_1 N1 NGT S1_1 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs1_2 S1_1 NGT N0 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xs0_1 N0 NGT NB CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.0 ps=1.0
xbase NB NGT NS2 CSY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12.2 ad=0.13 as=0.25 pd=1.0 ps=2.0

* STACK FOOT SWITCH
* Opens with the header, so the charge on NGT and the stack stays off CSY between
* strobes. CMOS for the same reason as the bypasses.
xfn NS2 FBEN CSY CSY sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ small: its drop at 1.5 uA is a few mV, and its charge lands on CSY
xfp CSY FBENB NS2 NS2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ as the NMOS, for the bottom of the range

* SEGMENT BYPASSES
* A high FE opens the bypass and inserts the segment. The top switch sees NGT, close to
* VDDFB, and stays a PMOS. The three lower segments sit within 0.5 V of CSY, which runs
* from 1.0 V (cold reset, code 15) to above 2.2 V (bottom of the range), so each takes
* a CMOS pair: the NMOS in the stack's p-well carries the top of the range and the
* PMOS, in an n-well tied to its upper terminal, the bottom. A PMOS with its well on
* VDD2 kept only 30 mV of overdrive at cold reset.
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
.ends lofic_feedback
