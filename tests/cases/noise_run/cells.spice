* The cells of bench noise
* lofic_core, extracted by Magic
.subckt lofic_core PD COL TG RSTB SG SGB SEL FBEN FBENB FE0 FE1 FE2 FE3 FBOFF INJ5 INJ8 VINJ VFBS VDDFB IBN VRST VDD2 VSS
X0 csx m5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 csx m5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 xfb_n2 FE3 xfb_ngt VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 VDD2 fd xpix_sfs xpix_sfs sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 xinj_b5 INJ5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X6 xfb_s2_1 xfb_ngt xfb_s2_2 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X7 xfb_s3_6 xfb_ngt xfb_s3_7 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 xfb_feb2 FE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X10 ns1 FBEN VFBS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X11 xfb_n0 xfb_ngt xfb_nb csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.5
X12 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X13 xfb_feb0 FE0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X14 xfb_n1 xfb_ngt xfb_s1_1 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X15 VSS FBOFF csy VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X17 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X18 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X19 IBN IBN xsink_rm VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X20 csy csx ns1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8.5
X21 xfb_s3_2 xfb_ngt xfb_s3_3 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X22 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X23 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X24 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X25 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X26 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X27 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X28 xfb_feb1 FE1 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X29 VSS FE1 xfb_feb1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X30 xsink_om IBN COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X31 xfb_s3_3 xfb_ngt xfb_s3_4 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X32 xfb_ngt xfb_ngt xfb_s3_1 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.5
X33 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X34 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X35 xfb_nb FE0 xfb_n0 xfb_n0 sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X36 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X37 VINJ VINJ m8 VINJ sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X38 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X39 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X40 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X41 m5 xinj_b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X42 VSS IBN xsink_om VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X43 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X44 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X45 xfb_n2 xfb_feb2 xfb_n1 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X46 xfb_s2_3 xfb_ngt xfb_n1 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X47 csx m5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X48 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X49 csx csy sky130_fd_pr__cap_mim_m3_1 l=4.32 w=4.32
X50 xfb_n1 FE2 xfb_n2 xfb_n2 sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X51 VDDFB FBENB xfb_ngt VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X52 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X53 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X54 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X55 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X56 csx RSTB VRST VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X57 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X58 xfb_s3_7 xfb_ngt xfb_n2 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X59 m5 xinj_b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X60 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X61 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X62 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X63 m5 xinj_b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X64 xfb_s3_5 xfb_ngt xfb_s3_6 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X65 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X66 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X67 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X68 VDD2 FE0 xfb_feb0 VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X69 xfb_n2 xfb_ngt xfb_s2_1 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X70 fd SGB csx VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X71 csx SG fd VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X72 VDD2 FE2 xfb_feb2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X73 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X74 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X75 m5 VINJ VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X76 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X77 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X78 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X79 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X80 VINJ INJ5 xinj_b5 VINJ sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X81 csx m5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X82 csx m5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X83 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X84 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X85 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X86 xfb_s3_1 xfb_ngt xfb_s3_2 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X87 xpix_sfs SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X88 xsink_rm IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X89 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X90 xfb_n0 FE1 xfb_n1 xfb_n1 sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X91 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X92 xfb_n0 xfb_feb0 xfb_nb csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X140 xfb_ns2 FBEN csy csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X141 xfb_ns2 FBENB csy xfb_ns2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X93 xfb_nb xfb_ngt xfb_ns2 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=14.85
X94 xfb_s3_4 xfb_ngt xfb_s3_5 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X95 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X96 VSS INJ8 xinj_b8 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X97 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X98 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X99 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X100 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X101 xfb_s2_2 xfb_ngt xfb_s2_3 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.5
X102 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X103 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X104 m8 xinj_b8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X105 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X106 fd TG PD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X107 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X108 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X109 m5 xinj_b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X110 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X111 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X112 m5 xinj_b5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X113 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X114 xfb_s1_1 xfb_ngt xfb_n0 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.5
X115 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X116 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X117 csx m8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X118 xfb_n1 xfb_feb1 xfb_n0 csy sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X119 xinj_b8 INJ8 VINJ VINJ sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
Cw0 COL IBN 2.0497e-16
Cw1 COL SEL 3.874e-17
Cw7 FBEN VFBS 1.1288e-16
.ends lofic_core
