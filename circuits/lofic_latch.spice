.subckt lofic_latch INP INN LATCH CMP VDDL VSS

* STRONGARM
xtail tail LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and wide for a fast start
xin_p midp INP tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2, about 4 mV pair offset sigma
xin_n midn INN tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2, about 4 mV pair offset sigma
xcross_np setb resetb midp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for regeneration speed
xcross_nn resetb setb midn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for regeneration speed
xcross_pp setb resetb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the NMOS pair
xcross_pn resetb setb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the NMOS pair

* PRECHARGE
* Minimum devices: 100 ns of precharge leaves them ample time.
xpre_sp setb LATCH VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_sn resetb LATCH VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_mp midp LATCH VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_mn midn LATCH VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ISOLATION BUFFERS
* The NAND input capacitance depends on the stored state and would give the StrongARM hysteresis.
* Two inverters per side keep its load the same at every evaluation.
xiso_set1_p set setb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiso_set1_n set setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiso_reset1_p reset resetb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiso_reset1_n reset resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiso_set2_p setn set VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiso_set2_n setn set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiso_reset2_p resetn reset VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiso_reset2_n resetn reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* Twice minimum width, so the state flips in well under a nanosecond.
* setn falls when INP > INN and sets q. Both inputs stay high during precharge, which holds the state.
xnand_q_p1 q setn VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_q_p2 q qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_q_n1 q setn nandq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_q_n2 nandq qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_qb_p1 qb resetn VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_qb_p2 qb q VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_qb_n1 qb resetn nandqb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_qb_n2 nandqb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT BUFFER
* Drives the adc bridge or a logic input with a few fF.
xbuf_p CMP qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbuf_n CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PARASITICS
cwire_inp INP VSS 2f
cwire_inn INN VSS 2f
cwire_setb setb VSS 2f
cwire_resetb resetb VSS 2f
cwire_set set VSS 1f
cwire_reset reset VSS 1f
cwire_q q VSS 1f
cwire_qb qb VSS 1f
cwire_latch LATCH VSS 3f
cwire_cmp CMP VSS 5f
.ends lofic_latch
