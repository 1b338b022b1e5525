* run at tt, 3.3 V, 105 C
.include cells.spice
xcore pd col tg rstb sg sgb sel fben fbenb fe0 fe1 fe2 fe3 fboff inj5 inj8 vinj vfbs vddfb ibn vrst vdd2 0 lofic_core
xrep vrst vfbs ibr vdd2 0 lofic_vrst
ccol col 0 300f
rhold xcore.csx vrst 10g noisy=0
iprobe 0 xcore.csx dc 0 ac 1
isw_sel xcore.xpix_sfs col dc 0 ac 0
isw_fben xcore.ns1 vfbs dc 0 ac 0
isw_sg xcore.fd xcore.csx dc 0 ac 0
isw_bypass0 xcore.xfb_n0 xcore.xfb_nb dc 0 ac 0
isw_bypass1 xcore.xfb_n1 xcore.xfb_n0 dc 0 ac 0
isw_bypass2 xcore.xfb_n2 xcore.xfb_n1 dc 0 ac 0
isw_foot xcore.xfb_ns2 xcore.csy dc 0 ac 0
.control
set sqrnoise
op
foreach name sel fben sg bypass0 bypass1 bypass2 foot
  alter isw_$name acmag=1
end
.endc
.end
