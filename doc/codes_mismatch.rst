Codes over mismatch seeds
=========================

``make codes-mismatch`` runs the codes bench over fixed mismatch seeds: the column's
power-up search (transistors with the controller through d_cosim), then every code's
injected ratio from the core bench with bench-driven controls, each seed against its
own exhaustive best code. The core, the preamp and the latch are the extracted
netlists of their layout scripts, and the level shifters and the replica are
schematics. Every figure is after trim. The runs are too long for CI (about 8 CPU
minutes a seed) and are recorded here, misses too. The mean LSB of the trim is about
0.006 in ratio.

Figures from one ``make codes-mismatch JOBS=8`` run on 2026-12-21 in the clean clone of
commit beabf6c that made the CI figures of the README: the stack's foot switch, the
replica's reference current, the drawn preamp with its transfer matching and the
resized, drawn latch. The ratio is the cal bench's check pair at the published code.

We see:

- At tt all 20 seeds land within 1 LSB of their own best code (8 on it, 12 one code
  above or below), with no CAL_FAIL, no pass at a code end and no void run, and the
  two passes of a seed lie at most one code apart but for seed 13 (7 and 5). Before the latch's resizing one tt
  seed's passes landed four codes apart and three seeds 2 LSB from their best.
- Every ss_cold and ff_hot seed lands within 1 LSB of its own best code.
- At ss_hot the corner without mismatch and seeds 3 and 4 publish a code 2 LSB above
  their best, seed 1 lands on its best and seeds 2 and 5 one code above. This is the
  systematic shift of doc/notes/code-error-ss-hot.md, not the comparator's residual.

tt, 20 seeds
------------

.. list-table::
   :header-rows: 1

   * - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
     - Verdict
   * - none
     - 6, 6
     - 6
     - 6
     - 0
     - 1.5964
     - ok
   * - 1
     - 7, 7
     - 7
     - 7
     - 0
     - 1.6002
     - ok
   * - 2
     - 7, 7
     - 7
     - 6
     - 1
     - 1.6020
     - ok
   * - 3
     - 6, 6
     - 6
     - 6
     - 0
     - 1.5984
     - ok
   * - 4
     - 7, 6
     - 7
     - 6
     - 1
     - 1.6027
     - ok
   * - 5
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6011
     - ok
   * - 6
     - 7, 6
     - 7
     - 7
     - 0
     - 1.6026
     - ok
   * - 7
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6033
     - ok
   * - 8
     - 7, 6
     - 7
     - 7
     - 0
     - 1.6044
     - ok
   * - 9
     - 7, 7
     - 7
     - 6
     - 1
     - 1.5982
     - ok
   * - 10
     - 6, 6
     - 6
     - 5
     - 1
     - 1.5990
     - ok
   * - 11
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6008
     - ok
   * - 12
     - 7, 6
     - 7
     - 6
     - 1
     - 1.6025
     - ok
   * - 13
     - 7, 5
     - 6
     - 6
     - 0
     - 1.5989
     - ok
   * - 14
     - 6, 6
     - 6
     - 6
     - 0
     - 1.6017
     - ok
   * - 15
     - 7, 6
     - 7
     - 7
     - 0
     - 1.6034
     - ok
   * - 16
     - 7, 7
     - 7
     - 6
     - 1
     - 1.5996
     - ok
   * - 17
     - 6, 6
     - 6
     - 7
     - 1
     - 1.5991
     - ok
   * - 18
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5994
     - ok
   * - 19
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6030
     - ok
   * - 20
     - 7, 7
     - 7
     - 6
     - 1
     - 1.5994
     - ok

ss_cold, 5 seeds
----------------

.. list-table::
   :header-rows: 1

   * - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
     - Verdict
   * - none
     - 6, 6
     - 6
     - 6
     - 0
     - 1.6009
     - ok
   * - 1
     - 6, 6
     - 6
     - 6
     - 0
     - 1.5985
     - ok
   * - 2
     - 6, 6
     - 6
     - 6
     - 0
     - 1.5993
     - ok
   * - 3
     - 5, 5
     - 5
     - 5
     - 0
     - 1.5972
     - ok
   * - 4
     - 6, 5
     - 6
     - 5
     - 1
     - 1.6004
     - ok
   * - 5
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6040
     - ok

ff_hot, 5 seeds
---------------

.. list-table::
   :header-rows: 1

   * - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
     - Verdict
   * - none
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5945
     - ok
   * - 1
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5915
     - ok
   * - 2
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5940
     - ok
   * - 3
     - 7, 7
     - 7
     - 7
     - 0
     - 1.5967
     - ok
   * - 4
     - 9, 6
     - 8
     - 7
     - 1
     - 1.6046
     - ok
   * - 5
     - 7, 9
     - 8
     - 7
     - 1
     - 1.6046
     - ok

ss_hot, 5 seeds
---------------

.. list-table::
   :header-rows: 1

   * - Seed
     - Passes
     - Code
     - Best
     - Error (LSB)
     - Ratio
     - Verdict
   * - none
     - 8, 7
     - 8
     - 6
     - 2
     - 1.6098
     - code error
   * - 1
     - 6, 7
     - 7
     - 7
     - 0
     - 1.5989
     - ok
   * - 2
     - 7, 7
     - 7
     - 6
     - 1
     - 1.5975
     - ok
   * - 3
     - 7, 7
     - 7
     - 5
     - 2
     - 1.6039
     - code error
   * - 4
     - 8, 6
     - 7
     - 5
     - 2
     - 1.6015
     - code error
   * - 5
     - 7, 7
     - 7
     - 6
     - 1
     - 1.5951
     - ok
