.subckt lofic_preamp COL SA SB AZA AZB OUTP OUTN IBP VDD2 VSS

* BIAS
* The IBP diode (about 0.84 V) is also the clamp level of both inputs.
xbias_diode IBP IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 uA reference
xbias_sink pbias IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/8 of IBP, 0.5 uA
xbias_pdiode pbias pbias VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for mirror accuracy
xtail tail pbias VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3.4 uA, 8 uA block total with IBP

* INPUT PAIR
* Wells on VDD2 keep the gate-to-bulk charge off the moving tail node.
xpair_p drainn inp tail VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 50 um2, weak inversion, low intrinsic Cgs
xpair_n drainp inn tail VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 50 um2, weak inversion, low intrinsic Cgs

* CASCODES
* Without them the output swing reaches the floating inputs through the 21 fF Cgd of the pair.
xcasc_p OUTN VSS drainn VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little Vds taken from the pair
xcasc_n OUTP VSS drainp VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little Vds taken from the pair

* LOADS
* Poly loads, because a triode MOS load of this value has about 50 fF of gate-to-channel
* capacitance and settles too slowly after SB opens.
xload_p OUTP VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=86 $ 630 kOhm, 1.1 V at 1.75 uA
xload_n OUTN VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=86 $ 630 kOhm, 1.1 V at 1.75 uA

* SWING CLAMP
* A fully steered tail would lift one output to about 2.1 V. These diodes limit the
* differential swing so both outputs stay below 1.8 V, and carry no current near balance.
xclamp_p OUTP OUTP OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off within 0.5 V of balance
xclamp_n OUTN OUTN OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off within 0.5 V of balance

* SAMPLING CAPACITORS
xcap_a inp bota sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF
xcap_b inn botb sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF

* HOLD CAPACITORS
* Once SA or SB opens the bottom plate floats, and the held input sees the tail move
* through the pair's gate capacitance while the other input takes its sample. That
* moves it by about 1.5 % of the other input's step with 600 fF here (3 % with 200 fF),
* an error that the search's two passes cancel only while neither reaches a code end.
xhold_a inp VSS sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 600 fF
xhold_b inn VSS sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 600 fF

* SWITCHES
xsw_sa bota SA COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_sb botb SB COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_aza inp AZA IBP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
xsw_azb inn AZB IBP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection

* PARASITICS
cbot_a bota VSS 15f $ MIM bottom plate to substrate, 5 % of CA
cbot_b botb VSS 15f $ MIM bottom plate to substrate, 5 % of CB
cwire_col COL VSS 10f
cwire_inp inp VSS 5f
cwire_inn inn VSS 5f
cwire_drainp drainp VSS 3f
cwire_drainn drainn VSS 3f
cwire_outp OUTP VSS 10f
cwire_outn OUTN VSS 10f
cwire_tail tail VSS 3f
cwire_ibp IBP VSS 5f
.ends lofic_preamp
