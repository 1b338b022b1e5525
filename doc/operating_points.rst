Operating points
================

These are the headroom points of the architecture on the extracted core (the rest of
the column as schematic), after trim. The sim bench reads them at the code that its
power-up search found, in one ``signoff sim signoff/lofic.toml sim --corner C
--samples 0`` a corner of commit 83c8836 (the drawn core of doc/design_review.rst).
Reset means the feedback-on reset before the first exposure. The lowest feedback-on
point is the read of that exposure, and the lowest feedback-off point the end of the
feedback-off exposure. The bottom of the range comes from the settle bench at code 15,
the longest NG2, after its last strobe (the clean-clone CI run of commit 61df985, whose
core is the same drawing). Both are of the drawing before the injector shield, whose
NG2 base was 14.85 um; the shielded core's shorter base (12.2 um) puts CSY lower at each
code and raised NG1's margin at reset, code 15, at ss_cold from 0.112 V to 0.200 V
(core bench of the clean-clone CI run of commit f551017).

.. list-table::
   :header-rows: 1

   * - Point
     - tt, 3.3 V, 27 C
     - ss_cold, 3.135 V, -40 C
     - ff_hot, 3.465 V, 105 C
   * - Code found
     - 6
     - 4
     - 9
   * - VRST (V)
     - 1.835
     - 1.935
     - 1.723
   * - CSX and COL at reset (V)
     - 1.835, 0.989
     - 1.935, 0.946
     - 1.723, 1.037
   * - CSY and NG1's source at reset (V)
     - 1.230, 0.109
     - 1.001, 0.109
     - 1.456, 0.109
   * - NG1 vdsat at reset (V)
     - 0.690
     - 0.654
     - 0.723
   * - NG1 Vds margin over vdsat at reset (V)
     - 0.431
     - 0.238
     - 0.624
   * - CSX, COL and CSY at the feedback-on read (V)
     - 1.616, 0.720, 1.532
     - 1.742, 0.718, 1.259
     - 1.477, 0.727, 1.809
   * - NG1 Vds margin at the feedback-on read (V)
     - 0.896
     - 0.637
     - 1.161
   * - CSX and COL at the end of the feedback-off exposure (V)
     - 1.477, 0.642
     - 1.618, 0.639
     - 1.320, 0.648
   * - CSX below reset, CSY and COL at the bottom of the settle bench, code 15 (V)
     - 0.512, 1.886, 0.497
     - 0.459, 1.552, 0.504
     - 0.573, 2.247, 0.488
   * - FD minus CSX after SG closes (mV)
     - 0
     - 0
     - 0

COL stays at least 0.49 V above ground at every point, against the 0.35 V that the sink
needs. NG1's tightest point is its margin at reset at ss_cold (0.24 V at code 4); at
code 15 the core bench reads 0.112 V there (doc/crossings.rst), which is the end of the
trim that the search can reach. VFBS at 0.1 V sets NG1's source near 0.109 V at every
corner, so VRST and CSX at reset fall from the first column's 2.05 to 2.11 V to 1.72 to
1.94 V, and COL at reset from 1.11 to 1.35 V to 0.95 to 1.04 V.
