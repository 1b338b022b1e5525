# Strobe settling bench disturbed by floating injector plates

The first settle bench lowered VINJ to 0.1 V to make a small charge step with the
injector. Strobe settling then read 193 ns at ss_cold and 844 ns at ff_hot, with CSX
creeping by hundreds of picoamperes between strobes.

Cause: the injector's PMOS drivers sit on VINJ, and with 0.1 V on their sources they
cannot turn on, so the bottom plates of all 13 units floated and leaked, pulling CSX.

Fix: the bench keeps VINJ at 1.5 V and makes its 2 fC charge steps with short light
pulses while the photodiode overflows. The strobes then settle in 106 ns at ss_cold.
