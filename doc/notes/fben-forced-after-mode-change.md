# FBEN stayed forced after a change to feedback off

In the whole-column bench the feedback-off exposure read 7% more signal than the
injected charge predicts, so the photocharge ratio came out 1.70 against an injected
ratio of 1.58.

Cause: the controller forces FBEN on during every feedback-on reset and releases it one
clock after RST falls. When the timing raised T_FBOFF inside that reset, the forcing
stayed on until the reset ended. The feedback branch then drove current into CSY while
YCL clamped it (CSY sat at 29 mV), and its turn-off one clock after the reset opened
pulled CSX down by about 20 mV at the start of the feedback-off exposure.

Fix: a high T_FBOFF ends the forcing at once, and the reset is no longer stretched in
that case. The controller's bench now changes the mode inside a reset and checks, on
every clock, that FBEN follows T_FBEN whenever T_FBOFF is high.

Figures: sim bench at tt on the schematic, after trim (code 11, the trim range of that
time), before the fix; afterwards the photocharge ratio read 1.595 against 1.598
injected in the whole sign-off run.
