.subckt lofic_injector CSX M5 M8 INJ5 INJ8 VINJ VSS

* UNIT PAIRS
* Each unit is two 1 um x 1 um MIMs (2.6 fF each) in series, which halves the load
* that the injector puts on CSX. Separate instances, so each capacitor draws its own
* mismatch. A group's pairs share one midpoint.
xt1 CSX M5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb1 M5 B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt2 CSX M5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb2 M5 B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt3 CSX M5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb3 M5 B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt4 CSX M5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb4 M5 B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt5 CSX M5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb5 M5 B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt6 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb6 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt7 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb7 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt8 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb8 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt9 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb9 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt10 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb10 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt11 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb11 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt12 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb12 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xt13 CSX M8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xb13 M8 B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* MIDPOINT BIAS
* A midpoint between two MIMs has no DC path of its own, so each rests on the drain
* junction of an off PMOS in its group's driver n-well on VINJ. The operating point
* puts it at VINJ, but after a power-up from zero it sits 0.55 to 0.69 V below VINJ,
* as only that device's leakage pulls it up, and it steps down from wherever it sits.
* It rises above VINJ by 0.23 V for a few nanoseconds when the feedback turns on under
* reset, far from the junction's conduction. At 105 C, when CSX lifts between strobes,
* it can sit about 0.1 V above VINJ for microseconds, and the off PMOS's channel then
* leaks enough to move the charge ratio by up to 0.9 % (doc/notes/photocharge-ratio-gap.md).
* It adds about 0.3 fF. The kit's p+ diode would do the same on silicon, but in ngspice it leaves
* the operating point singular at the midpoint, so the junction is drawn as an off
* device.
xk5 M5 VINJ VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.15 as=0.15 pd=1.5 ps=1.5
xk8 M8 VINJ VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.15 as=0.15 pd=1.5 ps=1.5

* BOTTOM-PLATE DRIVERS
* Inverters on VINJ, with the PMOS wells on VINJ too. A low INJ holds the bottoms at
* VINJ and a high one steps them to 0, so the injected charge only ever pulls CSX down.
* Minimum devices give 2 to 5 ns edges.
xp5 B5 INJ5 VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xn5 B5 INJ5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xp8 B8 INJ8 VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xn8 B8 INJ8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
.ends lofic_injector
