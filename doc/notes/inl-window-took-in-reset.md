# Overflow INL at ss_cold: a window that took in the reset

The inl bench read 7.15 % at ss_cold against the 3 % limit, while tt (0.13 %) and
ff_hot (0.07 %) were far inside it.

Cause: the measurement, not the circuit. The window was every sample whose CSX level lay
from 10 mV to 510 mV below the first sample. At ss_cold CSX dips 14 mV at the TG edge
inside the reset (about 102 ns), so two samples of the reset joined the fit, far from
the line through the ramp. The fall after the reset release alone gives 0.39 % from the
same record.

Fix: the window is now the contiguous fall after the reset release. It ends at the first
sample that reaches the bottom of the band and starts after the last sample at or above
the top before that. A test case with a dip inside the band before the ramp (known INL
1.0 %, 8.9 % with the old window) guards it.

The one attempt recorded against the first reading (NG1, its replica and the NG2 stack
1.55 times longer with VFBS at 0.35 V, 7.96 %, reverted) changed the circuit for a cause
that was not there. It is kept here as a record only.

Figures: inl bench on the schematic at the fixed code 8, no trim. 7.15 % from the
landed sign-off run before the fix; 0.39 % (ss_cold), 0.13 % (tt) and 0.07 %
(ff_hot) from `signoff sim signoff/lofic.toml inl --corner ss_cold,tt,ff_hot` with the
new window on the same netlists.

After the constant-overdrive replica (strobe-settling-bottom-of-range.md) the
capacitance that the inl bench sees stays near 144 fF over the whole 0.5 V at ss_cold,
and INL reads 0.02 to 0.04 % at the three corners and the three crossings. The deck
now also starts its record at 1.05 us, after the reset is released.
