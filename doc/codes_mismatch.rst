Codes over mismatch seeds
=========================

``make codes-mismatch`` runs the codes bench over fixed mismatch seeds: the column's
power-up search (transistors with the controller through d_cosim), then every code's
injected ratio from the core bench with bench-driven controls, each seed against its
own exhaustive best code. The core is the extracted netlist of layout/lofic_core.tcl;
the comparator, shifters and replica are schematics. Every figure is after trim. The
runs are too long for CI (about 7 CPU minutes a seed) and are recorded here, misses
too. The mean LSB of the trim is about 0.006 in ratio at tt.

The tt seeds were taken again on the shielded core (doc/notes/core-injector-shield.md).
The older runs below are of the drawing before it, whose 8-unit group injected about
3 % more than 8/5 of the 5-unit group's charge and whose NG2 base was 14.85 um; the
ss_cold and ff_hot seeds have not been taken again.

tt, 20 seeds
------------

Figures from one ``make codes-mismatch SEEDS_CORNERS=0`` run on 2026-12-21 on the
shielded core (circuits and layout of commit 4dfb554, doc/notes/core-injector-shield.md).
The ratio is the cal bench's check pair at the published code.

.. list-table::
   :header-rows: 1

   * - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
   * - none
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5974
   * - 1
     - 6, 6
     - 6
     - 7
     - 1
     - 1.5930
   * - 2
     - 8, 5
     - 7
     - 7
     - 0
     - 1.5981
   * - 3
     - 9, 7
     - 8
     - 8
     - 0
     - 1.6066
   * - 4
     - 9, 7
     - 8
     - 7
     - 1
     - 1.6079
   * - 5
     - 4, 8
     - 6
     - 7
     - 1
     - 1.5874
   * - 6
     - 8, 7
     - 8
     - 7
     - 1
     - 1.6093
   * - 7
     - 8, 7
     - 8
     - 7
     - 1
     - 1.6038
   * - 8
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5982
   * - 9
     - 7, 6
     - 7
     - 7
     - 0
     - 1.5973
   * - 10
     - 6, 6
     - 6
     - 8
     - 2
     - 1.5925
   * - 11
     - 6, 7
     - 7
     - 7
     - 0
     - 1.5992
   * - 12
     - 6, 6
     - 6
     - 7
     - 1
     - 1.5931
   * - 13
     - 5, 5
     - 5
     - 7
     - 2
     - 1.5907
   * - 14
     - 6, 7
     - 7
     - 7
     - 0
     - 1.5955
   * - 15
     - 8, 7
     - 8
     - 7
     - 1
     - 1.6104
   * - 16
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5964
   * - 17
     - 6, 6
     - 6
     - 8
     - 2
     - 1.5895
   * - 18
     - 7, 7
     - 7
     - 8
     - 1
     - 1.5946
   * - 19
     - 6, 7
     - 7
     - 7
     - 0
     - 1.5995
   * - 20
     - 8, 6
     - 7
     - 7
     - 0
     - 1.5953

Seeds 10, 13 and 17 publish a code 2 LSB from their own best; the other 17 lie within
1 LSB, none raised CAL_FAIL and no pass ended at a code end. The trimmed ratios span
1.5874 to 1.6104, with a sigma of 0.0066, 0.41 % of their mean.

Before the shield
-----------------

The runs below are of the drawing before the injector shield (2026-12-20).

tt, 20 seeds, before the shield
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from one ``make codes-mismatch`` run on 2026-12-20 on the netlists and layout
of the commit that added this file. The ratio is the cal bench's check pair at the
published code.

.. list-table::
   :header-rows: 1

   * - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
   * - none
     - 6, 6
     - 6
     - 6
     - 0
     - 1.5974
   * - 1
     - 6, 6
     - 6
     - 7
     - 1
     - 1.5956
   * - 2
     - 7, 3
     - 5
     - 6
     - 1
     - 1.5934
   * - 3
     - 7, 5
     - 6
     - 7
     - 1
     - 1.5999
   * - 4
     - 8, 7
     - 8
     - 7
     - 1
     - 1.6148
   * - 5
     - 2, 5
     - 4
     - 6
     - 2
     - 1.5874
   * - 6
     - 8, 7
     - 8
     - 6
     - 2
     - 1.6096
   * - 7
     - 6, 7
     - 7
     - 7
     - 0
     - 1.6033
   * - 8
     - 7, 6
     - 7
     - 6
     - 1
     - 1.6032
   * - 9
     - 8, 6
     - 7
     - 5
     - 2
     - 1.5987
   * - 10
     - 5, 5
     - 5
     - 7
     - 2
     - 1.5941
   * - 11
     - 6, 7
     - 7
     - 7
     - 0
     - 1.5994
   * - 12
     - 5, 6
     - 6
     - 6
     - 0
     - 1.5959
   * - 13
     - 5, 4
     - 5
     - 6
     - 1
     - 1.5939
   * - 14
     - 4, 5
     - 5
     - 8
     - 3
     - 1.5927
   * - 15
     - 8, 7
     - 8
     - 6
     - 2
     - 1.6098
   * - 16
     - 5, 5
     - 5
     - 6
     - 1
     - 1.5952
   * - 17
     - 4, 4
     - 4
     - 7
     - 3
     - 1.5882
   * - 18
     - 6, 7
     - 7
     - 7
     - 0
     - 1.6001
   * - 19
     - 6, 7
     - 7
     - 6
     - 1
     - 1.5990
   * - 20
     - 8, 4
     - 6
     - 6
     - 0
     - 1.5991

Without mismatch the search finds the best code. Over the 20 seeds 7 codes lie more
than 1 LSB from their own best (2 LSB in five, 3 LSB in seeds 14 and 17), and one pass
reached code 2 (seed 5); no search raised CAL_FAIL and no pass reached a code end. The
trimmed ratio stays within 1.587 to 1.615, so the miss costs at most 0.8 % of ratio
against the 3 % sigma budget. The remaining error is the comparator's residual offset
after output storage (the StrongARM latch's own offset divided by the preamp's gain,
and unequal switch injection), against about 0.5 mV at the pair per LSB now that the
re-centred trim has a finer LSB. It stays listed in signoff/pending.

ss_cold and ff_hot, 5 seeds each, before the shield
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run, at ss_cold and ff_hot. The run was stopped after three of the five
ff_hot seeds to free the machine for the sign-off run, so seeds 4 and 5 at ff_hot were
not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
   * - ss_cold
     - none
     - 4, 4
     - 4
     - 5
     - 1
     - 1.5971
   * - ss_cold
     - 1
     - 4, 4
     - 4
     - 4
     - 0
     - 1.5969
   * - ss_cold
     - 2
     - 5, 1
     - 3
     - 5
     - 2
     - 1.5949
   * - ss_cold
     - 3
     - 5, 2
     - 4
     - 6
     - 2
     - 1.6018
   * - ss_cold
     - 4
     - 8, 7
     - 8
     - 5
     - 3
     - 1.6219
   * - ss_cold
     - 5
     - 1, 6
     - 4
     - 5
     - 1
     - 1.5984
   * - ff_hot
     - none
     - 8, 9
     - 9
     - 9
     - 0
     - 1.5996
   * - ff_hot
     - 1
     - 9, 9
     - 9
     - 9
     - 0
     - 1.5969
   * - ff_hot
     - 2
     - 11, 7
     - 9
     - 9
     - 0
     - 1.5994
   * - ff_hot
     - 3
     - 10, 7
     - 9
     - 9
     - 0
     - 1.6010

At ss_cold three of the five seeds miss by 2 or 3 LSB and one pass reached code 1; at
ff_hot every seed lands on its best code. Without mismatch the ss_cold code is 1 LSB
from the best, where codes 4 and 5 lie 0.002 on either side of 1.60.
