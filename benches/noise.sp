noise: LCG read noise at COL, .noise estimate plus the sampled kT/C terms
.include core_harness.spice
.param code=8 rstlv=0

* LCG READ POINT
* Feedback on, SG closed, the pixel selected, CSX held at VRST by a noiseless 10 GOhm
* so the floating node has an operating point. Its corner lies near 100 Hz, below the
* band, and 1 pA of junction leakage at 105 C moves CSX by only 10 mV.
vrst rst_l 0 {rstlv}
vsg sg_l 0 1
vsel sel_l 0 1
vtg tg_l 0 0
vfboff fboff_l 0 0
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
vfben fben_l 0 1
iph pd 0 0
rhold xcore.csx vrst 10g noisy=0
iprobe 0 xcore.csx dc 0 ac 1

* SWITCH PROBES
* One AC source across each fully-on NMOS switch, off during the noise runs. The kit
* gives these channels wrong thermal noise at Vds = 0, so the measurement takes each
* transfer to COL from here and puts 4kT/R_on through it in place of the kit's part.
isw_sel xcore.xpix.sfs col dc 0 ac 0
isw_fben xcore.ns1 vfbs dc 0 ac 0
isw_sg xcore.fd xcore.csx dc 0 ac 0
isw_bypass0 xcore.xfb.n0 xcore.xfb.nb dc 0 ac 0
isw_bypass1 xcore.xfb.n1 xcore.xfb.n0 dc 0 ac 0
isw_bypass2 xcore.xfb.n2 xcore.xfb.n1 dc 0 ac 0
isw_foot xcore.xfb.ns2 xcore.csy dc 0 ac 0

.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
option klu=0
* Parts as powers: a negative one prints as a number, not as -nan.
set sqrnoise
op
print v(xcore.csx) v(xcore.csy) v(vrst) v(col) v(xcore.ns1)
* Each switch's R_on is 1/gds from this listing.
set altshow
show m : gds > op_gds.txt

* READ NOISE
* Each noise run leaves its integrated plot as the current one.
noise v(col) iprobe dec 10 1k 1g 1
let read_v2 = onoise_total
print read_v2
print all

* SWITCH TRANSFERS
* Same grid as the read noise above.
alter iprobe acmag=0
foreach name sel fben sg bypass0 bypass1 bypass2 foot
  alter isw_$name acmag=1
  ac dec 10 1k 1g
  let transfer = mag(v(col))
  wrdata transfer_{$name}.dat transfer
  alter isw_$name acmag=0
end
alter iprobe acmag=1
* CS is the drawn 4.32 um MIM, 40 fF; the post-processing takes it as given.

* CAPACITANCE AND GAIN
ac lin 1 100k 100k
let c_on = 1/(2*pi*100e3*mag(v(xcore.csx)))
let sf_gain = mag(v(col))/mag(v(xcore.csx))
print c_on sf_gain

* BOTTOM PLATE IN RESET
* The loop's noise on CSY at the moment the reset opens stays on CSX as charge.
alterparam rstlv=1
reset
noise v(xcore.csy) iprobe dec 10 1k 10g 1
let csy_v2 = onoise_total
print csy_v2
print all
rusage time
.endc
.end
