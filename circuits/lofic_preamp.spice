.subckt lofic_preamp COL SA SB AZA AZB AZO XFER OUTP OUTN IBP VDD2 VSS

* BIAS
* The IBP diode (about 0.84 V) is also the clamp level of the samples, the gates and the
* stored outputs.
xbias_diode IBP IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 uA reference
xbias_sink pbias IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/8 of IBP, 0.5 uA
xbias_pdiode pbias pbias VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for mirror accuracy
xtail tail pbias VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3.4 uA, 8 uA block total with IBP

* INPUT PAIR
* Wells on VDD2 keep the gate-to-bulk charge off the moving tail node.
xpair_p drainn inp tail VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 50 um2, weak inversion, gain above 20
xpair_n drainp inn tail VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 50 um2, weak inversion, gain above 20

* CASCODES
* Without them the output swing reaches the floating gates through the 21 fF Cgd of the pair.
xcasc_p ampn VSS drainn VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little Vds taken from the pair
xcasc_n ampp VSS drainp VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little Vds taken from the pair

* LOADS
* Poly loads, because a triode MOS load of this value has about 50 fF of gate-to-channel
* capacitance and settles too slowly after XFER closes.
* For l = 85 the kit's ngspice library gives 486 kOhm at 27 C (540 at -40 C, 438 at
* 105 C), while the continuous models that the sign-off simulates give 627 kOhm with no
* temperature coefficient (811 kOhm for the earlier l = 110). At l = 110 the loads lifted
* the outputs to 1.6 V at ss_hot, the cascodes left saturation and the gain fell to 4.
* At l = 85 the extracted gain to the stored outputs is 17.8 (tt), 23.9 (ss_cold),
* 12.8 (ff_hot) and 15.7 (ss_hot). Each load is drawn as eight 10.625 um bars in series.
xload_p ampp VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=85 $ 627 kOhm, 1.07 V at 1.7 uA
xload_n ampn VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=85 $ 627 kOhm, 1.07 V at 1.7 uA

* SWING CLAMP
* A fully steered tail would lift one output to about 2.7 V and leave the pair slow to
* return. These diodes limit the differential swing and carry no current near balance.
xclamp_p ampp ampp ampn VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off within 0.5 V of balance
xclamp_n ampn ampn ampp VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off within 0.5 V of balance

* SAMPLING CAPACITORS
* The top plates carry only two switches while the drops are taken, so nearly all of
* each drop at COL is held there.
* Each capacitor is two units on either side of the axis of one common-centroid row.
xcap_a1 topa bota sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF
xcap_a2 topa bota sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF
xcap_b1 topb botb sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF
xcap_b2 topb botb sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF

* BOTTOM-PLATE HOLD
* Once SA or SB opens the bottom plate is held here, not left floating, so the sampled
* drop keeps the whole series capacitance (about 300 fF) when it meets the gates.
xhold_a1 bota VSS sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF
xhold_a2 bota VSS sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF
xhold_b1 botb VSS sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF
xhold_b2 botb VSS sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02 $ 300 fF

* TRANSFER
* The gates stay cut from the samples until both are held, so the pair's tail, which
* moves by tens of mV as the pair is steered, cannot pull a held sample. At the
* decision both gates share their charge with the samples at once and the pair stays
* near balance; about 0.7 of the held drop reaches the gates.
xsw_xa inp XFER topa VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_xb inn XFER topb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection

* OFFSET STORAGE
* While both gates sit on IBP the outputs are stored here against IBP, so the latch
* sees only the change of the differential output since that instant. AZO opens a
* clock after XFER, so the charge XFER leaves on the gates is stored with the offset.
xcap_op OUTP ampp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF, four times the latch input, small for the settling at the store
xcap_on OUTN ampn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF, four times the latch input, small for the settling at the store
xsw_azop OUTP AZO IBP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_azon OUTN AZO IBP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection

* SWITCHES
xsw_sa bota SA COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_sb botb SB COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_aza topa AZA IBP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_azb topb AZB IBP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection

.ends lofic_preamp
