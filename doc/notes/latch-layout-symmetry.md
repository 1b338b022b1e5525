# Latch layout: offset from unequal coupling onto the inputs

The first drawing of the resized latch put every net on one m2 track per channel, with
the pairs nested round the centre of each channel, the tail between the two B halves of
the input pair and the m3 risers over the pair. It passed DRC and LVS. On the extracted
netlist the 20 fixed seeds at tt gave an offset of 3.78 mV on average (sigma 2.38 mV),
and the run without mismatch gave 3.60 mV (build/latch-ext1, tt samples).

## Cause

The inputs float on their stores while LATCH, the tail, midp, midn, setb and resetb
swing at the decision, so any coupling that differs between INP and INN moves one input
against the other. In the extraction INN took 0.20 fF from LATCH against 0.13 fF for
INP, because the B halves stood beside the tail's gate and under the LATCH riser.
setb and resetb differed by 0.86 fF to VSS and by 0.4 fF to set and reset, because in a
nested channel one net of each pair lies further from its row, so its drops are longer
and cross more tracks.

We checked this on copies of the extracted netlist run by hand (not kept). With every
capacitor replaced by the mean of itself and its mirror image the offset fell to
0.017 mV. Doing so for the capacitors on INP and INN alone moved it by 5 mV, for those
on midp, midn, setb and resetb by 1.4 mV, and for the isolation and SR-latch nets by
1.3 mV.

## Fix

- A track can carry a net on the left half and its mirror net on the right half at the
  same height (written setb|resetb in the script), so the two nets of a pair drop the
  same distance. Nets that reach both halves cross once, on plain tracks at the bottom
  of the gate channel.
- The risers stand outside the input pair, mirrored, one on each half a net reaches.
- The tail is split into two halves at the ends of the pair, with a shorted dummy
  between each tail half and the pair.
- INP and INN lie between VSS shields, and so do midp, tail and midn as a group. Every
  shield runs the whole width of its channel: in the drawing before, one stopped short
  of its neighbour and left midn open on one side, and the offset read 0.58 to 1.14 mV
  over the corners (build/latch-ext2).
- The INN drops cross the shield between the two input tracks, so the INP drops run on
  to that shield too. INP and INN then carry 4.42 and 4.44 fF of wiring.

Without mismatch the extracted offset is now -0.82 mV at tt, -0.67 mV at ss_cold,
-0.92 mV at ff_hot and -0.75 mV at ss_hot (build/latch-ext3). What is left is mostly
LATCH on midp against midn (0.98 against 0.87 fF) and setb against resetb (28.34
against 28.47 fF in all), which the A B B A pair does not let the mirror cancel.
