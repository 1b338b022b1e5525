Crossings
=========

We ran each block's shortest bench once at the crossings that the specification's
ranges allow, beside the slow corner itself. The corners are in
crossings/lofic_crossings.toml, and ``make crossings`` runs them outside CI. The core is
the extracted netlist of layout/lofic_core.tcl, the column blocks are schematics. The
cal bench calibrates (after trim); the core, settle, inl and noise benches run at fixed
codes (before trim): the settle bench at code 15, inl and noise at code 8, the core
bench at every code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, VDD2, passives
   * - ss_cold
     - ss, -40 C, 3.135 V, res and cap high (the signed-off slow corner)
   * - ss_cold_low
     - ss, -40 C, 3.135 V, res and cap low
   * - ff_hot_lowv
     - ff, 105 C, 3.135 V, res and cap low
   * - ff_hot_high
     - ff, 105 C, 3.465 V, res and cap high

Results
-------

Figures from one ``make crossings`` run on 2026-12-21 of commit f551017 (the shielded
injector and the 12.2 um NG2 base of doc/notes/core-injector-shield.md). The signed-off
corners tt and ff_hot are in the datasheet, from the clean-clone CI run of the same
commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_low
     - ff_hot_lowv
     - ff_hot_high
   * - Ratio at codes 0 and 15 (core)
     - 1.560, 1.656
     - 1.544, 1.641
     - 1.543, 1.645
     - 1.562, 1.667
   * - Largest trim step, monotonic (core)
     - 1.76 LSB, yes
     - 1.71 LSB, yes
     - 1.58 LSB, yes
     - 1.57 LSB, yes
   * - NG1 margin at reset, codes 0 and 15 (core)
     - 0.393 V, 0.200 V
     - 0.639 V, 0.468 V
     - 0.546 V, 0.344 V
     - 0.550 V, 0.313 V
   * - Search passes and code, trimmed ratio (cal)
     - 7, 7, code 7, 1.599
     - 8, 8, code 8, 1.595
     - 8, 8, code 8, 1.598
     - 8, 6, code 7, 1.604
   * - Exhaustive best code (core)
     - 7
     - 9
     - 8
     - 6
   * - Slowest strobe within 0.5 V of reset, strobes judged (settle)
     - 159.7 ns, 18
     - 200.1 ns, 15
     - 221.7 ns, 15
     - 182.9 ns, 18
   * - SG turn-on (settle)
     - 36.4 ns
     - 38.7 ns
     - 47.9 ns
     - 42.2 ns
   * - COL at the end of the settle record, and CSX there below reset (settle)
     - 0.493 V, 0.470 V
     - 0.252 V, 0.592 V
     - 0.452 V, 0.590 V
     - 0.737 V, 0.468 V
   * - Overflow INL (inl)
     - 0.05 %
     - 0.06 %
     - 0.05 %
     - 0.05 %
   * - LCG noise at 105 C, switches at 4kT/R_on (noise)
     - 471 uV
     - 515 uV
     - 517 uV
     - 483 uV
   * - HCG gain, linearity, well (hcg)
     - 25.8 uV/e, 0.83 %, 4993 e
     - 27.2 uV/e, 1.48 %, 4993 e
     - 24.2 uV/e, 1.88 %, 1872 e
     - 25.9 uV/e, 2.27 %, 2809 e

Every search lands within 1 LSB of the exhaustive best, every trim curve is monotonic
with no step above 2 LSB, and NG1 keeps at least 0.2 V of margin at code 15.

Misses
------

- The strobe settling misses 200 ns at ss_cold_low (200.1 ns) and ff_hot_lowv
  (221.7 ns). The specification states the strobe row at the slow corner only, where it
  is met (159.7 ns). Listed in signoff/pending.
- At ss_cold_low COL falls to 0.25 V at the end of the record, where CSX lies 0.59 V
  below reset, beyond the 0.5 V range. COL inside the range is not printed by the
  settle bench.

Before the shield (the drawing of 2026-12-20) the slowest strobes were 172.7, 217.1,
238.7 and 197.1 ns, and at ff_hot_high the passes landed at 8 and 1 with the code 2 LSB
from the best; the shorter NG2 base and the corrected charge share closed the latter.

The HCG figures are read after the first-cut measurement's change to separate the
photodiode's coupling onto CSX from spilled charge; the HCG gain on the extracted
core is about half the schematic's 50 uV/e, because the drawn FD carries its wiring.
