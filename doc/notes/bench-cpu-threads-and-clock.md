# Bench CPU time: threads and the clock's breakpoints

The clean-clone CI run of 2026-12-20 took 2373 s, over the 30 minutes that CI aims at.
Its cal runs took 430 to 670 CPU seconds each and its sim runs 1745 to 1815.

## Cause

- ngspice here is built with OpenMP, and no deck set `num_threads`, so every run
  started a thread per core. With eight runs in parallel on eight cores the threads
  fought for the cores, and each run's CPU time grew about threefold. The cal deck at tt
  alone, on one thread, takes 207 s.
- In the column harness the 10 MHz clock was a pulse with 2 ns edges behind 1 kOhm and
  20 fF. Every corner of the pulse is a breakpoint, after which ngspice restarts with a
  short step, and the 20 ps RC needs a few more. The time points of the cal deck
  clustered in the 5 ns after each clock edge: 32691 points for 43.6 us, of which about
  half followed clock corners.

## Fix

- Every deck sets `num_threads=1` in its .control section, so the runs, not the
  threads, share the cores.
- The clock is a sine of the same frequency, behind the same 1 kOhm and 20 fF. It has
  no breakpoints, and the controller's input bridge turns it into edges 7 ns past the
  zero crossings, each on the next time point (at most one 10 ns step late). The clock
  reaches only the bridge.

| Cal deck at tt, one thread, extracted core | Time points | Code, ratio |
|---|---|---|
| Pulse, 2 ns edges, RC | 32691 | 6, 1.597445 |
| Pulse, no RC | 22304 | 6, 1.597451 |
| Pulse, 10 ns edges, no RC, 50 ns step limit | 19247 | 6, 1.597452 |
| Sine, no RC | 15549 | 6, 1.597402 |
| Sine behind the RC (kept) | 18931 | 6, 1.597458 |
| Digital oscillator (d_osc), no analog clock | 15821 | 6, 1.597444 |

The digital oscillator was dropped: its events come ahead of the analog time, and when
ngspice rejected a step the co-simulation had already run past it ("XSPICE time is
behind vtime", five times in one cal run), which d_cosim cannot undo.

The sim bench at tt, alone on one thread, took 1243 s with the pulse clock and 617 s with
the sine (no RC). In the clean-clone CI run of commit f551017 the sim bench took 770 to
787 CPU seconds a corner and the cal runs about 250, and the whole run took 1996 s.
The column's circuit fault then aimed at a row that the cal bench runs at tt alone
(ratio_trim_tt), where ratio_trim reran three cal runs on two cores, and the unit tests
moved beside the sign-off. The clean-clone CI run of commit 0d4c284 took 1723 s, the sim
bench 822 to 865 CPU seconds a corner.

Figures: the cal deck's run.sp of that CI run copied and edited by hand (run folders not
kept), and `signoff sim signoff/lofic.toml sim --corner tt --samples 0`.
