Operating points
================

These figures belong to the first column (schematic leaves with estimated wire loads,
VFBS 0.45 V, single-MIM injector units). They have not been taken again for the
revised feedback branch and the drawn core; the sim bench prints the same points, and
the core and settle benches print NG1's margins and the levels at the bottom of the
range (doc/crossings.rst).

These are the headroom points of the architecture, taken from the schematic with
estimated wire loads, after trim, in one ``signoff run signoff/lofic.toml`` of the sim
and settle benches. The sim bench reads them at the code that its power-up search found. Reset
means the feedback-on reset before the first exposure. The lowest feedback-on point is
the read of that exposure, 0.27 to 0.33 V below reset, and the lowest feedback-off point
is the end of the feedback-off exposure. The low end of the range comes from the settle
bench at code 15, the longest NG2, after ten strobe periods, which take CSX 0.39 V
(ss_cold), 0.45 V (tt) and 0.54 V (ff_hot) below its reset level.

.. list-table::
   :header-rows: 1

   * - Point
     - tt, 3.3 V, 27 C
     - ss_cold, 3.135 V, -40 C
     - ff_hot, 3.465 V, 105 C
   * - Code found
     - 6
     - 7
     - 6
   * - VRST (V)
     - 2.077
     - 2.106
     - 2.046
   * - CSX and COL at reset (V)
     - 2.077, 1.223
     - 2.106, 1.111
     - 2.046, 1.348
   * - CSY at reset (V)
     - 1.499
     - 1.337
     - 1.646
   * - NG1 vdsat at reset (V)
     - 0.547
     - 0.465
     - 0.638
   * - NG1 Vds margin over vdsat at reset (V)
     - 0.49
     - 0.41
     - 0.55
   * - CSX, COL and CSY at the feedback-on read (V)
     - 1.808, 0.696, 1.896
     - 1.879, 0.804, 1.672
     - 1.721, 0.737, 2.127
   * - NG1 Vds margin at the feedback-on read (V)
     - 1.10
     - 0.92
     - 1.29
   * - CSX and COL at the end of the feedback-off exposure (V)
     - 1.643, 0.804
     - 1.743, 0.760
     - 1.523, 0.844
   * - CSX, CSY and COL after ten strobe periods, code 15 (V)
     - 1.610, 2.143, 0.771
     - 1.707, 1.894, 0.725
     - 1.494, 2.412, 0.816
   * - FD minus CSX after SG closes (mV)
     - 0
     - 0
     - 0

The follower sits in an isolated well tied to its source, so COL stays at least 0.7 V
above ground at every point, twice the 0.35 V that the sink needs.

The ss_cold window is the narrow one. NG1 has 0.47 V of vdsat at reset there and is
saturated with 0.41 V to spare at code 7. CSY rises from 1.34 V at reset (code 7) to
1.89 V after ten strobe periods (code 15). Half a volt below reset NG1 and NG2 are left
with about 0.2 V of overdrive and drift into moderate inversion, so A falls over the
last tenth of the range. That is the cause of the 7.2 % INL at ss_cold, which stays open in
signoff/pending. The crossing of the fast process and 105 C with VDD2 at 3.135 V, over
all codes, has not been run yet.
