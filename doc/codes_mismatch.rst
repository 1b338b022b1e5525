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

Figures from one ``make codes-mismatch JOBS=6`` run on 2026-12-21 of commit 11f32e4:
the stack's foot switch, the replica's reference current, the drawn preamp and the
resized, drawn latch (doc/notes/latch-offset.md). The preamp's transfer matching
(doc/notes/preamp-transfer-match.md) came after this run and is not in it. The ratio
is the cal bench's check pair at the published code.

We see:

- At tt, ss_cold and ff_hot every seed that ran lands within 1 LSB of its own best
  code, with no CAL_FAIL and no pass at a code end. At tt the two passes of a seed lie
  at most one code apart, where the latch before its resizing let one seed's passes
  land four codes apart.
- Four tt seeds (1, 5, 10 and 17) are void. ngspice reported an overflow in the first
  Newton pass of the operating point inside the drawn preamp's poly loads, and the
  codes bench voids a run on any ngspice error. Seeds 1, 10 and 17 still searched to
  codes 7, 6 and 6. The column harness now takes its operating point by gmin stepping
  at once, which runs seed 1 without the error (same code and ratio); the four seeds
  have not been taken again.
- At ss_hot four of five seeds, and the corner without mismatch, publish a code 2 LSB
  above their own best. This is the systematic shift of doc/notes/code-error-ss-hot.md,
  not the comparator's residual.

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
     - -
     - -
     - 1.6002
     - void
   * - 2
     - 7, 7
     - 7
     - 6
     - 1
     - 1.6019
     - ok
   * - 3
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6048
     - ok
   * - 4
     - 7, 7
     - 7
     - 6
     - 1
     - 1.6027
     - ok
   * - 5
     - -
     - -
     - -
     - -
     - -
     - void
   * - 6
     - 6, 7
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
     - 6, 6
     - 6
     - 7
     - 1
     - 1.5978
     - ok
   * - 9
     - 7, 7
     - 7
     - 6
     - 1
     - 1.5982
     - ok
   * - 10
     - 6, 5
     - 6
     - -
     - -
     - 1.5977
     - void
   * - 11
     - 6, 7
     - 7
     - 6
     - 1
     - 1.6009
     - ok
   * - 12
     - 7, 6
     - 7
     - 6
     - 1
     - 1.6025
     - ok
   * - 13
     - 6, 5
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
     - 1.6018
     - ok
   * - 15
     - 6, 6
     - 6
     - 7
     - 1
     - 1.5970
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
     - -
     - -
     - 1.5990
     - void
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
     - 1.5995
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
     - 5, 6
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
     - 1.5992
     - ok
   * - 3
     - 5, 5
     - 5
     - 5
     - 0
     - 1.5972
     - ok
   * - 4
     - 6, 6
     - 6
     - 5
     - 1
     - 1.6011
     - ok
   * - 5
     - 6, 6
     - 6
     - 6
     - 0
     - 1.5981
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
     - 1.5966
     - ok
   * - 4
     - 9, 7
     - 8
     - 7
     - 1
     - 1.6046
     - ok
   * - 5
     - 7, 8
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
     - 8, 7
     - 8
     - 7
     - 1
     - 1.6104
     - ok
   * - 2
     - 8, 7
     - 8
     - 6
     - 2
     - 1.6072
     - code error
   * - 3
     - 7, 7
     - 7
     - 5
     - 2
     - 1.6037
     - code error
   * - 4
     - 6, 7
     - 7
     - 5
     - 2
     - 1.6016
     - code error
   * - 5
     - 8, 7
     - 8
     - 6
     - 2
     - 1.6051
     - code error
