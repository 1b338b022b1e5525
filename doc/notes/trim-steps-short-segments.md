# Trim steps at cold

At ss_cold the code-to-ratio curve of the core bench was not monotonic: codes 10 to 11,
12 to 13 and 14 to 15 lowered the ratio, and the steps from 7 to 8 and 11 to 12 were
3.7 and 3.5 mean LSB. The eight-unit segment had been drawn 4.0 um long instead of
5.04 um to hide the first step at one corner.

## Cause

There were two causes, and we found the second only once the first was gone.
- The PMOS bypasses sat in n-wells on VDD2 while the stack nodes lay 1.3 to 2.6 V
  up. With that back bias the lower switches kept tens of millivolts of overdrive,
  and less at high codes, where CSY is lowest. A bypass that does not short
  its segment leaves part of it in the stack, so FE0's weight fell with the code.
- Each segment is a transistor of its own and acts about 0.14 um shorter than drawn
  (I·L at a small Vds rises 13 % from a 9.6 um to a 1.2 um device at ss_cold). With
  single segments of 1, 2, 4 and 8 units the short ones weigh less than binary, and
  the step from code 7 to 8 comes out wide.

## Fix

- The three lower bypasses are CMOS pairs. The NMOS sits in the stack's p-well, with
  its gate from a local inverter on VDD2; the PMOS sits in an n-well tied to its upper
  terminal. The top bypass, next to NGT, stays a PMOS with its well on VDD2.
- The segments are strings of 1, 2, 4 and 8 equal cells, 0.42 um wide and 0.6 um long,
  so every unit loses the same length and the weights stay binary. The base is
  0.42 x 10.4 um.

## Attempts

Largest step in mean LSB, core bench; the first figure is at ss_cold.

| Step | ss_cold | Other corners | Kept |
|---|---|---|---|
| Sign-off design | 3.70, not monotonic | 2.01 to 4.07 | no |
| Single segments 0.5 um wide (0.6 um unit), PMOS in wells tied to the upper terminal | 3.00 | 2.07 to 2.80 | no |
| The same with 40 um wide PMOS bypasses (an experiment) | 1.92 | not run | no |
| Stack 1 um wide (1.2 um unit), PMOS as in the second row | 2.61 | 1.97 (ff_hot) | no |
| Single segments 0.5 um wide, CMOS bypasses | 2.19 | 1.80 (ff_hot) | no |
| Single segments 1 um wide (1.2 um unit), CMOS bypasses | 1.79 | 1.67 to 1.76 | no; strobe 215 ns |
| Unit-cell strings 0.5 um wide, CMOS bypasses | 1.53 | 1.34 to 1.47 | no; strobe 145 ns |
| Unit-cell strings 0.42 um wide, CMOS bypasses | 1.57 | 1.37 to 1.52 | yes |

The 40 um experiment showed that the bypasses explained only part of the error, which
led us to the segment length. A stack longer than 20 um has no model bin, so the 1 um
wide stack needed its base in two parts.

With the kept design the ratio rises at every code at all six corners, with the
smallest step 0.67 LSB (ss_cold). The first code at or above 1.60 is 6 (ff_hot_high)
to 9 (ss_cold_low), which leaves at least five codes of room at each end. The mean
LSB is 0.0095 to 0.0103 in ratio.

## Cost

The feedback block grows from 13 to 33 devices: 11 more NG2 cells, three NMOS
bypasses and three inverters. The inverters go if the core takes FE0B to FE2B from the
level shifters, which already make them.

Figures: core bench on the schematic, no trim, single runs at tt, ss_cold, ff_hot and
the three crossings.
