# Comparator offset and held samples pulled by the pair's tail

In the last sign-off run the preamp brought about a fifth of each drop at COL to its
pair: CA and CB (300 fF) were loaded by 600 fF hold capacitors on the top plates. One LSB
of trim was about 0.4 mV at the pair and the pair's offset sigma about 1.7 mV, and nothing
stored that offset. At tt two of the 20 fixed seeds never changed CMP over eight
decisions, raised CAL_FAIL and kept code 0, and without mismatch each pass of the search
still landed 3 to 4 codes from the best.

## Attempt 1: larger sampling capacitors and output offset storage (reverted)

We removed the top-plate hold capacitors and made CA and CB 600 fF, so about 0.89 of each
drop reached the pair. So that a held sample does not rest on the top node's small
capacitance to ground once SA or SB opens, each bottom plate is held on its own 600 fF
capacitor. The preamp's outputs were coupled to the latch through 200 fF and clamped to
IBP (new control AZO) while both inputs sat on IBP at the start of each decision.

The cal bench at tt raised CAL_FAIL: CMP stayed low at all eight decisions (pass codes 0
and 15). In the recorded inputs the sample held on CA fell by 10 mV while CB took its
179 mV drop. Before CB's drop the CA side of the pair carried the whole tail current;
afterwards the pair was balanced, and the tail moved by several tens of mV, which the
held gate followed through the pair's gate capacitance. The same coupling cut CB's own
share of its drop to 0.869 against 0.890 for CA. Together they put 14.7 mV, about eight
LSB, between the gates at every decision. With a fifth of the drop at the pair this error
had been small, so the attenuation had been hiding it. We reverted to the topology below.

## Fix: gates cut from the samples until the decision

- The top plates of CA and CB now carry only their clamp switch (AZA, AZB) and a transfer
  switch to the gate (XFER). The pair never sees a sample while it is taken, so its tail
  does not move and cannot disturb the sample that is held.
- At the start of each decision XFER and the clamps hold both gates on IBP. XFER opens
  first, then AZO a clock later, so the charge XFER leaves on the gates is stored with the
  pair's offset at the latch inputs.
- After both samples are held XFER closes on both sides at once, a clock before LATCH.
  The gates share charge with the held samples and the pair stays near balance, so the
  large-signal path that caused the error is never taken.
- The bottom-plate hold capacitors stay. Without them, the gate capacitance (about
  150 fF) would take most of a sample at the transfer.
- SA and SB now open a clock before the next reset or the latch, so COL does not move
  while a sample switch turns off.

In the cal bench at tt the held top plates moved by 0.01 mV while the other sample was
taken. CA kept 0.989 of the drop at COL, and the transfer passed 0.73 of it to the gates,
so 0.72 of each drop reaches the pair. The differential input at the pair changed by about
1 mV per code near the best code.

## Preamp gain

With 630 kOhm loads the gain (latch input over pair input, corrected for the 0.92 of the
coupling capacitors) was about 23 at tt, 31 at ss_cold and 17 at ff_hot, where the loads
are low and kT/q is high. A DC sweep of the pair and its loads alone put the gain at
28 (tt), 28 to 32 (ss_cold) and 21 (ff_hot) with 800 kOhm, with the cascodes still
saturated at ss_cold. Wider pairs (75 and 100 um2) and narrower or wider cascodes changed
the ff_hot figure by less than 1, so we kept the 50 um2 pair. The loads are now 800 kOhm.
They were later shortened to 85 um for the ss_hot corner (doc/notes/preamp-loads-ss-hot.md).

## Settling of the offset store

In the run without mismatch and the first five fixed seeds at tt (build/sim-cal20-first)
the passes landed at 6 and 6, 6 and 6, 8 and 5, 5 and 7, 5 and 6, and 5 and 7, with
CAL_FAIL at 0 and no pass at a code end. The stored preamp output at AZO still drifted from decision to decision (4 to 75 mV
in seed 1), and the preamp's output had not settled when AZO opened. Two causes showed
in the waveforms: each decision starts with a step of about 160 mV on both gates, from
the transfer level back to IBP, and with AZO closed each output carries the whole
200 fF store, which gave 800 kOhm a time constant near 190 ns.

- Attempt 2: XFER opened two clocks earlier and AZO three clocks later, after CB's clear.
  The floating gates then followed the preamp's settling and moved by 2 to 4 mV between
  XFER and AZO, and seed 1 went from passes 6 and 6 to 8 and 7. Reverted.
- Attempt 3 (kept): the store capacitors went from 200 fF to 80 fF, which still passes
  0.8 of the preamp's output to the latch. Seed 1 read passes 6 and 7, seed 2 8 and 5
  as before, and the stored value stayed within 10 mV from the second decision on.

Seed 2 shows what is left. At the latch inputs CMP changed between -34 mV and -16 mV,
so the StrongARM's own offset is about -25 mV, which is about 1.2 mV at the pair after a
gain of 22 (1 to 2 LSB near the best code). The StrongARM's cross-coupled devices are
of minimum size (1 um by 0.15 um). A larger latch or more preamp gain is the next step;
neither was tried in this cut.

Over the 20 fixed seeds at tt with the 80 fF store (build/sim-cal20) CAL_FAIL stayed at 0
in every seed, the passes lay between 4 and 8 and the published codes between 5 and 8,
and the ratio's sigma over its mean was 0.56 %. Seeds 10 and 17, which had failed
before, read passes 6 and 6 and 7 and 6. Seed 14 read 8 and 4 although CMP changed
between -6 and -2 mV at its latch inputs, and the stored output of seed 8 still moved by
47 mV over the search, so the store and the transfer keep a residual of their own.

## Controller vector

XFER was first placed on bit 32 of the d_cosim output vector. The waveform then showed
XFER high during the second phase's reset, which the RTL never drives (the Icarus bench
checks that XFER is never high while only one sample is taken). With 25 bits the signal
was correct. The pass codes are therefore kept inside the wrapper, and the cal bench
rebuilds them from CMP at the eight latches; it voids the run when they do not give the
published code.

## Figures

Cal bench, no mismatch, 800 kOhm loads (build/sim-cal3):

| Corner | Pass 1 | Pass 2 | CODE | Ratio | Pair input per decision (mV) |
|---|---|---|---|---|---|
| tt | 6 | 6 | 6 | 1.598 | -1.66, 1.94, 0.18, -0.35, 1.53, -1.97, -0.21, 0.33 |
| ss_cold | 7 | 7 | 7 | 1.596 | -2.29, 1.95, 0.61, 0.37, 2.11, -1.97, -0.62, -0.38 |
| ff_hot | 5 | 5 | 5 | 1.586 | -1.49, 1.66, -0.08, 1.08, 1.33, -1.72, 0.04, -1.10 |

These runs had the 200 fF store. With 630 kOhm loads the codes and ratios were the same
(build/sim-cal and build/sim-cal-corners). With the 80 fF store the codes did not change:
tt read passes 6 and 6 and a ratio of 1.598 (build/sim-cal20), ss_cold 7 and 7 and 1.596,
and ff_hot 5 and 5 and 1.586 (build/sim-cal-final). The core bench puts the best code at
6 (tt), 7 (ss_cold) and 6 (ff_hot). At ff_hot code 6 sits within 0.1 mV of the
comparator's threshold, so both passes truncate to 5, one code from the best.
