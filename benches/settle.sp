settle: SG turn-on, strobes down the range and charge steps, longest NG2
.include core_harness.spice
.param code=15

* TIMING
* Reset with the feedback on and released at 1 us, a 2 fC charge step at 1.1 us, SG
* opened at 2 us while FD takes 1 fC of its own, and SG closed again at 2.6 us. The
* feedback then goes off at 3.8 us, and eighteen strobes follow from 4.8 us, 2 us
* apart and each on for 1.2 us. The eleventh (24.8 us) stays on for 2.2 us and takes a
* second 2 fC charge step at 26 us, 1.2 us after its edge, 0.36 to 0.48 V below reset.
* Every strobe after it comes 1 us later.
vrst rst_l 0 pwl(0 1 1u 1 1.002u 0)
vsg sg_l 0 pwl(0 1 2u 1 2.002u 0 2.6u 0 2.602u 1)
vsel sel_l 0 1
vtg tg_l 0 pwl(0 0 0.1u 0 0.102u 1 0.7u 1 0.702u 0)
vfboff fboff_l 0 0
vinj5 inj5_l 0 0
vinj8 inj8_l 0 0
vfben fben_l 0 pwl(0 1 3.8u 1 3.802u 0 4.8u 0 4.802u 1 6u 1 6.002u 0 6.8u 0 6.802u 1
+ 8u 1 8.002u 0 8.8u 0 8.802u 1 10u 1 10.002u 0 10.8u 0 10.802u 1 12u 1 12.002u 0
+ 12.8u 0 12.802u 1 14u 1 14.002u 0 14.8u 0 14.802u 1 16u 1 16.002u 0 16.8u 0 16.802u 1
+ 18u 1 18.002u 0 18.8u 0 18.802u 1 20u 1 20.002u 0 20.8u 0 20.802u 1 22u 1 22.002u 0
+ 22.8u 0 22.802u 1 24u 1 24.002u 0 24.8u 0 24.802u 1 27u 1 27.002u 0 27.8u 0 27.802u 1
+ 29u 1 29.002u 0 29.8u 0 29.802u 1 31u 1 31.002u 0 31.8u 0 31.802u 1 33u 1 33.002u 0
+ 33.8u 0 33.802u 1 35u 1 35.002u 0 35.8u 0 35.802u 1 37u 1 37.002u 0 37.8u 0 37.802u 1
+ 39u 1 39.002u 0 39.8u 0 39.802u 1)

* OVERFLOW CHARGE
* The photodiode stays empty and the overflow charge is fed straight onto CSX, 5.1 fC
* in each feedback-off window after a strobe. Light through the photodiode would leave
* it relaxing through TG for microseconds after each change of FD, a slow tail that
* belongs to the photodiode and not to the loop.
* The fill puts each settled level after the first 26.5 to 33.4 mV below the last one
* (26.6 mV at ss_cold, 29.8 at tt, 33.3 at ff_hot, 26.5 at ss_hot: csx.dat of `signoff
* sim signoff/lofic.toml settle` at each corner, extracted core, code 15 before trim,
* commit 664e640), so no strobe can step over the last 50 mV of the range, and the 0.5 V
* range takes 15 to 19 periods, where the datasheet allows it to fill in as few as ten.
* The figures of this deck hold at this fill only: at the fastest fill the strobes near
* the bottom of the range settle more slowly. The last levels lie 468 to 586 mV below
* reset. The fill after the second charge step is cut short, so that the step and the
* fill together still make 5.1 fC.
iph pd 0 0
iov xcore.csx 0 pwl(0 0 1.1u 0 1.102u 100n 1.12u 100n 1.122u 0 6.1u 0 6.102u 8.5n
+ 6.7u 8.5n 6.702u 0 8.1u 0 8.102u 8.5n 8.7u 8.5n 8.702u 0 10.1u 0 10.102u 8.5n
+ 10.7u 8.5n 10.702u 0 12.1u 0 12.102u 8.5n 12.7u 8.5n 12.702u 0 14.1u 0 14.102u 8.5n
+ 14.7u 8.5n 14.702u 0 16.1u 0 16.102u 8.5n 16.7u 8.5n 16.702u 0 18.1u 0 18.102u 8.5n
+ 18.7u 8.5n 18.702u 0 20.1u 0 20.102u 8.5n 20.7u 8.5n 20.702u 0 22.1u 0 22.102u 8.5n
+ 22.7u 8.5n 22.702u 0 24.1u 0 24.102u 8.5n 24.7u 8.5n 24.702u 0 26u 0 26.002u 100n
+ 26.02u 100n 26.022u 0 27.1u 0 27.102u 8.5n 27.4647u 8.5n 27.4667u 0 29.1u 0
+ 29.102u 8.5n 29.7u 8.5n 29.702u 0 31.1u 0 31.102u 8.5n 31.7u 8.5n 31.702u 0 33.1u 0
+ 33.102u 8.5n 33.7u 8.5n 33.702u 0 35.1u 0 35.102u 8.5n 35.7u 8.5n 35.702u 0 37.1u 0
+ 37.102u 8.5n 37.7u 8.5n 37.702u 0 39.1u 0 39.102u 8.5n 39.7u 8.5n 39.702u 0)
ifd xcore.fd 0 pwl(0 0 2.2u 0 2.202u 10n 2.3u 10n 2.302u 0)

.tran 1n 40.85u
.control
* One thread a run: the runs themselves go in parallel.
set num_threads=1
save xcore.csx xcore.csy col fben
run
rusage time
meas tran csx_top find v(xcore.csx) at=1.09u
meas tran csx_bottom find v(xcore.csx) at=40.8u
meas tran csy_bottom find v(xcore.csy) at=40.8u
meas tran col_bottom find v(col) at=40.8u
wrdata csx.dat v(xcore.csx) v(fben)
wrdata csy.dat v(xcore.csy)
wrdata col.dat v(col)
.endc
.end
