.subckt lofic_pd PD VSS cpd=2f vpin=1.0

* PINNED PHOTODIODE
* Its charge stops growing at the pinning voltage, so an empty diode takes no more
* charge from FD through TG. The 0.05 fF floor keeps the node defined when empty.
bq PD VSS I = ddt({cpd}*(v(PD) - 0.02*ln(1 + exp((v(PD) - {vpin})/0.02))))
cfloor PD VSS 0.05f
.ends lofic_pd
