# Photodiode bench model rang at its pinning knee

The first bench model of the pinned photodiode took its current as `ddt()` of a charge
that saturates at the pinning voltage. In the column bench, with a 10 ns maximum step,
the diode node rang between 0.9 V and 2.2 V around the knee and never reached the
overflow level, so the feedback-on exposure moved CSX by 26 mV instead of 0.28 V and
the photocharge ratio read 3.5.

Cause: trapezoidal integration of a capacitance that falls from 2 fF to nearly zero
within 30 mV is not charge-conserving when done through `ddt()` of a behavioural
source, and the 0.05 fF floor let the gate coupling of TG throw the node by volts.

Fix: the charge is formed on an auxiliary node (1 V per fC), a linear 1 fF capacitor
there is differentiated, and a current-controlled source returns that current to the
diode node. The floor rose to 0.2 fF. The diode now fills, holds at its overflow level
(about 0.54 V at tt) and passes the photocurrent on through TG.

Figures: sim bench at tt on the schematic, after trim (code 11), and a short run of the
inl deck with a 10 ns step for the fix, not kept.
