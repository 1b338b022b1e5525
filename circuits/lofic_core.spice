.include lofic_pixel.spice
.include lofic_feedback.spice
.include lofic_injector.spice
.include lofic_sink.spice

.subckt lofic_core PD COL TG RSTB SG SGB SEL FBEN FBENB FE0 FE1 FE2 FE3 FBOFF INJ5 INJ8
+ VINJ VFBS VDDFB IBN VRST VDD2 VSS
xpix PD FD CSX CSY COL TG RSTB SG SGB SEL VRST VDD2 VSS lofic_pixel
xfb CSX CSY FBEN FBENB FE0 FE1 FE2 FE3 FBOFF VFBS VDDFB VDD2 VSS lofic_feedback
xinj CSX INJ5 INJ8 VINJ VSS lofic_injector
xsink COL IBN VSS lofic_sink
.ends lofic_core
