# Search decisions biased by the order of the phases

The first cut of the calibration search landed three codes low at tt (code 9 for a
best code of 12). Recorded preamp inputs showed that the sample held first (on CA) moved
while CB took the second phase. CA's bottom plate floats once SA opens, and the tail of
the PMOS pair follows the other input through the pair's gate capacitance, so the held
input moved by about 3 % of the second input's step. The very first decision also
started with CB's input never cleared, which gave a 19 mV error.

Because the off phase always came first, this error had the same sign in ratio in both
passes of the chopped search, and averaging the two codes did not remove it.

Fix, in three parts:
- The controller now runs the feedback-on phase first in the second pass, so an error
  that follows the phase order changes sign between the passes, as one that follows
  the capacitor already did.
- CB's input is cleared to the bias during the first phase's reset of every decision.
- The hold capacitors grew from 200 fF to 600 fF and the sampling capacitors from 200 fF
  to 300 fF, which halves the coupling.

A second cause made the averaging fail: the trim range put every corner's best code at
12 to 15, so one pass ran into code 15. The NG2 stack was lengthened so that the best
code lies near 6 to 7 at every corner.

After that change the step from code 7 to 8 was still about five LSB wide at ss_cold,
because the bypass switches leave the short segments weaker than their length, and the
average of two truncating passes sat up to 2 LSB below the best code. The eight-unit
segment is now drawn 4.0 um long instead of 5.04 um, and the average rounds up, as each
pass rounds down. The codes bench then found the best code at tt, ss_cold and ff_hot.

Figures: cal bench at tt on the schematic (the preamp inputs recorded at each LATCH
edge), and the codes bench at the three corners for the last step. In the whole
sign-off run each pass still lands 3 to 4 codes from the best (ss_cold 11 and 3,
ff_hot 3 and 9), so the averaged code rests on the two passes' errors cancelling
and on about 3 codes of room to the code ends.
