Design review
=============

The architecture was reviewed before design, and a second review of it followed. Both
worked concrete cases by hand, without simulation. The table keeps each failing case
that held, the fix that the design carries, the test or run that covers it, and where
that stands now. Figures are from the schematic with estimated wire loads, after trim,
from ``signoff run signoff/lofic.toml`` unless the row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - SG as a 5 V NMOS with its gate at VDD2 passes at most 1.6 V at ss, -40 C, so
       CSX never reaches VRST and FD and CSX stop sharing charge near the top.
     - fatal
     - SG is a CMOS pair (g5v0d10v5), with SG and SGB from one level shifter.
     - settle bench (``sg_ns``, SG closing at the top of the range, ss_cold); sim bench
       (``fd_csx_mv``, FD minus CSX after SG closes, every corner)
     - met
   * - 2
     - Injector bottoms stepped up from 0 raise CSX and push NG1 into triode in the on
       phase.
     - fatal
     - Bottoms rest at VINJ through reset and step to 0.
     - cal bench prints ``drop_off_mv`` and ``drop_on_mv`` with their sign (a fall of
       COL is positive)
     - met
   * - 3
     - NG2 as binary-weighted parallel fingers puts 120 to 850 fF on CSY.
     - fatal
     - NG2 is one 0.5 um wide stack of a base and 1, 2, 4, 8 unit segments, each bypassed
       by a PMOS switch, in an isolated p-well tied to CSY.
     - settle bench at code 15 down to the bottom of the range; power bench
     - met
   * - 4
     - The replica fixes NG1's current, not its overdrive, and the follower's body effect
       puts COL under the sink's 0.35 V at the bottom of the range at ss_cold.
     - serious
     - VFBS = 0.45 V, replica at NG1's current density, follower in an isolated p-well
       tied to its source.
     - sim bench operating points at each corner (doc/operating_points.rst); the
       crossing ff, 105 C, 3.135 V over all codes is not run yet
     - met at the three corners; crossing listed in signoff/pending
   * - 5
     - A truncating search after two separate resets can land 2 LSB from the best code.
     - serious
     - Each sampling capacitor is clamped at its own phase's reset level, so drops are
       compared. The search runs twice with the roles exchanged (see case 4 of the
       second review).
     - codes bench, every corner
     - met (0 LSB at tt, ss_cold and ff_hot)
   * - 6
     - A request mid-integration, or a search before the biases exist, publishes a wrong
       code.
     - serious
     - A search starts only with IDLE and T_RST high and PGOOD settled; a search whose
       comparator never changed raises CAL_FAIL and keeps the previous code.
     - sim bench (request at 50 us, during the exposure, starts after the next read at
       ``requested_start_us``; VDD2 ramps last); cal bench (VDDL ramps last);
       tests/tb_lofic_ctrl.sv (stuck comparator, request during exposure, abort)
     - met
   * - 7
     - Resetting FD at readout loses FD's share of the overflow.
     - minor
     - FD is sampled without a reset after SG opens; HCG is the difference across the
       transfer.
     - sim bench prints the photocharge ratio beside ``injected_ratio``
     - met
   * - 8
     - Fully-on 5 V switches give negative thermal noise in .noise.
     - minor
     - The noise bench lists every device's part. At the LCG read point each fully-on
       NMOS switch (SEL, the FBEN switch, SG's NMOS half, the NG2 bypasses that code 8
       turns on) has its channel part replaced by 4kT/R_on through its own transfer to
       COL, and a negative part of any other device fails the measurement.
     - noise bench (``*_kit_uv`` against ``*_4ktr_uv``, ``lcg_uv``)
     - met; the kit gives these channels 0.43 to 0.76 of 4kT/R_on, none negative, and
       lcg_uv rises by 1.1 to 1.2 uV (doc/notes/noise-switch-channel-parts.md)
   * - 9
     - Strobe settling depends on how fast light fills the range.
     - serious
     - The datasheet requires the range to take at least ten strobe periods to fill. The
       settle bench feeds a fixed charge a period and fills it in more
       (benches/settle.sp).
     - settle bench (``strobe_ns``, every strobe within 0.5 V of reset, ss_cold)
     - covered at a slower fill than the datasheet allows; at the fastest fill, failing
       at ss_hot and at code 15 at ss_cold; see case 15 below
   * - 10
     - The feedback-off pass leaves the range if the on drop exceeds 0.31 V.
     - minor
     - The sim exposure keeps the feedback-on drop near 0.28 V.
     - sim bench (``csx_low_on``, ``csx_low_off``)
     - met at tt (0.27 V) and ss_cold (0.23 V); at ff_hot the drop is 0.33 V and the
       feedback-off pass 0.52 V, just past the range, with COL still at 0.84 V
   * - 11
     - 45 deck runs fit 30 minutes only below 1.6 CPU minutes each.
     - minor
     - Every bench prints ``cpu_s``; the CI log shows them.
     - .ci/run log
     - the cal and sim decks take 3 to 14 CPU minutes; see README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A shutter reset with FBEN low after full-range strobes leaves a false signal of
       about half the range in the next dark exposure.
     - serious
     - With T_FBOFF low the controller forces FBEN on while the timing asserts RST,
       holds RST until FBEN has been on for four clocks, and keeps FBEN one clock past
       RST.
     - sim bench (bright exposure, shutter reset with FBEN low in the timing, dark
       exposure, ``dark_mv``); tests/tb_lofic_ctrl.sv
     - met
   * - 2
     - A deferred calibration can start in a reset inside a frame.
     - serious
     - IDLE alone permits a search, together with T_RST; a search is aborted and stays
       pending if either falls.
     - sim bench; tests/tb_lofic_ctrl.sv (request during exposure, abort on IDLE)
     - met; a request in the last idle cycle is not tested yet
   * - 3
     - The extracted settling rows would be judged on the schematic, with no DRC or LVS
       gate on the core.
     - serious
     - A configuration of kind analog with lofic_core as its drawn block holds
       settle_sg, settle_strobe and inl_stretch on the extracted netlist.
     - signoff/lofic_core.toml (DRC, LVS, ``settle_strobe_core``); lofic_core's layout
       key in signoff/lofic.toml
     - built; settle_sg and inl_stretch stay in signoff/lofic.toml on the extracted core
   * - 4
     - Preamp offset puts many parts outside 1 LSB, and the code row runs without
       mismatch.
     - serious
     - The search runs twice with CA and CB exchanging roles and with the order of the
       phases reversed, and averages the codes.
     - codes bench at every corner; ratio_sigma (20 mismatch samples of cal); ``make
       codes-mismatch`` (doc/codes_mismatch.rst)
     - superseded by offset storage, case 12 below

Found during the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CA's held input moves by about 3 % of CB's step through the pair's gate
       capacitance, with the same sign in both passes while the off phase always came
       first.
     - serious
     - Phase order reversed in the second pass, CB cleared in the first phase's reset,
       hold capacitors raised to 600 fF (doc/notes/search-first-phase-disturbed.md).
     - cal and codes benches
   * - The trim range put the best code at 12 to 15 at every corner, so one pass of the
       search ran into a code end.
     - serious
     - NG2 lengthened (A from 1.25 to 1.7); best code near 6 to 7.
     - codes bench
   * - With T_FBOFF raised inside a feedback-on reset, FBEN stayed forced while YCL
       clamped CSY, and the feedback-off exposure read 7 % too much signal.
     - serious
     - A high T_FBOFF ends the forcing at once
       (doc/notes/fben-forced-after-mode-change.md).
     - sim bench (photocharge ratio against ``injected_ratio``); tests/tb_lofic_ctrl.sv
   * - After the fixes above each pass of the search still lands 3 to 4 codes from the
       best (ss_cold 11 and 3, ff_hot 3 and 9), in opposite directions, so the code
       rests on the average and on about 3 codes of room to the code ends.
     - serious
     - Closed by offset storage (case 12 below): each pass now lands within 1 code of
       the best without mismatch.
     - cal bench (``pass1_code``, ``pass2_code``); codes bench (``pass_error_lsb``)
   * - The step from code 7 to 8 was five LSB wide, because the bypass switches leave
       the short segments weaker than their length, and the averaged code fell 2 LSB
       from the best at ss_cold.
     - serious
     - First fix: the eight-unit segment drawn 4.0 um long. Replaced by equal unit
       cells and CMOS bypasses (case 14 below).
     - core bench (``largest_step_lsb``, ``monotonic``)
   * - Overflow INL reads 7.2 % at ss_cold. NG1 and NG2 leave strong inversion at the
       bottom of the range at -40 C, and A falls.
     - serious
     - The cause was the measurement window (case 19 below,
       doc/notes/inl-window-took-in-reset.md).
     - inl bench
   * - FD steps down by about 0.28 V when SG opens, so the HCG read starts low and can
       reach the column sink's compliance.
     - serious
     - The level shifter's two outputs now come from one node, so SG and SGB switch
       together (doc/notes/hcg-sg-injection.md).
     - hcg bench (``hcg_sg_step_mv``)
   * - Turning the strobe off lets NG2's gate charge flow onto CSY, which lifts CSX by
       0.1 to 0.25 V between strobes.
     - minor
     - A switch at the stack's foot opens with the header, so the charge stays off CSY
       (doc/notes/strobe-off-charge-foot-switch.md). See case 23 below.
     - settle bench (``strobe_start_mv``, ``strobe_ns``)

Review of the first column
--------------------------

The run folders of the first column were read at review, and one reviewer read the
revised plan against the netlists by hand. Figures are from the runs named in each row,
on the extracted core unless the row says otherwise, after trim where a code is
involved.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - In 2 of 20 seeds at tt the comparator never changed, the search raised CAL_FAIL
       and CODE stayed 0, while the cal bench read its ratio from a check pair at code 8.
     - fatal
     - The check pair runs at the published code and the cal bench voids a run whose
       check pair ran at another; the preamp stores its offset at the latch inputs before
       each decision, and 0.72 of each drop at COL reaches the pair
       (doc/notes/comparator-tail-coupling-and-offset.md).
     - rows cal_fail and pass_at_end (20 seeds), cal_fail_corners; ``make
       codes-mismatch``
     - met on the schematic core in 20 seeds at tt; the sign-off run holds it on the
       extracted core
   * - 13
     - A floating sampling capacitor keeps only a fraction of its drop, and driving both
       bottom plates from one node compares the reset levels.
     - serious
     - Each bottom plate is held on its own 600 fF capacitor after its switch opens, and
       the gates meet both samples at once through transfer switches.
     - cal bench (``vpair*_mv`` at each decision)
     - met
   * - 14
     - At ss_cold the code-to-ratio curve was not monotonic and two steps were about
       three mean LSBs, because the PMOS bypasses lost their overdrive at cold.
     - serious
     - NG2 is a base plus strings of 1, 2, 4 and 8 equal unit cells; FE0 to FE2 bypass
       through CMOS pairs (PMOS in an n-well on its upper terminal, NMOS in the stack's
       p-well) (doc/notes/trim-steps-short-segments.md).
     - rows trim_monotonic and trim_step (core bench), every corner;
       doc/crossings.rst
     - met
   * - 15
     - The settle bench never reached the bottom of the range at ss_cold, where NG1 sat
       at its threshold and a strobe took 276 to 677 ns.
     - serious
     - Series-pair injector units with a junction on each midpoint, NG1 at 0.42 um wide,
       a replica whose resistor sets NG1's overdrive at reset, VFBS at 0.1 V
       (doc/notes/strobe-settling-bottom-of-range.md). The settle bench judges every
       strobe within 0.5 V of reset and fails unless one lies in the last 50 mV.
     - settle_strobe (signoff/lofic.toml) and settle_strobe_core (signoff/lofic_core.toml)
       at ss_cold; doc/crossings.rst
     - met at ss_cold (173 ns); at tt (207 ns) and ff_hot (233 ns), which no row
       judges, and at two crossings the slowest strobe exceeds 200 ns
   * - 16
     - More NG1 overdrive everywhere puts NG1 in triode at reset at ff, 105 C, 3.135 V,
       and a low VFBS takes COL under the sink's floor at ss_cold.
     - fatal as first planned
     - The series injector lowers the A that NG2 needs; the replica holds NG1's
       overdrive, not its current, near constant over temperature.
     - rows ng1_saturated_code0 and ng1_saturated_code15 (core bench) at every corner;
       doc/crossings.rst
     - met; the tightest margin is ss_cold at code 15
   * - 17
     - Series-pair units leave each midpoint with no DC path and the operating point
       singular.
     - serious
     - Each midpoint rests on the drain junction of an off PMOS in its driver's VINJ
       well; the core bench prints ``mid5_dc`` and ``mid8_dc``.
     - core bench
     - met (midpoints at VINJ, 2.50 V)
   * - 18
     - Offset storage lengthens the search, which then aborts silently in the sim
       bench's idle gap and outruns the cal deck.
     - serious
     - The search length (347 clocks) sits in benches/lofic_search.inc, checked against
       the elaborated RTL; every window is 10 % longer; the cal deck voids a run whose
       search ends outside its window (doc/notes/search-windows-from-clock-count.md).
     - tests/test_lofic_ctrl.py; tests/tb_lofic_ctrl.sv (request in the last idle clock,
       shortest idle gap 348 clocks); sim and cal benches
     - met
   * - 19
     - The inl row's 7.15 % at ss_cold came from two samples inside the reset.
     - serious (measurement)
     - The window is the contiguous fall after the reset release, with a test case of a
       dip inside the band before the ramp.
     - tests/test_lofic_measure.py; inl bench
     - met


Review of the signed-off column
-------------------------------

The signed-off column's run folders, and one run of the same benches at corners that
no configuration named, were read at review. The lock then gained a fourth corner,
ss_hot (ss, 105 C, 3.135 V, resistors and capacitors high). Figures are from the runs
named in each row, on the extracted core, preamp and latch, after trim where a
code is involved.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 20
     - The strobe row is judged at ss_cold alone, where settling is fastest (160 ns),
       while the same bench read 192 ns at tt, 217 ns at ff_hot and 249 ns at ss_hot.
     - serious
     - A switch at the NG2 stack's foot keeps NG2's charge off CSY between strobes
       (doc/notes/strobe-off-charge-foot-switch.md), and the replica's reference
       current follows its resistor (doc/notes/ng1-window-reference-current.md).
     - row ``settle_strobe_corners`` (settle bench at the four corners); ``make
       crossings`` (doc/crossings.rst)
     - covered at a slower fill than the datasheet allows (145, 155, 158 and 174 ns at
       ss_cold, tt, ff_hot and ss_hot, clean-clone CI run of commit beabf6c; at most
       176 ns at the five crossings); at the fastest fill, failing at ss_hot and at code
       15 at ss_cold
   * - 21
     - At ss_hot the trim runs out: NG1 at code 15 sits 46 mV inside triode at reset,
       codes 11 to 15 read 1.596 to 1.602, both passes end at code 15 and the largest
       step is 2.1 LSB.
     - serious
     - IBR is a reference voltage over a resistor of the replica's own type, so IBR
       times R no longer rises with the resistor's corner and temperature
       (doc/notes/ng1-window-reference-current.md).
     - rows ``ng1_saturated_code0`` and ``ng1_saturated_code15`` at 0.1 V,
       ``best_code_inside``, ``trim_step``, ``pass_at_end_corners`` (core and cal
       benches at the four corners)
     - met for NG1 (at least 0.154 V at code 15, ss_hot), the best codes (6 and 7), the
       steps (at most 1.72 LSB) and the passes; the search itself still lands 2 LSB above
       the best code at ss_hot, listed in signoff/pending (doc/notes/code-error-ss-hot.md)
   * - 22
     - Over 20 seeds at tt three codes are 2 LSB from their own best. The output store
       leaves the StrongARM's offset, about 1.1 mV at the pair against a code of about
       0.5 mV.
     - serious
     - The latch's input pair grew to 8 um2 a side, drawn A B B A in mirrored halves:
       2.32 mV offset sigma over 20 seeds on the extracted latch, against 3.82 mV
       (doc/notes/latch-offset.md). The drawn preamp's two samples were matched for two
       equal 180 mV drops (doc/notes/preamp-transfer-match.md).
     - ``make codes-mismatch`` (doc/codes_mismatch.rst); signoff/lofic_latch.toml
     - met at tt, ss_cold and ff_hot (20 of 20, 5 of 5 and 5 of 5 seeds within 1 LSB);
       at ss_hot seeds 3 and 4 land 2 LSB off with the corner's own shift (case 21)
   * - 23
     - Each strobe starts 40 to 220 mV above its settled level, because NG2's channel
       charge lifts CSY when the header opens.
     - minor
     - The stack's foot switch opens with the header.
     - settle bench (``strobe_start_mv`` for every judged strobe)
     - met: every judged strobe now starts 23 to 81 mV below its settled level at the
       four corners (CI run of commit beabf6c), where it started 35 to 217 mV above
       (doc/notes/strobe-off-charge-foot-switch.md)
   * - 28
     - The fourth corner adds about a third to each corner's runs, and the extracted
       comparator slows every bench that holds it.
     - serious for CI
     - Mismatch seeds of the codes bench and the crossings stay outside CI as make
       targets; each bench prints its CPU time.
     - ``.ci/run`` wall time in a fresh clone
     - met: 3262 s for the whole ``.ci/run`` of commit beabf6c in a fresh clone, with
       the preamp and the latch extracted in every column bench
   * - 29
     - Documents gave strobe settling without its fill or band and were silent on T_FBEN
       in feedback-off frames.
     - minor
     - The datasheet states the band, the slower settling at the fastest fill, and T_FBEN
       low in feedback-off frames.
     - doc/datasheet.rst
     - documents
