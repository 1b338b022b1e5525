.include lofic_pixel.spice
.include lofic_feedback.spice
.include lofic_injector.spice
.include lofic_sink.spice

* NG1's source and the injector midpoints are named here, at the core level, so the
* benches probe them by the same names in the schematic and the extracted core.
.subckt lofic_core PD COL TG RSTB SG SGB SEL FBEN FBENB FE0 FE1 FE2 FE3 FBOFF INJ5 INJ8
+ VINJ VFBS VDDFB IBN VRST VDD2 VSS
xpix PD FD CSX CSY COL TG RSTB SG SGB SEL VRST VDD2 VSS lofic_pixel
xfb CSX CSY NS1 FBEN FBENB FE0 FE1 FE2 FE3 FBOFF VFBS VDDFB VDD2 VSS lofic_feedback
xinj CSX M5 M8 INJ5 INJ8 VINJ VSS lofic_injector
xsink COL IBN VSS lofic_sink
.ends lofic_core
