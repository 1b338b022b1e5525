settle: SG turn-on, strobes down the range and charge steps, longest NG2
.include core_harness.spice
.param code=15

* TIMING
* Reset with the feedback on, a 2 fC charge step at 1.1 us, SG opened at 2 us while FD
* takes 1 fC of its own, SG closed again at 2.6 us, then ten strobe periods of 2 us,
* each filling a tenth of the range between strobes, and a second charge step at 24 us
* at the bottom of the range.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0)
vsg sg_l 0 pwl(0 1 2u 1 2.002u 0 2.6u 0 2.602u 1)
vsel sel_l 0 1
vtg tg_l 0 pwl(0 0 0.1u 0 0.102u 1 0.7u 1 0.702u 0)
vfboff fboff_l 0 0
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
vfben fben_l 0 pwl(0 1 3.8u 1 3.802u 0 4.8u 0 4.802u 1 5.8u 1 5.802u 0 6.8u 0 6.802u 1 7.8u 1 7.802u 0
+ 8.8u 0 8.802u 1 9.8u 1 9.802u 0 10.8u 0 10.802u 1 11.8u 1 11.802u 0 12.8u 0 12.802u 1 13.8u 1 13.802u 0
+ 14.8u 0 14.802u 1 15.8u 1 15.802u 0 16.8u 0 16.802u 1 17.8u 1 17.802u 0 18.8u 0 18.802u 1 19.8u 1
+ 19.802u 0 20.8u 0 20.802u 1 21.8u 1 21.802u 0 22.8u 0 22.802u 1)

* OVERFLOW CHARGE
* The photodiode stays empty and the overflow charge is fed straight onto CSX and FD,
* between strobes only. Light through the photodiode would leave it relaxing through
* TG for microseconds after each change of FD, a slow tail that belongs to the
* photodiode and not to the loop.
iph pd 0 0
iov xcore.csx 0 pwl(0 0 1.1u 0 1.102u 100n 1.12u 100n 1.122u 0 3.9u 0
+ 3.902u 9n 4.7u 9n 4.702u 0 5.9u 0 5.902u 9n 6.7u 9n 6.702u 0 7.9u 0 7.902u 9n 8.7u 9n
+ 8.702u 0 9.9u 0 9.902u 9n 10.7u 9n 10.702u 0 11.9u 0 11.902u 9n 12.7u 9n 12.702u 0 13.9u 0
+ 13.902u 9n 14.7u 9n 14.702u 0 15.9u 0 15.902u 9n 16.7u 9n 16.702u 0 17.9u 0 17.902u 9n 18.7u 9n
+ 18.702u 0 19.9u 0 19.902u 9n 20.7u 9n 20.702u 0 21.9u 0 21.902u 9n 22.7u 9n 22.702u 0 24u 0
+ 24.002u 100n 24.02u 100n 24.022u 0)
ifd xcore.fd 0 pwl(0 0 2.2u 0 2.202u 10n 2.3u 10n 2.302u 0)

.tran 1n 25u
.control
save xcore.csx xcore.csy col
run
rusage time
meas tran csx_top find v(xcore.csx) at=3.6u
meas tran csx_bottom find v(xcore.csx) at=23.8u
meas tran csy_bottom find v(xcore.csy) at=23.8u
meas tran col_bottom find v(col) at=23.8u
wrdata csx.dat v(xcore.csx)
wrdata csy.dat v(xcore.csy)
.endc
.end
