.include lofic_core.spice
.include lofic_preamp.spice
.include lofic_latch.spice
.include lofic_levelshift.spice
.include lofic_vrst.spice

.subckt lofic_column PD COL RST TG SG SEL FBEN FBOFF FE0 FE1 FE2 FE3 INJ5 INJ8 SA SB AZA AZB
+ AZO XFER LATCH CMP VINJ VFBS VDDFB VTGL IBN IBP IBR VDD2 VDDL VSS

* LOGIC BUFFERS
* Kit buffers take the controller's outputs at VDDL and drive the shifters.
xbrst RST VSS VSS VDDL VDDL rst_b sky130_fd_sc_hd__buf_2
xbtg TG VSS VSS VDDL VDDL tg_b sky130_fd_sc_hd__buf_2
xbsg SG VSS VSS VDDL VDDL sg_b sky130_fd_sc_hd__buf_2
xbsel SEL VSS VSS VDDL VDDL sel_b sky130_fd_sc_hd__buf_2
xbfben FBEN VSS VSS VDDL VDDL fben_b sky130_fd_sc_hd__buf_2
xbfboff FBOFF VSS VSS VDDL VDDL fboff_b sky130_fd_sc_hd__buf_2
xbfe0 FE0 VSS VSS VDDL VDDL fe0_b sky130_fd_sc_hd__buf_2
xbfe1 FE1 VSS VSS VDDL VDDL fe1_b sky130_fd_sc_hd__buf_2
xbfe2 FE2 VSS VSS VDDL VDDL fe2_b sky130_fd_sc_hd__buf_2
xbfe3 FE3 VSS VSS VDDL VDDL fe3_b sky130_fd_sc_hd__buf_2
xbinj5 INJ5 VSS VSS VDDL VDDL inj5_b sky130_fd_sc_hd__buf_2
xbinj8 INJ8 VSS VSS VDDL VDDL inj8_b sky130_fd_sc_hd__buf_2
xbsa SA VSS VSS VDDL VDDL sa_b sky130_fd_sc_hd__buf_2
xbsb SB VSS VSS VDDL VDDL sb_b sky130_fd_sc_hd__buf_2
xbaza AZA VSS VSS VDDL VDDL aza_b sky130_fd_sc_hd__buf_2
xbazb AZB VSS VSS VDDL VDDL azb_b sky130_fd_sc_hd__buf_2
xbazo AZO VSS VSS VDDL VDDL azo_b sky130_fd_sc_hd__buf_2
xbxfer XFER VSS VSS VDDL VDDL xfer_b sky130_fd_sc_hd__buf_2
xblatch LATCH VSS VSS VDDL VDDL latch_b sky130_fd_sc_hd__buf_2

* LEVEL SHIFTERS
* TG swings between VTGL and VDD2, every other control between VSS and VDD2.
xlrst rst_b rst_h rstb_h VSS VDDL VDD2 VSS lofic_levelshift
xltg tg_b tg_h tgb_h VTGL VDDL VDD2 VSS lofic_levelshift
xlsg sg_b sg_h sgb_h VSS VDDL VDD2 VSS lofic_levelshift
xlsel sel_b sel_h selb_h VSS VDDL VDD2 VSS lofic_levelshift
xlfben fben_b fben_h fbenb_h VSS VDDL VDD2 VSS lofic_levelshift
xlfboff fboff_b fboff_h fboffb_h VSS VDDL VDD2 VSS lofic_levelshift
xlfe0 fe0_b fe0_h fe0b_h VSS VDDL VDD2 VSS lofic_levelshift
xlfe1 fe1_b fe1_h fe1b_h VSS VDDL VDD2 VSS lofic_levelshift
xlfe2 fe2_b fe2_h fe2b_h VSS VDDL VDD2 VSS lofic_levelshift
xlfe3 fe3_b fe3_h fe3b_h VSS VDDL VDD2 VSS lofic_levelshift
xlinj5 inj5_b inj5_h inj5b_h VSS VDDL VDD2 VSS lofic_levelshift
xlinj8 inj8_b inj8_h inj8b_h VSS VDDL VDD2 VSS lofic_levelshift
xlsa sa_b sa_h sab_h VSS VDDL VDD2 VSS lofic_levelshift
xlsb sb_b sb_h sbb_h VSS VDDL VDD2 VSS lofic_levelshift
xlaza aza_b aza_h azab_h VSS VDDL VDD2 VSS lofic_levelshift
xlazb azb_b azb_h azbb_h VSS VDDL VDD2 VSS lofic_levelshift
xlazo azo_b azo_h azob_h VSS VDDL VDD2 VSS lofic_levelshift
xlxfer xfer_b xfer_h xferb_h VSS VDDL VDD2 VSS lofic_levelshift

* CORE
xcore PD COL tg_h rstb_h sg_h sgb_h sel_h fben_h fbenb_h fe0_h fe1_h fe2_h fe3_h fboff_h
+ inj5_h inj8_h VINJ VFBS VDDFB IBN vrst VDD2 VSS lofic_core

* RESET LEVEL
* The replica serves the whole array, so it sits outside the drawn core.
xrep vrst VFBS IBR VDD2 VSS lofic_vrst

* COMPARATOR
xpre COL sa_h sb_h aza_h azb_h azo_h xfer_h outp outn IBP VDD2 VSS lofic_preamp
xlat outp outn latch_b CMP VDDL VSS lofic_latch

* COLUMN LINE
* The column line runs the height of the array.
cw_col COL VSS 100f

* CONTROL WIRE LOADS
* Row lines are shared by the array, so each shifter output carries a long wire.
cw_rst rstb_h VSS 20f
cw_tg tg_h VSS 20f
cw_sg sg_h VSS 20f
cw_sgb sgb_h VSS 20f
cw_sel sel_h VSS 20f
cw_fben fben_h VSS 20f
cw_fbenb fbenb_h VSS 20f
cw_fboff fboff_h VSS 20f
.ends lofic_column
