# FD steps down when SG opens

In the whole-column bench FD fell by about 0.28 V at tt when SG opened for the HCG read,
before any charge was transferred. The HCG read then started low, and with the
photodiode's full well on top COL fell to 0.33 V, at the column sink's floor.

Cause: two effects, read from FD, PD, SG and SGB in the sim bench's waveform at tt
(light ends at 79.05 us, SG opens at 79.30 us).
- The level shifter took OUT from XB and OUTB from X. XB rises through the weak
  cross-coupled load, so SGB rose 0.65 ns before SG fell. The PMOS half opened while the
  NMOS half still tied FD to CSX, and the NMOS then opened alone. Its whole gate swing
  coupled onto FD with nothing opposite, and FD fell 0.19 V within a nanosecond.
- The photodiode is full at the bottom of the range and keeps spilling over the TG
  barrier after the light stops. Into 5 fF of FD that is another 0.05 to 0.1 V over the
  0.7 us before the reference sample. This charge is signal and joins the LCG read
  when SG closes again.

With ideal simultaneous edges in a core bench the same exposure gave a step under
10 mV at the SG edge, which confirmed the first cause.

Fix: both outputs of lofic_levelshift now come from one node. OUT passes through an
always-on CMOS pass gate and OUTB through an inverter sized to the same delay. In a
core bench driven by the shifter, at the bottom of the range (0.19 to 0.27 V of
overflow), the edge step fell from -140 to -207 mV to between -6 and +3 mV at tt,
ss_cold and ff_hot, with SG and SGB under 35 ps apart.

Left as it is: the spill of a full photodiode into FD after SG opens. A TG level below
VTGL during the read would stop it, at the cost of a third TG level.

Figures: schematic, no trim involved. The 0.28 V and the waveform from a run of the
sim bench at tt (code 6). The edge steps from copies of the hcg deck with the level
shifter driving SG, at level 45 (about 36 fC), not kept. The hcg bench itself drives
SG from the core harness.
