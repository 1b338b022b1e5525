# FD steps down when SG opens

In the whole-column bench FD falls by about 0.28 V at tt when SG opens for the HCG read,
before any charge is transferred. FD is small (about 5 fF), and the CMOS pair's channel
charge and the skew between SG and SGB land on it. The HCG read then starts low, and
with the photodiode's full well on top COL can reach the column sink's compliance
(COL fell to 0.17 V in the feedback-off read). The HCG figures of the sim bench
(hcg_mv) are therefore not linear measurements yet; the LCG reads, which close SG
again before sampling, are not affected.

Not fixed in this cut. Candidates are equal NMOS and PMOS channel charge at mid-range,
half-size dummies on FD, and a larger FD.

Figures: sim bench at tt on the schematic, after trim, in the runs of this cut. The
sign-off run reads hcg_mv of 370 mV (tt), 547 mV (ss_cold) and 171 mV (ff_hot), a
spread that shows the effect.
