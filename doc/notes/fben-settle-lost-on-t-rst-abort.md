# Feedback-on reset cut short when T_RST ends a search

The logic bench (model/tb_logic.sv around the column model) checks on every clock that a
reset which opens into a feedback-on exposure ends with FBEN high for at least
FB_SETTLE clocks and keeps FBEN one clock past the falling RST. The controller does this
for every pass-through reset: a short T_RST is stretched, and FBEN is forced. The case
abort_t_rst misses it at two of its three abort points.

## What the waveform shows

The case drops T_RST with IDLE still high, 20, 160 and 335 clocks into a search, with
T_FBOFF low.

- At 20 clocks (pass 1, the on phase of the first decision) FBEN had risen with the
  phase's second reset clock, three clocks before. At the next edge RST, FBEN and BUSY
  fell together: three clocks of FBEN against FB_SETTLE = 4, and no tail.
- At 160 clocks (pass 2, the first phase of decision 5, which runs with the feedback on)
  FBEN had been high for 26 clocks, but it again fell with RST, so the tail was missing.
- At 335 clocks (the check pair's on phase) the search's own reset had already ended a
  clock before, with FBEN settled, and FBEN fell one clock later; nothing was missed.

## Cause

When the timing leaves the idle reset, the search hands the pixel back at the next edge.
fb_active is cleared on every clock that the search runs, so pass-through sees
neither an active forcing nor a reason to stretch RST: with T_RST low, pass_rst and
pass_fben are both low. A short T_RST in pass-through is stretched only because
fb_start set fb_active while T_RST was high, and that never happened here.

An abort by IDLE does not show it: the frame timing keeps T_RST high for a few clocks
after IDLE falls, fb_start sets fb_active on the first pass-through clock, and the
stretch holds RST until FBEN has settled (case abort_idle passes).

## Fix

The forcing now starts at the hand-back edge itself. While a search runs, fb_start and
the stretch term of pass_rst also hold when the state is not idle, so on the edge where
the search gives the pixel back RST stays high and FBEN on unless FBEN has already been
high for FB_SETTLE clocks. fb_active is now set only while the stretched RST holds
((fb_start or fb_active) and pass_rst), which is the old rule wherever T_RST is high
and keeps the tail at one clock when the search's reset already ends settled.

| Attempt | abort_t_rst | Other cases |
|---|---|---|
| Controller unchanged | 2 of 6439 checks fail | pass |
| Forcing started at the hand-back edge | pass | pass, and make check's controller bench passes |

Figures: `signoff sim signoff/lofic.toml logic`, cases = 35, failures = 0 after the fix
(failures = 1 before). The fault tests/faults/second_pass_polarity.patch still fails
all 35 cases.
