.subckt lofic_levelshift IN OUT OUTB VLO VDDL VDD2 VSS

* INPUT INVERTER (VDDL)
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for a balanced edge
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum width

* CROSS-COUPLED STAGE (VDD2)
* The pull-downs see only VDDL on their gates, so they are sized to win against the
* long PMOS loads at VDDL = 1.62 V with the slow corner in mind.
XMNA XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ overpowers the PMOS load
XMNB X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ overpowers the PMOS load
XMPA XB X VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak load, long channel
XMPB X XB VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak load, long channel

* OUTPUT SPLITTER (VDD2 to VLO)
* OUT and OUTB drive the two halves of the CMOS separation gate, so they must switch
* together. Taken from X and XB they were 0.65 ns apart (XB rises through the weak
* load), and the late NMOS edge put 0.2 V of feedthrough on FD. Both outputs now come
* from one node N: OUT through an always-on pass gate, OUTB through an inverter sized
* to the same delay (under 30 ps apart at the three corners). The NMOS sources sit on
* VLO while their bodies stay on the substrate, so the pull-downs are sized for the
* body effect at VLO = 1.2 V.
XMPN N XB VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 20 fF rise under 5 ns
XMNN N XB VLO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 20 fF fall with 2 V of drive
XMPG OUT VSS N VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ delay matched to the OUTB inverter
XMNG OUT VDD2 N VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ delay matched to the OUTB inverter
XMPOB OUTB N VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ delay matched to the pass gate
XMNOB OUTB N VLO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ delay matched to the pass gate

* WIRE LOADS
CWINB INB VSS 0.5f
CWX X VSS 1f
CWXB XB VSS 1f
CWN N VSS 1f
CWOUT OUT VSS 2f
CWOUTB OUTB VSS 2f

.ends lofic_levelshift
