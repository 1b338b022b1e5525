# Latch offset

The comparator's latch (circuits/lofic_latch.spice) is a StrongARM stage with two
isolation inverters on each side and an SR latch. Its inputs are the preamp's 80 fF
offset stores, which float at the decision near the IBP level (about 0.84 V). The
preamp stores its own offset but not the latch's, so the latch's offset reaches the
search divided by the preamp's gain. One trim code is about 0.5 mV at the preamp's
pair, and we hold the latch to a third of a code there (sigma). At ff_hot's gain of 17
that is 2.8 mV at the latch inputs, and the row asks for 2.5 mV at tt over the 20 fixed
seeds.

## Bench

benches/latch.sp drives the inputs through 80 fF stores whose far plates sit behind
800 kOhm and 14 fF, as the preamp's outputs do, and clamps them to 0.84 V through the
preamp's switch before the ramp. LATCH comes from a kit buf_2, high for one 100 ns
clock in two. The differential ramps up and back down, a decision every 200 ns, first
over +-100 mV in 2.5 mV steps and then over +-3 mV in 75 uV steps round the first
trip. Each trip is read at the latch's own inputs, and the offset is the mean of the
rising and falling trips (their difference is the hysteresis). The deck also prints
the decision time at the fine pass's first change of CMP (inside 0.1 mV of the trip),
the share of the stores' differential that reaches the inputs, the input capacitance
that follows from it, and how far setb, resetb, midp and midn sit from VDDL at the end
of the precharge after a full decision.

## Baseline

| Figure (schematic, tt) | Value | Run |
|---|---|---|
| Offset sigma, 20 seeds | 3.82 mV (from -6.49 to 6.89 mV) | build/latch-base-mc |
| Decision time | 2.5 to 3.0 ns | build/latch-base-mc |
| Store share reaching the inputs | 0.92 to 0.93 | build/latch-base-mc |
| Input capacitance | 5.8 to 7.0 fF | build/latch-base-mc |

The input pair was 3 um by 0.5 um and the cross-coupled pairs 1 um by 0.15 um. The
baseline's store share and input capacitance were read over the fine pass, before the
bench took them from the coarse pass, so they scatter by a few percent.

## What we changed

Copies of the bench's run deck with the latch's sizes edited by hand (run folders not
kept) ran the same 20 seeds at tt with a shorter ramp:

| Input pair, a side | Cross-coupled pairs | Offset sigma |
|---|---|---|
| 4 um by 1 um | 2 um by 0.5 um | 2.69 mV |
| 4 um by 1 um | 4 um by 0.5 um | first seven seeds within 0.3 mV of the row above |
| 6 um by 1 um | 3 um by 0.5 um | first eight seeds at about 0.8 of the first row |

Doubling the cross-coupled devices left every seed where it was, and a larger pair
scaled every seed by the square root of its area, so the input pair sets the offset. We
took 8 um2 a side (two halves of 4 um by 1 um) for margin over the 20 seeds. The
cross-coupled devices went back to 0.15 um length at 2 um width, because at 0.5 um the
extracted decision took up to 63 ns at ss_cold (build/latch-ext1). The tail is split into two halves of 0.5 um
for the layout.

| Device | Before | Now |
|---|---|---|
| Input pair, a side | 3 / 0.5 | two halves of 4 / 1 |
| Cross-coupled NMOS and PMOS | 1 / 0.15 | 2 / 0.15 |
| Tail | 1 / 0.15 | two halves of 0.5 / 0.15 |
| Precharge, isolation, SR latch, buffer | as before | as before |

The pair is drawn A B B A across the centre line, with a shorted dummy between it and
each tail half. The first drawing had a systematic offset of 3.6 mV, and
doc/notes/latch-layout-symmetry.md gives the cause and the fix.

## Figures now

All on the extracted latch, from `signoff run signoff/lofic_latch.toml`
(build/signoff/lofic_latch), which ends SIGNOFF PASS with DRC, LVS, the extraction, the rows and the layout fault.

| Figure | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Offset sigma, 20 seeds (mV) | at most 2.5 | 2.32 | | | |
| Offset without mismatch (mV) | magnitude at most 1 | -0.82 | -0.67 | -0.92 | -0.75 |
| Hysteresis (mV) | | 0.009 | 0.055 | 0.002 | -0.013 |
| Decision time, inside 0.1 mV of the trip (ns) | at most 50 | 22.1 | 32.4 | 17.0 | 22.1 |
| Store share at the inputs | at least 0.75 | 0.783 | 0.782 | 0.780 | 0.781 |
| Input capacitance (fF) | | 22.2 | 22.3 | 22.5 | 22.5 |
| Distance from VDDL after precharge (mV) | at most 10 | 0.04 | 0.04 | 0.04 | 0.07 |

Over the 20 seeds at tt the offset lies between -3.84 and 4.28 mV, with a mean of
-0.70 mV, the decision takes 20.0 to 22.5 ns and the store's share stays at 0.783.
A bench run takes 37 to 46 s of CPU. The latch takes 1635 um2.

The planted fault (tests/faults/latch_inp_drop_long.patch) runs the INP gate drops 7.8 um
further down the gate channel. It is caught by the systematic row, which then reads 12.2
to 19.4 mV.

## Open points

- The store now passes 0.78 of the preamp's output in place of 0.93, so the preamp's
  gain to the latch inputs falls by about 16 % (from 17 to about 14.3 at ff_hot). At
  that gain the latch's 2.32 mV is 0.16 mV at the pair, still under a third of a code.
- The decision takes 17 to 32 ns on the extracted latch against 7 ns on the schematic
  at tt, because setb and resetb carry about 28 fF of wiring each. A tighter floorplan
  would win most of it back.
- The column's configuration still simulates the latch's schematic; it gets the layout
  key once the column is run against the drawn latch. With the new schematic the cal
  bench at tt publishes code 7 with a trimmed ratio of 1.5974 and no CAL_FAIL
  (`signoff sim signoff/lofic.toml cal --corner tt --samples 0`, build/latch-colcal,
  extracted core). The other corners and the seeds of the column were not run again.
