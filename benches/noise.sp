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

.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
option klu=0
op
print v(xcore.csx) v(xcore.csy) v(vrst) v(col) v(xcore.ns1)
noise v(col) iprobe dec 10 1k 1g 1
setplot noise2
let read_v = onoise_total
print read_v
print all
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
setplot noise4
let csy_v = onoise_total
print csy_v
rusage time
.endc
.end
