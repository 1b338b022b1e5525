.subckt lofic_injector CSX INJ5 INJ8 VINJ VSS

* UNIT CAPACITORS
* 1 um x 1 um, 2.6 fF each. Separate instances, so each unit draws its own mismatch.
xu1 CSX B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu2 CSX B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3 CSX B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4 CSX B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu5 CSX B5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu6 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu7 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu8 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu9 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu10 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu11 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu12 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu13 CSX B8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BOTTOM-PLATE DRIVERS
* Inverters on VINJ, with the PMOS wells on VINJ too. A low INJ holds the bottoms at
* VINJ and a high one steps them to 0, so the injected charge only ever pulls CSX down.
* Minimum devices give 2 to 5 ns edges.
xp5 B5 INJ5 VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xn5 B5 INJ5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xp8 B8 INJ8 VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
xn8 B8 INJ8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* PLATE AND WIRE LOADS
cb5 B5 VSS 0.8f
cb8 B8 VSS 1.2f
cw_csx CSX VSS 1.5f
.ends lofic_injector
