# Strobe settling bench disturbed by floating injector plates

The first settle bench lowered VINJ to 0.1 V to make a small charge step with the
injector. Strobe settling then read 193 ns at ss_cold and 844 ns at ff_hot, with CSX
creeping by hundreds of picoamperes between strobes.

Cause: the injector's PMOS drivers sit on VINJ, and with 0.1 V on their sources they
cannot turn on, so the bottom plates of all 13 units floated and leaked, pulling CSX.

First fix: the bench kept VINJ at 1.5 V and made its 2 fC charge steps with short light
pulses while the photodiode overflowed. The strobes then settled in 106 ns at ss_cold.

Once the NG2 stack was lengthened, the same bench read 336 ns at ss_cold. The fast part
of each strobe was over in about 150 ns, and a 0.8 mV tail with a time constant of about
450 ns followed. Cause: with the light switched off during each strobe, the overflowing
photodiode kept draining its excess charge through TG into FD, which is the
photodiode's own relaxation and not the loop's settling.

Fix: the photodiode stays empty, and the overflow charge and the charge steps are fed
straight onto CSX (and 1 fC onto FD for the SG test) by bench current sources between
strobes. The strobes now settle in 136 ns at ss_cold.

Figures: settle bench at code 15 on the schematic, no trim.
