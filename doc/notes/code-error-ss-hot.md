# Search code 2 LSB above the best code at ss_hot

With the replica's reference current (ng1-window-reference-current.md) every corner's
trim curve rises through 1.60 near code 6 or 7. At ss_hot the codes bench then read a
search code of 8 against an exhaustive best of 6 (passes 8 and 7), while tt, ss_cold and
ff_hot landed on their best code. The core bench puts 1.5994 at code 6 and 1.6049 at
code 7, so 6 is the nearest code by a wide margin.

## What the runs show

- The column's own drops lie below the core bench's ratio at ss_hot. Read from the
  search's recorded COL at each decision, the column's injected ratio at codes 6, 7 and
  8 is 1.592, 1.597 and 1.612, against 1.599, 1.605 and 1.615 in the core bench, so the
  column crosses 1.60 near code 7.2 where the core bench crosses near 6.1. At tt the two
  agree within 0.002 at every code. The off-phase drops are 0.4 to 0.8 mV smaller and
  the on-phase drops about 0.4 mV larger in the column than in the core bench.
- The first decision of the search (code 8) reads 1.604 from COL where the same code
  reads 1.612 five decisions later. Its off-phase reset level at CSX is 1.1 mV below
  the later ones, so the column is still settling when the search starts at ss_hot. Its
  pair input is +0.13 mV and it keeps the MSB, so pass 1 ends at 8.
- The drawn preamp passes 0.065 % more of the first phase's drop from COL to CA's top
  plate than of the second phase's to CB's (0.025 % on the schematic). With the
  preamp's schematic the search at ss_hot lands at 7 (1 LSB), with the drawn preamp at 8.

## Attempts

| Attempt | ss_hot search code, best code | Kept |
|---|---|---|
| Transient accuracy reltol 1e-4 instead of the default 1e-3 (/work/runs/reltol_codes) | 8, 6 | no, the figure did not move |
| Injector midpoints reset to VINJ through their bias PMOS on RSTB, on a hand-edited extracted core with the preamp's schematic (/work/runs/hand_midrst against /work/runs/hand_base) | 7, 6 in both | no, no change at ss_hot and tt moved from 6 to 7 |
| Latch resized for offset and drawn (latch-offset.md), with the drawn preamp (/work/runs/latch_codes) | 8, 6 | kept for its offset; ss_hot unchanged |

The preamp's two samples were then matched for equal drops (preamp-transfer-match.md),
which brought tt onto its best code and left ss_hot at 8 against 6 (clean-clone CI run of
commit beabf6c). A longer settling count before the first decision is the next lever. The row stays listed in signoff/pending
with its figure until one of them closes it.
