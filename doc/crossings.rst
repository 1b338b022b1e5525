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

Figures from one ``make crossings`` run on 2026-12-20, on the netlists and layout of
the commit that added this file.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_low
     - ff_hot_lowv
     - ff_hot_high
   * - Ratio at codes 0 and 15 (core)
     - 1.580, 1.658
     - 1.543, 1.626
     - 1.542, 1.629
     - 1.583, 1.673
   * - Largest trim step, monotonic (core)
     - 1.82 LSB, yes
     - 1.73 LSB, yes
     - 1.61 LSB, yes
     - 1.60 LSB, yes
   * - NG1 margin at reset, codes 0 and 15 (core)
     - 0.283 V, 0.112 V
     - 0.543 V, 0.389 V
     - 0.427 V, 0.245 V
     - 0.411 V, 0.197 V
   * - Search passes and code, trimmed ratio (cal)
     - 4, 4, code 4, 1.597
     - 10, 10, code 10, 1.597
     - 9, 10, code 10, 1.599
     - 8, 1, code 5, 1.609
   * - Exhaustive best code (core)
     - 4
     - 11
     - 10
     - 3
   * - Slowest strobe within 0.5 V of reset, strobes judged (settle)
     - 172.7 ns, 18
     - 217.1 ns, 15
     - 238.7 ns, 15
     - 197.1 ns, 18
   * - SG turn-on (settle)
     - 38.2 ns
     - 41.1 ns
     - 50.4 ns
     - 44.2 ns
   * - COL at the end of the settle record, and CSX there below reset (settle)
     - 0.504 V, 0.459 V
     - 0.266 V, 0.577 V
     - 0.466 V, 0.575 V
     - 0.749 V, 0.456 V
   * - Overflow INL (inl)
     - 0.11 %
     - 0.06 %
     - 0.07 %
     - 0.09 %
   * - LCG noise at 105 C (noise)
     - 465 uV
     - 513 uV
     - 517 uV
     - 483 uV
   * - HCG gain, linearity, well (hcg)
     - 25.8 uV/e, 0.83 %, 4993 e
     - 27.2 uV/e, 1.48 %, 4993 e
     - 24.2 uV/e, 1.88 %, 1872 e
     - 25.8 uV/e, 2.24 %, 2809 e

At tt and ff_hot the core bench on the same extracted core (single ``signoff sim``
runs of the core bench) reads codes 0 to 15 from 1.566 to 1.656 and from 1.545 to
1.638, with largest steps of 1.63 and 1.54 LSB, monotonic, and NG1 margins at codes 0
and 15 of 0.499 and 0.316 V (tt) and 0.729 and 0.542 V (ff_hot).

Misses
------

- The strobe settling misses 200 ns at ss_cold_low (217 ns) and ff_hot_lowv (239 ns).
  The specification states the strobe row at the slow corner only, where it is met
  (173 ns); at these crossings the CSY and stack-node capacitance of the drawn core,
  which the re-centred trim enlarged (doc/notes/core-trim-recentred.md), sets the
  tail. Listed in signoff/pending.
- At ff_hot_high the two search passes landed at 8 and 1, so the published code 5
  is 2 LSB from the best code 3, past the 1 LSB of the code_error row. The passes
  disagree by seven codes here and by at most one at the other crossings; the cause
  is not found yet. Listed in signoff/pending.
- At ss_cold_low COL falls to 0.27 V at the end of the record, where CSX lies 0.58 V
  below reset, beyond the 0.5 V range. COL inside the range is not printed by the
  settle bench yet.

The HCG figures are read after the first-cut measurement's change to separate the
photodiode's coupling onto CSX from spilled charge; the HCG gain on the extracted
core is about half the schematic's 50 uV/e, because the drawn FD carries its wiring.
