cadet-lofic datasheet
=====================

cadet-lofic is one column of a lateral-overflow (LOFIC) HDR pixel for automotive image
sensors on SKY130. Charge that the pinned photodiode cannot hold spills over TG onto the
floating node CSX, which carries a 40 fF MIM capacitor CS. With the feedback on, a
common-source stage NG1 (gate on CSX) and its NMOS diode load NG2 lift the bottom plate
CSY as CSX falls, so CS acts as (1 + αA)·CS and the overflow capacitance grows by the
extension ratio. A 4-bit successive-approximation calibration sets NG2's length, and with
it the ratio, to 1.60 from -40 C to 105 C. It runs at power-up and on a request pin,
between frames.

The ratio is the LCG drop for one injected charge with the feedback off over the drop
with the feedback on. The calibration injects 5 units with the feedback off and 8 units
with it on and compares 1.6 times the first drop with the second, so the follower's gain
and the MIM's absolute value cancel.

Block diagram
-------------

.. code-block:: text

            VRST (lofic_vrst)                                      VDDFB
              |                                                      | header
    PD -TG- FD -SG- CSX ===========CS 40 fF=========== CSY <------ NG2 (base + 1,2,4,8 cells,
                |    |  |                              |             bypasses FE0..FE3)
               SF  PRST +-- injector 5 + 8 units       +-- NG1 -- FBEN switch -- VFBS
                |        (bottoms VINJ -> 0)           +-- YCL clamp (FBOFF)
               SEL
                |
    COL --------+---- cascoded sink (IBN)
     |
     +-- SA/CA --+-- PMOS preamp (IBP), offset store -- StrongARM latch -- CMP
     +-- SB/CB --+                                                          |
                                                                            v
    frame timing --> lofic_ctrl (10 MHz, VDDL) --> buffers --> level shifters --> pixel

The drawn core (lofic_core) holds the pixel, the feedback branch, the injector and the
column sink. The replica lofic_vrst, the preamp and latch, the level shifters and the
controller form the rest of the column.

.. image:: lofic_core.png
   :width: 480

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD2
     - supply
     - 3.3 V
     - pixel, feedback branch, preamp and level shifters
   * - VDDFB
     - supply
     - 3.3 V
     - NG2's header supply
   * - VDDL
     - supply
     - 1.8 V
     - latch, buffers and controller
   * - VSS
     - supply
     - 0 V
     - ground
   * - VINJ
     - bias
     - 2.5 V
     - injector drive level
   * - VFBS
     - bias
     - 0.1 V
     - NG1's source level through the FBEN switch
   * - VTGL
     - bias
     - 1.1 V
     - TG's low level during integration
   * - IBN
     - bias
     - 2 uA
     - column sink reference
   * - IBP
     - bias
     - 4 uA
     - preamp tail reference
   * - IBR
     - bias
     - 4 uA at tt
     - reset-level replica reference (sets VRST); a reference voltage of 0.489 V over a
       0.35 x 122 um res_high_po, so that IBR times the replica's resistor stays at
       0.489 V over the resistor's corners and temperature
   * - COL
     - analog out
     - 0.5 to 1.1 V
     - column line, 100 fF load
   * - CLK
     - in
     - VDDL
     - 10 MHz controller clock
   * - RST_N
     - in
     - VDDL
     - controller reset, active low
   * - PGOOD
     - in, asynchronous
     - VDDL
     - supplies good; a search starts once it has been high for 16 clocks
   * - CAL_REQ
     - in, asynchronous
     - VDDL
     - rising edge requests a search in the next idle reset
   * - IDLE
     - in
     - VDDL
     - the frame timing is between frames; a search may run while IDLE and T_RST are high
   * - T_RST, T_TG, T_SG, T_SEL, T_FBEN, T_FBOFF
     - in
     - VDDL
     - frame timing, passed to the pixel outside a search
   * - BUSY
     - out
     - VDDL
     - a search owns the pixel controls
   * - CODE[3:0]
     - out
     - VDDL
     - published NG2 code
   * - CAL_FAIL
     - out
     - VDDL
     - the comparator never changed in the last search; CODE kept its previous value
   * - PASS1_CODE[3:0], PASS2_CODE[3:0]
     - out
     - VDDL
     - each search pass's own code, for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDD2, VDDFB (V)
     - 3.135
     - 3.3
     - 3.465
   * - VDDL (V)
     - 1.62
     - 1.8
     - 1.98
   * - Junction temperature (C)
     - -40
     - 27
     - 105
   * - CLK (MHz)
     -
     - 10
     -
   * - FBEN strobe
     -
     - 200 ns every 20 us, on through readout
     -

The four judged corners are tt (3.3 V, 27 C, VDDL 1.8 V), ss_cold (ss, 3.135 V, -40 C,
resistors and capacitors high, VDDL 1.62 V), ff_hot (ff, 3.465 V, 105 C, resistors and
capacitors low, VDDL 1.98 V) and ss_hot (ss, 3.135 V, 105 C, resistors and capacitors
high, VDDL 1.62 V).

Readout
-------

Integration starts with a reset of FD and CSX to VRST through PRST, with SG and TG on
and the feedback on. The controller holds the reset until FBEN has been high for 4
clocks and keeps FBEN one clock past the reset. During integration TG sits at VTGL, SG
stays on, and charge beyond the photodiode's well spills onto FD and CSX. FBEN strobes
for 200 ns every 20 us, and between strobes CS holds the bottom plate. The 0.5 V range
below reset must take at least 10 strobe periods to fill. At that fastest fill the strobes
near the bottom of the range settle more slowly than the settling figures, beyond 200 ns
at ss_hot and at code 15 at ss_cold.

In a feedback-on frame the read keeps FBEN on. SG opens and FD is sampled, TG transfers
the photodiode's charge and FD is sampled again (HCG). SG then closes, the combined FD and
CSX level is sampled (LCG signal), and a reset gives the LCG reference. With the feedback
off (T_FBOFF high) the clamp YCL holds CSY at VSS and the column is a conventional LOFIC.
T_FBEN must stay low through a feedback-off frame, its read included. The controller
passes it through, and FBEN against the clamp draws current from VDDFB through NG2 and
moves CSX. The mode changes only while the pixel is in reset.

Calibration timing
------------------

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks
     - At 10 MHz
   * - Search start after PGOOD (synchroniser and settle count)
     - about 20
     - 2.0 us
   * - One decision (two phases of 17 clocks, transfer, latch, wait)
     - 39
     - 3.9 us
   * - Whole search (two passes of four decisions and the check pair)
     - 347
     - 34.7 us
   * - Shortest idle gap that lets a requested search finish
     - 348
     - 34.8 us

A search runs while IDLE and T_RST are both high. If the frame timing leaves the idle
reset first, the search gives the pixel back at the next clock edge (with the
feedback-on reset forced as above), keeps its request pending and runs again in the
next idle gap that is long enough. The code then changes only at the end of a search,
so a frame is always read with one code.

Figures
-------

Every figure below comes from one ``signoff run`` of each configuration in signoff/ in a
fresh clone (``bash .ci/run``), named under the table. The core, the preamp and the
latch are the extracted netlists of their layout scripts, and the level shifters and the
replica are schematics. Min, typ and max are over the four corners (typ is tt), each corner's value
being its worst where a bench prints several (every strobe, every seed). The trim column
says whether a figure comes after the calibration or at a fixed code. Rows marked
reported are printed and gate nothing. Settling times are to within 0.5 mV (0.1 % of the
0.5 V range) of the level that CSX settles to.

.. include:: datasheet_figures.rst

Curves
------

``make datasheet`` makes the figure table above (doc/figures.py) and the plots below
(doc/plots.py) from the run folders of the same run and from the supply sweep's record.

.. image:: plots/ratio_vs_code.png
   :width: 480

Injected ratio at every code, core bench, extracted core, before trim. The search picks
the code nearest 1.60 at each corner.

.. image:: plots/extended_capacitance.png
   :width: 480

C_on at code 8 over the 0.5 V range below reset, from the inl bench's photocurrent ramp
(photocurrent over CSX's slope), extracted core, before trim.

.. image:: plots/strobe_settling.png
   :width: 480

The last strobe of the settle bench at ss_cold, code 15, 0.47 V below reset: CSX's
distance from its settled level after FBEN turns on, extracted core.

.. image:: plots/supply_sweep.png
   :width: 480

Trimmed ratio from the model (block runs at every point) and the slowest strobe from the
settle bench against VDD2, from ``make sweep-supply`` (doc/supply_sweep.rst).

.. image:: plots/snr.png
   :width: 480

SNR against signal across the HCG to LCG transition at 105 C (ff_hot). It is computed,
not simulated as a whole: the HCG gain and well from the hcg bench, the LCG gain from the
inl bench's slope at COL, shot noise, and read noise from the noise bench (the LCG read
noise in full, and for HCG the .noise part at COL without the kT/C terms, which the HCG
read's double sampling removes).

.. include:: plots/snr.rst
