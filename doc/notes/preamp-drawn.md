# Drawing the preamp

layout/lofic_preamp.tcl draws the preamp with the kit's device generators in one cell of
130.6 um by 94.3 um (12309 um2). `make layout` writes build/layout/lofic_preamp.gds, and
signoff/lofic_preamp.toml checks it: DRC, LVS, extraction and the gain row on the
extracted preamp alone.

## Floorplan

Everything is mirrored about the pair's axis (x = 0). From the bottom:

| Band | Contents |
|---|---|
| Loads | xload_n left, xload_p right, each eight 10.625 um bars in series inside its own p-tap ring, both ends on top |
| LOW channel | m2 tracks for the pair's tail and drains, the cascode drains, the loads and the PMOS rings |
| PMOS row | one n-well on VDD2: pdiode, casc_p, the pair, casc_n, tail |
| MID channel | gate tracks: the pair, cascodes and tail below, the NMOS row's gates and control ports above |
| NMOS row | bias diode on the axis, then the AZO switches, the swing clamps and the XFER, AZA or AZB and SA or SB switches mirrored outwards, the sink last on the right |
| TOP channel | COL, IBP, the gates, the outputs, the stores, the four sample nets and two dummy tracks of CB |
| MIM row | cap_a1 hold_a1 hold_b1 cap_b1 store_n store_p cap_b2 hold_b2 hold_a2 cap_a2 |

Strips drop in m1 to the channel on the side away from their gate pads. A net used in
more than one channel climbs on an m3 riser, placed in a MIM gap or under a unit's middle,
clear of the tabs. Ports are labelled on their m2 tracks.

## Matching

- The pair is one diffusion of 18 fingers of 12.5 um by 0.5 um: eight units of two
  fingers round a drain strip in the order A B B A A B B A (A is xpair_p), with a
  shorted dummy at each end. The dummies' gates join their outer strips on the tail, so
  LVS drops them.
- The cascodes stand either side of the pair and the loads below it, mirrored about the
  same axis, with the output ends nearest the axis.
- CA, CB and the two hold capacitors are two 12.02 um units each in one row with a common
  centroid on the axis, and the two 6 um offset stores stand either side of it. The
  sides meet only between the hold units, whose bottom plates are both on VSS, and an m4
  VSS strip stands in every gap between top plates.
- Every sample, gate and output track runs between VSS shields, and the gate and output
  tracks of each pair span the same length about the axis (doc/notes/preamp-layout-offset.md).
  CB's tracks stop short of CA's tabs, CA's tracks cross CB's switch drops on an m3
  bridge, and dummy tracks make up CB's loads (doc/notes/preamp-transfer-match.md).

## Changes to the circuit

- The loads are 85 um instead of 110 um, because at 110 um the cascodes leave saturation
  at ss_cold and ss_hot and the gain falls to 4 at ss_hot (doc/notes/preamp-loads-ss-hot.md).
- CA, CB, hold_a and hold_b are each two instances of 12.02 um by 12.02 um in the schematic,
  as drawn, with the area of one 17 um square. The kit's model adds 0.15 um to each side
  (0.245 um at cap high), so the split capacitors are 0.7 % larger (1.2 %), alike on both
  sides.
- The estimated wire and bottom-plate loads (cwire_*, cbot_*) are gone, because the
  extracted netlist carries the real ones.

The pair, the tail (13 fingers), the bias diode (8 fingers) and pdiode (2 fingers) are
drawn as fingers, which LVS merges into the schematic's single instances. Each load is
eight bars in series, merged by LVS into xload_p and xload_n; the extracted netlist holds
the eight bars.

## Figures

Gain from the pair's gates to the stored outputs just before LATCH, with 10 fF on each
output for the latch, and the mean gate differential of the two runs (offset):

| Corner | Gain, schematic | Gain, extracted | Offset, extracted (mV) | Store residual, extracted (mV) |
|---|---|---|---|---|
| tt | 20.2 | 17.8 | -0.05 | 1.1 |
| ss_cold | 27.7 | 23.9 | -0.04 | 11.6 |
| ff_hot | 14.2 | 12.8 | -0.06 | -4.6 |
| ss_hot | 18.8 | 15.7 | 0.00 | 30.6 |

Schematic in build/sim-preamp-schematic, extracted in build/sim-preamp-extracted-final.
The store residual is how far ampp stands from its settled level as AZO starts to open,
a clock after XFER stepped both gates. It is common to both outputs: the differential
part is 0.18 to 0.52 mV at the outputs, or under 0.03 mV at the pair. The extracted gain
is 10 to 17 % below the schematic's. Removing the outputs' extracted capacitance from the
netlist brought tt back to 19.4, and removing that of ampp and ampn to 18.9
(build/explore/sim_noout, build/explore/sim_noamp, on the extraction before the last
trim), so most of the loss is the latch-side divider and the slower outputs.

The cascodes keep 0.32 V (tt), 0.32 V (ss_cold), 0.32 V (ff_hot) and 0.04 V (ss_hot) of
vds over vdsat, and the pair 0.29, 0.42, 0.14 and 0.20 V (benches/preamp_op.sp on the
schematic, build/sim-preamp-op).

`signoff run signoff/lofic_preamp.toml -j 2` ends SIGNOFF PASS (build/signoff/lofic_preamp).
The gain row holds 11, below ff_hot's 12.8; the plan's 20 is a stretch row, missed at tt,
ff_hot and ss_hot. The level shifters that drive the controls run as schematic: the
harness includes circuits/lofic_levelshift.spice as the core's harness includes
lofic_vrst, so the row is judged on the extracted preamp.

## Fault

tests/faults/preamp_pair_unit_swapped.patch types the last pair unit as B, so xpair_n gets
ten fingers and xpair_p six. LVS fails on the pair's widths.

## Rule and LVS findings

| Finding | Check | Fix |
|---|---|---|
| Dummies with their gates on VDD2 were kept as a seventh PMOS | LVS | gates joined to their outer strips on the tail |
| m1 sliver between a dummy's gate pad and its strip | m1.1, met1.1 | jumper covering the pad's half and the strip's end |
| Shield tracks floating | extracted coupling | m1 strap reaches every VSS track of the channel |

## Open

- The gain is under the plan's 20 at tt, ff_hot and ss_hot after extraction.
- signoff/lofic.toml still simulates the preamp's schematic, now with the 85 um loads and
  without the wire estimates. With it the cal bench (extracted core, no mismatch) gives
  code 7 with passes 7 and 7 and a ratio of 1.598 at tt (build/sim-cal-preamp85), code 8
  with passes 7 and 8 and 1.601 at ff_hot, and code 15 with passes 15 and 15 and 1.595 at
  ss_hot (build/sim-cal-preamp85-corners), CAL_FAIL 0 in each. Code 15 at ss_hot is the
  end of the range and was not looked into here. No column bench has run on the extracted
  preamp.
- The MIM row has no dummy units at its ends, so CA's outer units see the row's edge.
- The bottom two bands are mostly empty beside the loads, and the tail's 13 fingers widen
  the PMOS row past the MIM row.
