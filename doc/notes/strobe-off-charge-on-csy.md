# CSX rises between strobes

When a strobe ends, the header opens while NG2 still conducts. NG2's gate and drain
node then drains into CSY until NG2 reaches its threshold, and CSY rises. Through CS
that lifts CSX by about 0.1 V (code 8) to 0.25 V (code 15) for as long as the feedback
is off, and CSX keeps drifting up slowly in the dark as NG2 leaks.

Reads are not affected, because CSX floats and the next strobe or the readout, both
with the feedback on, return it to the value its charge sets. The strobe settling
figure includes the larger step each strobe starts from.

Fixed by a switch between NG2's source and CSY, in the isolated well, opened with the
header and NG1's source switch (strobe-off-charge-foot-switch.md).

Figures: short runs of the column and core benches at tt on the schematic at codes 0,
8 and 15, not kept.
