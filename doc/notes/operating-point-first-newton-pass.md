# Cal runs voided by the first Newton pass of the operating point

With the preamp drawn, four of the 20 fixed tt seeds of ``make codes-mismatch`` were void.
Each cal log held `Error: 2.91589e+205, 2 out of range for ^` in the body-effect source of
one of the preamp's res_xhigh_po_0p35 load bars, and the codes bench voids a run on any
ngspice error. The search itself had run to the end (seed 1 published code 7 with a
ratio of 1.6002, build/codes-mismatch/tt in the worktree of commit 11f32e4).

## Cause

The column starts from every supply at 0 V. ngspice's first Newton pass at t = 0 threw
the nodes between the drawn loads' eight series bars far out, where the kit's resistor
model raises a power of about 1e200. ngspice reported the overflow and fell back to
gmin stepping, which converged, so only the error line told the runs apart. The
schematic preamp has one bar a load and never showed it. The same seeds in the cal
bench of signoff/lofic.toml would have voided ratio_sigma and the cal_fail and
pass_at_end rows.

## Fix

benches/column_harness.spice sets `.option noopiter`, so the operating point goes to
gmin stepping at once. Seed 1 then ran without the error and gave the same code and
ratio (1.60023, /work/runs/noopiter_s1), and the tt corner without mismatch kept code 6
and 1.5964.
