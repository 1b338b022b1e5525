# Offset at the pair from the preamp's wiring

The bench's two runs at -2 and +2 mV give the differential at the gates just before
LATCH; their mean is the offset that the two samples bring to the pair. On the schematic
it is within 0.03 mV at every corner. The first extracted layout put -3.1 mV there at tt,
about three codes of the search.

## Causes

- CB's samples are taken while CA's are held, so any capacitance from topb, botb or COL
  to topa or bota moves a held sample by a share of CB's drop. In the first drawing the
  sampling and hold nets ran on neighbouring m2 tracks across the whole MIM row, and CB's
  units faced CA's in the row: 19 fF from CB's nets to CA's. With shields between the
  tracks 5.5 fF remained, nearly all between neighbouring units of the row.
- The gates and top plates did not see equal fixed loads. inp ran between two VSS tracks
  and inn beside VDD2 and IBP, which left 2.9 fF more on inp, and topa's track was longer
  than topb's. A 1 % difference in the share that reaches the gates turns the 180 mV
  drops into about 1.3 mV.
- Shield tracks added for the first cause floated at first: the m1 strap that joins them
  missed the VSS track by the gap between the channel's end and VSS's own first drop.
  LVS cannot see a floating shield, so the extracted coupling was the check.

## Fixes

- Every sample, gate and output track runs between VSS shields, and the two tracks of a
  pair span the same length about the axis.
- In the MIM row the two sides meet only where both hold units have their bottom plates on
  VSS, or across the offset stores, and an m4 VSS strip stands in every gap between
  top plates.
- CB's tracks lie above CA's, so CB's MIM tabs cross none of CA's tracks.
- A drop of a gate or output net runs on to its twin's track, so both sides cross the same
  tracks.
- CA's top track runs 5.5 um past each end, because CB's switch drops cross four more
  tracks on their way up. The length was trimmed on the simulated offset at tt.

| Step | Offset at the pair, tt (mV) |
|---|---|
| first extraction | -3.07 |
| VSS shields between the tracks, still floating | -0.68 |
| shields joined to VSS, mirrored track lengths, drops run on to the twin's track | -1.25 |
| sides meeting only at the hold units, m4 strips in the gaps | -0.30 |
| offset stores moved to the axis | -0.35 |
| CB's tracks above CA's | -0.27 |
| CA's top track trimmed | -0.05 |

The intermediate steps ran in build/sim-preamp-extracted and build/sim-preamp-extracted-tt,
which were run again after each step; the last line is build/sim-preamp-extracted-final,
where the offset is -0.05 (tt), -0.04 (ss_cold), -0.06 (ff_hot) and 0.00 mV (ss_hot).
What is left is about 0.5 fF from CB's nets to CA's, mostly where CB's switch drops cross
CA's tracks.

The trim of CA's top track was later removed. It had balanced three terms that grow
with the drops, and the layout now matches them one by one
(doc/notes/preamp-transfer-match.md).
