Crossings
=========

We ran each block's shortest bench once at the crossings that the specification's
ranges allow, beside the slow corner itself. The corners are in
crossings/lofic_crossings.toml, and ``make crossings`` runs them outside CI and writes the
table below (doc/crossings_table.rst, from doc/crossings.py). The core is the extracted
netlist of layout/lofic_core.tcl. The cal bench runs the whole column with the preamp
and the latch extracted and calibrates (after trim). The core, settle, inl and noise
benches run at fixed codes (before trim): the settle bench at code 15, inl and noise at
code 8, the core bench at every code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, VDD2, passives
   * - ss_cold
     - ss, -40 C, 3.135 V, res and cap high (the slow corner itself)
   * - ss_cold_low
     - ss, -40 C, 3.135 V, res and cap low
   * - ff_hot_lowv
     - ff, 105 C, 3.135 V, res and cap low
   * - ff_hot_high
     - ff, 105 C, 3.465 V, res and cap high
   * - ff_cold_high
     - ff, -40 C, 3.465 V, res and cap low

Results
-------

Figures from ``make crossings`` runs on 2026-12-21. The core, settle, inl, hcg and noise
benches ran on commit c2fb61f (the stack's foot switch and the replica's reference
current; the core has not changed since), the cal bench on commit 6a979fd (the drawn
preamp with its transfer matching and the drawn latch).

.. include:: crossings_table.rst

At the settle deck's fill, slower than the fastest that the datasheet allows, every
strobe within 0.5 V of reset settles in 176 ns or less. NG1 keeps at least
0.18 V at code 15, every trim curve is monotonic with no step above 1.8 LSB, and every
best code lies between 4 and 9.

Misses
------

- At ff_hot_high the search publishes code 6 against a best of 4, 2 LSB off. It is the
  same shift as at ss_hot, where the resistors and capacitors are high at 105 C too
  (doc/notes/code-error-ss-hot.md). The other crossings land on their best code or 1 LSB
  from it.
- At ss_cold_low, ff_hot_lowv and ff_cold_high COL at the end of the settle record lies
  0.59 V below reset, beyond the 0.5 V range; it stays above 0.38 V there.
- The photodiode's well reads 1872 e at ff_hot_lowv and 2497 e at ff_hot_high against
  4993 e elsewhere: the bench's spill criterion ends the well earlier there. It is a
  reported figure, gates nothing and was not looked into further.
