.subckt lofic_sink COL IBN VSS

* REFERENCE
* IBN (2 uA) flows into a self-cascode diode. The short upper device carries its own
* cascode bias: its lower partner, 4 times weaker, sits in triode at about 0.1 V.
xrh IBN IBN RM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=0.6 pd=5.2 ps=2.6
xrl RM IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=1.2 pd=2.6 ps=5.2

* OUTPUT
* Same pair, 1:1. It stays saturated down to about 0.35 V on COL.
xoh COL IBN OM VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=0.6 pd=5.2 ps=2.6
xol OM IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=1.2 pd=2.6 ps=5.2
.ends lofic_sink
