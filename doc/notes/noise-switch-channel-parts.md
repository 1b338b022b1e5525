# Fully-on switches read low in .noise

At the LCG read point the noise bench listed every device's part and failed on a
negative one. None was negative at tt, ss_cold or ff_hot at 105 C, so the read noise
kept the kit's parts for the fully-on switches. Once each switch's transfer to COL was
taken from the deck, the kit's channel part of every fully-on nfet_g5v0d10v5 turned out
to be low: 0.43 to 0.76 of 4kT·gds in power through the same transfer. None was
negative.

## Cause

The kit's card for this device uses BSIM4's holistic thermal noise model (tnoimod = 1).
At Vds = 0 a channel is a resistor in equilibrium and its noise is 4kT·gds, whatever
the model says about saturation. The model returns less here, least for SEL and the
FBEN switch at ff_hot, and for other sizes and biases it returns a negative or a NaN
part: the 0.5 um FBEN switch gave NaN at 105 C (strobe-settling-bottom-of-range.md).
The SG PMOS reads 0.81 of 4kT·gds at all three corners, so the pfet is off too, by
less.

The log used to hold each part as a square root, where a negative power prints as
-nan; the old check caught that by its minus sign, but the value itself was lost. A
replacement needs the kit's part as a number, so the deck now prints powers.

## Fix

The deck sets sqrnoise, so every part in the log is a power. It lists gds of every
transistor at the read point into op_gds.txt, and it holds one AC current source across
each fully-on NMOS switch (isw_NAME, off during the noise runs). After the read noise,
six AC runs put 1 A through one source at a time on the read noise's grid, and
transfer_NAME.dat holds |V(COL)| in V/A.

The measurement reads the extracted core from cells.spice and finds each switch by its
gate and its two channel nets, once and only once, and only as the kit's 5 V NMOS. It
also checks that the deck's source for each switch stands across the same two nets.
For each switch it takes the kit's channel part (.id) out of the read total and puts in
4kT·gds integrated through the transfer, with ngspice's own power-law rule between
points. The switch's drain, source, body and flicker parts stay as the kit gives them.
Any other negative or non-finite part, in the read run or in the bottom-plate run,
still fails the bench.

The switches are SEL, the FBEN switch of NG1, the NMOS half of SG and the NMOS halves
of the three NG2 bypasses that code 8 turns on. We checked the method on this bench at
tt with SEL swapped for a 4393.5 Ohm resistor: .noise gave the resistor 1.0958273e-09
V² at COL and the transfer method 1.0958276e-09 V².

## Figures

Single runs of `signoff sim signoff/lofic.toml noise --corner tt,ss_cold,ff_hot -j 2`
on the extracted core, at 105 C. Parts at COL in uV, kit against 4kT/R_on.

| Switch | tt R_on | tt | ss_cold R_on | ss_cold | ff_hot R_on | ff_hot |
|---|---|---|---|---|---|---|
| SEL | 4.39 kOhm | 26.0 / 34.1 | 5.63 kOhm | 30.7 / 37.5 | 3.57 kOhm | 21.4 / 31.5 |
| FBEN switch | 2.86 kOhm | 7.7 / 10.9 | 3.17 kOhm | 8.0 / 10.6 | 2.60 kOhm | 7.2 / 10.9 |
| SG NMOS | 22.5 kOhm | 41.3 / 47.5 | 101 kOhm | 40.8 / 47.7 | 11.8 kOhm | 34.6 / 41.3 |
| NG2 bypasses | 4.92 to 4.98 kOhm | 1.07 to 1.17 / 1.24 to 1.35 | 4.87 to 4.94 kOhm | 1.25 to 1.37 / 1.44 to 1.57 | 5.11 to 5.17 kOhm | 0.89 to 0.97 / 1.03 to 1.12 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Read noise, kit parts | 355.0 uV | 356.4 uV | 355.8 uV |
| Read noise, switches at 4kT/R_on | 356.6 uV | 358.0 uV | 357.4 uV |
| lcg_uv, kit parts | 497.5 uV | 465.0 uV | 523.6 uV |
| lcg_uv, switches at 4kT/R_on | 498.6 uV | 466.2 uV | 524.7 uV |

The read noise is the follower's (295 uV at tt, most of it flicker), so the switches
move lcg_uv by 1.1 to 1.2 uV, well inside the specification's 800 uV.

## Attempts

- Replacing each switch's whole part (channel, drain, source and body) by 4kT over the
  resistance between its terminals. Not kept: the kit's instance parameters give gds
  but not the drain and source resistances, so R_on would have been the channel's
  alone and those parts lost.
- With six AC runs between them, `setplot noise2` and `setplot noise4` no longer named
  the integrated plots and the deck stopped at the bottom-plate run. The deck now reads
  each integrated plot as the current one after its noise run; the totals came out
  equal to the old run's, 355.009 uV and 793 uV at tt.

## Left as it is

- The SG PMOS keeps the kit's part; at 4kT/R_on it would add about 0.3 uV to the read
  noise at tt.
- The bottom-plate run keeps the kit's parts. There the FBEN switch and SG give 22 and
  29 uV at CSY at tt against a total of 793 uV.
- The transfer is taken across the outer terminals while .noise puts the channel source
  inside the drain and source resistances. From the kit's drain and source parts these
  come to about 1.6 % of R_on for SEL and less for the others, so each switch's 4kT/R_on
  part reads up to about 3 % high in power.
