.subckt lofic_pd PD VSS cpd=2f vpin=1.0 knee=0.03

* PINNED PHOTODIODE
* Its charge stops growing at the pinning voltage, so an empty diode takes no more
* charge from FD through TG. The charge is formed on an auxiliary node (1 V per fC)
* and a linear capacitor there is differentiated, which keeps the integration
* charge-conserving. The knee is written so that exp() never overflows.
bq QN VSS V = {1/1f}*{cpd}*(v(PD) - {knee}*(max((v(PD) - {vpin})/{knee}, 0)
+ + ln(1 + exp(-abs((v(PD) - {vpin})/{knee})))))
vq QN QM 0
cq QM VSS 1f
fq PD VSS vq 1
cfloor PD VSS 0.2f
.ends lofic_pd
