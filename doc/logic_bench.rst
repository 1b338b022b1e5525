Column model and logic benches
==============================

The real-number model, model/lofic_column_model.sv, is a separate view of the column
for the controller's benches; no part of it enters a transistor deck. It reads its
parameters at time 0 from the file given by ``+params=FILE`` and stops the run on a
missing file, a missing or doubled name, or a line it cannot read. An unknown name is
reported and ignored.

Model
-----

- A reset puts CSX at vrst. Charge on CSX moves it by -Q/c_off while FBOFF is high and
  by -Q/c_on(FE) while it is low; between strobes the model takes the settled value at
  once.
- A rising INJ5 or INJ8 takes 5 or 8 q_unit off CSX, and a falling one gives it back.
- Photocharge fills the photodiode up to pd_well and spills onto FD, which joins CSX
  while SG is on. TG moves the photodiode's charge to FD. With SG off FD alone holds
  c_fd, and CSX the rest of its node.
- COL follows FD with gain_sf while SEL is high.
- Each sampling capacitor holds the change at COL between its clamp opening and its
  sample switch opening. At LATCH the pair sees gain_share times the difference of the
  two held changes (CA less CB, each negative for a drop) plus offset, and CMP is its
  sign unless it is smaller than resolution.
- The ratio at a code is 1.6 times the off drop over the on drop, c_on(code)/c_off;
  best_code is the code nearest 1.60.

model/tb_model_cal.sv runs the unchanged controller's power-up search on the model
and prints code, cal_fail, best_code and ratio_model. It is built with

::

   verilator --binary --timing --timescale 1ns/1ps --top-module tb_model_cal -Mdir build/model-cal \
       model/tb_model_cal.sv model/lofic_column_model.sv rtl/lofic_ctrl.sv

and run as ``build/model-cal/Vtb_model_cal +params=tests/cases/model_params.txt``. That file
holds round test numbers, not the column's figures.

Logic bench
-----------

``signoff sim signoff/lofic.toml logic`` runs benches/logic_bench.py. It builds
model/tb_logic.sv once in its run folder and runs it once per case, each with its own
parameter file (the test numbers with C_on moved) and up to two more files that stand
for a drift of the column. A build failure, a case that exits non-zero or one that
runs past 40 searches' worth of clocks stops the script with no figure.

On every clock the bench checks that FBEN is never on with FBOFF, that the search runs
only in the idle reset and owns SG, SEL and TG, that pass-through follows the timing,
and that a reset opening into a feedback-on exposure ends with FBEN on for FB_SETTLE
clocks and one clock past RST. Every search that ends is held to SEARCH_CLOCKS, to the
expected CAL_FAIL and to the model's best code within 1 LSB (a failed search to the
code it kept); every aborted one must leave the result alone and stay pending.

.. list-table::
   :header-rows: 1

   * - Cases
     - What they add
     - Result
   * - best_00 to best_15
     - power-up search with the model's best code at each code
     - pass
   * - offset_pos/neg_1200uv and _600uv, best 7; 1200 uV at best 1 and 14
     - comparator offset of either sign; the pass codes must part the right way
     - pass
   * - offset_pos/neg_1200uv_fine_best07
     - the same offset with a 0.75 fF trim step, about 0.5 mV at the pair a code
     - pass (passes 9 and 4, 4 and 9, code 7)
   * - stuck_high, stuck_low
     - CAL_FAIL raised and the code kept, then a clean search clears it
     - pass
   * - request_exposure, request_last_idle, request_search
     - CAL_REQ in an exposure, 0 to 5 clocks before IDLE falls, and during a search
     - pass
   * - abort_idle, abort_t_rst
     - IDLE or T_RST falls in pass 1, pass 2 and the check pair
     - pass (abort_t_rst failed before the controller started a forcing at the hand-back,
       doc/notes/fben-settle-lost-on-t-rst-abort.md)
   * - short_gap
     - idle gaps of half the search and of SEARCH_CLOCKS abort; SEARCH_CLOCKS + 1 finishes
     - pass
   * - fben_resets
     - feedback-on resets of 1 to 10 clocks, changes of mode inside a reset, a search in
       a feedback-off idle reset
     - pass

The offsets come from the 20 fixed seeds of the cal bench at tt: the largest offset at
the pair that a decision shows is 1.19 mV (seed 20, first decision, high at -1.19 mV)
on the positive side and 0.68 mV on the negative side.

Figures: cases = 35, failures = 0, cpu_s = 64.5 (``signoff sim signoff/lofic.toml logic``,
after the controller's fix). Before the fix: failures = 1 (abort_t_rst).

Reset test
----------

``signoff sim signoff/lofic.toml reset`` runs benches/reset_test.py, which builds
tests/tb_lofic_reset.sv with Icarus. It counts the controller's output bits that are
unknown after RST_N falls with every other input unknown, after three clock edges in
that state, and after the first clock edge with the inputs driven. It reads
unknown_outputs = 0.

The fault tests/faults/second_pass_polarity.patch drops the inversion of the second
pass's decisions; every one of the 35 cases then fails.
