# cadet-lofic

cadet-lofic is one column of a lateral-overflow (LOFIC) HDR pixel for automotive image
sensors, designed at transistor level on SKY130. Overflow charge lands on a 40 fF MIM
capacitor CS between the floating node CSX and its bottom plate CSY. A common-source
stage NG1, with its gate on CSX and an NMOS diode load NG2, lifts CSY as CSX falls, so
CS acts as (1 + αA)·CS. A 4-bit calibration sets NG2's length, and with it the
extension ratio, to 1.60 from -40 C to 105 C. It runs at power-up and on a request pin.

## Block diagram

```
          VRST (lofic_vrst: NG1 replica, IBR x R overdrive)        VDDFB
            |                                                        |  header (FBENB)
  PD -TG- FD -SG(CMOS)- CSX ========CS 40 fF======== CSY <-- NG2: base + strings of 1,2,4,8 unit cells,
               |         |  |                        |       CMOS bypasses on FE0..FE2, PMOS on FE3,
               |         |  |                        |       CMOS foot switch to CSY (FBEN, FBENB)
              SF        PRST +-- injector 5 + 8 series-pair units
               |              (bottoms VINJ -> 0, midpoints on a junction)
              SEL                                     +-- NG1 -- FBEN switch -- VFBS 0.1 V
               |                                      +-- YCL clamp (FBOFF)
  COL ---------+---- self-cascode sink (IBN)
   |
   +-- SA -- CA 600 fF (bottom held) --XFER--+
   +-- SB -- CB 600 fF (bottom held) --XFER--+-- PMOS preamp (IBP) -- 80 fF offset store (AZO) --
                                                  StrongARM + SR latch -- CMP --+
                                                                                 |
  bench timing -> lofic_ctrl (SystemVerilog, 10 MHz) -> kit buf_2 -> lofic_levelshift -> pixel
```

| Block | File | Contents |
|---|---|---|
| lofic_pixel | circuits/lofic_pixel.spice | TG, PMOS reset gate, CMOS SG, follower in an isolated well, SEL, CS |
| lofic_feedback | circuits/lofic_feedback.spice | NG1 and its FBEN switch, NG2 stack of equal cells with CMOS and PMOS bypasses, header, foot switch, YCL |
| lofic_injector | circuits/lofic_injector.spice | 13 units of two MIMs in series in a 5 and an 8 group, drivers on VINJ |
| lofic_sink | circuits/lofic_sink.spice | self-cascode 2 uA column sink |
| lofic_vrst | circuits/lofic_vrst.spice | twelve NG1 copies under a 122 kOhm poly resistor that set VRST, 0.5 pF decoupling |
| lofic_preamp | circuits/lofic_preamp.spice | sampling capacitors with held bottom plates, transfer switches, PMOS pair, output offset store |
| lofic_latch | circuits/lofic_latch.spice | StrongARM latch with an 8 um2 a side input pair, isolation inverters and SR latch (1.8 V) |
| lofic_levelshift | circuits/lofic_levelshift.spice | 1.8 V to VDD2 shifter with a selectable low rail and matched OUT and OUTB |
| lofic_core, lofic_column | circuits/lofic_core.spice, circuits/lofic_column.spice | .include levels above the leaves |
| lofic_ctrl | rtl/lofic_ctrl.sv | calibration search and timing pass-through |

The photodiode is a bench model (benches/lofic_pd.spice), outside the IP. The bench
biases are VFBS = 0.1 V, VINJ = 2.5 V, VTGL = 1.1 V, IBN = 2 uA and IBP = 4 uA. IBR
must be a reference voltage over a resistor of the replica's own type (0.489 V over a
0.35 x 122 um res_high_po, 4 uA at tt), so that IBR times the replica's resistor holds
over the resistor's corners and temperature (doc/notes/ng1-window-reference-current.md).
The benches model it that way.

## Drawn core

lofic_core (pixel, feedback branch, injector and sink) is drawn by one Magic Tcl script,
layout/lofic_core.tcl, and `make layout` writes build/layout/lofic_core.gds. The 5 and 8
injector groups share a common centroid inside a ring of shorted dummies, NG1 sits
beside the NG2 stack, and CS lies over the pixel's devices on metal 3 and 4. The
replica stays at the column level. signoff/lofic.toml gives the core its layout key,
so every bench that holds the core simulates its extracted netlist, and
signoff/lofic_core.toml holds DRC, LVS and the strobe settling on the core alone.

![lofic_core](doc/lofic_core.png)

The picture is made by `$PYTHON_EXE layout/render.py build/layout/lofic_core.gds
doc/lofic_core.png`. The drawn core takes 4399 um2 (signoff/lofic_core.toml, the
layout of this commit).

## Drawn preamp

lofic_preamp is drawn by layout/lofic_preamp.tcl, which `make layout` also runs, into
build/layout/lofic_preamp.gds. The PMOS pair is a common-centroid array of fingers with a
shorted dummy at each end, its cascodes and loads are mirrored about the same axis, and
CA, CB and their hold capacitors share one common-centroid MIM row with the two offset
stores on the axis. signoff/lofic_preamp.toml holds DRC, LVS and the gain to the stored
outputs on the extracted preamp alone, and signoff/lofic.toml gives it its layout key,
so every column bench simulates the extracted preamp. doc/notes/preamp-drawn.md gives the figures.

![lofic_preamp](doc/lofic_preamp.png)

The drawn preamp takes 12309 um2 (signoff/lofic_preamp.toml, the layout of this commit).

## Drawn latch

lofic_latch is drawn by layout/lofic_latch.tcl, which `make layout` runs beside the core's
script. The NMOS and PMOS rows stand with four m2 channels round them, each half of the
latch the mirror image of the other, and the input pair is drawn A B B A across the centre
line between shorted dummies. signoff/lofic_latch.toml holds DRC, LVS and the latch's own
rows on its extracted netlist: the offset over 20 fixed seeds at tt, the systematic offset
at every corner, the decision time, the store's share at the inputs and the precharge.
doc/notes/latch-offset.md gives the figures.

![lofic_latch](doc/lofic_latch.png)

signoff/lofic.toml gives the latch its layout key too, so the whole comparator runs
extracted in every column bench.

## Controller flow

`python3 flow/run.py build/flow` runs the stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform sky130hd) on rtl/lofic_ctrl.sv, with every output under the folder
it is given, and the flow bench of signoff/lofic.toml runs the same script in its own run
folder. It prints the worst setup or hold slack over both corners after the final report,
the routing DRC and antenna violations of the routed block, and the CPU seconds the flow
took. A failed flow, a missing report or a line that does not parse stops it with an error
and no figure.

The flow repairs and reports two corners, ss at -40 C and 1.60 V and ff at -40 C and
1.95 V, with a 5 % derate early and late. flow/constraint.sdc sets the 10 MHz clock and
the port budgets against the mean clock arrival at the registers, and post_cts.tcl reads
it again once the tree is built, ahead of the timing repair. CMP, PGOOD and CAL_REQ enter
two-stage synchronisers, so their hold check is cut and their setup side is bounded at
10 ns. The flow figures in Results are from the flow bench of the clean-clone CI run
named there, where the flow took 429 CPU seconds.

## Results

doc/datasheet.rst holds every figure with its minimum, typical and maximum over the
four corners, the pin table, the timing and the main curves. The figures below come
from one `bash .ci/run` in a fresh clone of commit beabf6c on 2026-12-21, with an empty
HOME on 8 cores (3262 s; SIGNOFF OPEN on signoff/lofic.toml with only the row listed in
signoff/pending, SIGNOFF PASS on the core's, the preamp's and the latch's configurations). The core, the preamp and the latch are the extracted
netlists of their layout scripts, and the level shifters and the replica are
schematics (signoff labels such rows "met on the schematic"). The cal, codes, model and
sim benches calibrate first, so their figures are after trim; the inl, noise and power
benches run at the fixed code 8, the settle bench at code 15 and the core bench at
every code, before trim.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Extension ratio after trim, injected charge | 1.50 to 1.70 | 1.596, 1.601, 1.595, 1.610 (codes 6, 6, 7, 8) | tt, ss_cold, ff_hot, ss_hot |
| Extension ratio after trim, photocharge, whole column (sim bench) | 1.50 to 1.70 | 1.605, 1.607, 1.601, 1.633 | tt, ss_cold, ff_hot, ss_hot |
| Mismatch sigma of the trimmed ratio over its mean, 20 fixed seeds | at most 3 % | 0.12 % (no CAL_FAIL, no pass at a code end) | tt |
| Code against the exhaustive best | at most 1 LSB | 0, 0, 0 LSB; 2 LSB at ss_hot (open, signoff/pending) | tt, ss_cold, ff_hot; ss_hot |
| Overflow INL over 0.5 V below reset | at most 3 % | 0.025 to 0.095 % | all four |
| CSX settling to 0.5 mV after SG turns on | at most 1000 ns | 39 ns | ss_cold |
| CSX settling to 0.5 mV after each strobe within 0.5 V of reset (settle bench at code 15, at about half to two thirds of the per-period fill that the datasheet allows; benches/settle.sp) | at most 200 ns | 145 ns (ss_cold); 155, 158 and 174 ns (project row) | ss_cold; tt, ff_hot, ss_hot |
| Average feedback-branch current | at most 20 nA | 16.7 nA | tt |
| LCG noise at COL, 105 C (.noise estimate plus kT/C) | at most 800 uV | 474 to 523 uV | all four at 105 C |
| Loop overshoot after a charge step, code 15 | at most 5 % | 0.09 % | ff_hot |
| Largest trim step, monotonic | at most 2 LSB (project) | 1.72 LSB, monotonic | ss_cold |
| NG1 margin at reset, code 15 | at least 0.1 V (project) | 0.154 V | ss_hot |
| Exhaustive best code | 2 to 13 (project) | 6 to 7 | all four |
| Real-number model's trimmed ratio against transistors | at most 2 % | 0.070 % | tt |
| Logic bench around the column model, failing cases | none | 0 of 35 | |
| Controller output bits unknown after reset | none | 0 | |
| Worst setup or hold slack of the routed controller, 5 % derate | at least 0 ns | 0.109 ns (hold, ff) | flow's ss and ff corners |
| Routing DRC and antenna violations of the routed controller | none | none | |
| Core, preamp and latch DRC, LVS | clean, match | clean, match (all three) | |
| Preamp gain to its stored outputs, extracted | at least 11 (project) | 17.7, 23.8, 12.7, 15.6 | tt, ss_cold, ff_hot, ss_hot |
| Preamp error from two equal 180 mV drops, extracted | at most 0.03 mV (project) | 0.002 to 0.010 mV | all four |
| Latch offset sigma over 20 fixed seeds, extracted | at most 2.5 mV (project) | 2.32 mV | tt |
| Latch offset without mismatch, extracted | at most 1 mV (project) | 0.67 to 0.92 mV | all four |
| Areas of the drawn core, preamp and latch | reported | 4399, 12309, 1635 um2 | |

The planted faults are each caught: the injector groups exchanged in the column, NG2's
top segment drawn long, the second pass's comparator polarity (signoff/lofic.toml),
NG1's gate on the CSY track (signoff/lofic_core.toml), a pair unit of the preamp typed
to the other side (signoff/lofic_preamp.toml) and the latch's INP gate drops run to the
wrong shield (signoff/lofic_latch.toml). The feedback-off exposure ends 315 to 402 mV
below reset, and a dark exposure after a shutter reset reads 2.5 to 5.3 mV. The sim
bench took 1187 to 1252 CPU seconds a corner in that run. The crossings are in
doc/crossings.rst, the codes over mismatch seeds in doc/codes_mismatch.rst, the
operating points at the four corners in doc/operating_points.rst, the findings of the
design reviews in doc/design_review.rst, and the design failures met on the way in
doc/notes/. The supply sweep (doc/supply_sweep.rst) is of the design before the stack's
foot switch and the replica's reference current and was not taken again. signoff/pending
lists what is still open.

## Tools

The project needs ngspice 45 with Verilator 5 (for d_cosim through `ngspice vlnggen`),
Icarus Verilog, Magic, GNU make, Python 3 with numpy and pytest, the SKY130 kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD and Yosys) for the
controller's flow, and `signoff`, the sign-off command of this machine. `signoff run` of
signoff/lofic.toml, signoff/lofic_core.toml, signoff/lofic_preamp.toml and
signoff/lofic_latch.toml judges the design. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is
on the list in signoff/pending.

## Set-up and use

On a fresh machine two commands do all the set-up:

```
make sim      # builds the controller, draws the core and runs the whole column at the typical corner
make check    # the unit tests (measurement code and the controller's own bench)
```

| Command | What it runs |
|---|---|
| `make sim CORNER=ss TEMP=-40 VDD2=3.135` | the whole column as transistors (extracted core) with the controller: power-up search, exposures with and without feedback, HCG and LCG reads; prints the photocharge ratio |
| `make cal CORNER=ff TEMP=105` | the power-up calibration alone; prints the code and the trimmed ratio |
| `make model-check CORNER=tt` | the model bench: block runs set the real-number model's parameters, and its calibration is compared with the cal deck's at the same corner |
| `make extract` | draws the core (`make layout`), runs DRC, LVS and the extraction, and the core's strobe bench on the extracted netlist (signoff/lofic_core.toml) |
| `make sweep-supply` | VDD2 from 2.6 V upward at each corner's temperature, from the model with block runs at every point and the cal deck at the ends; writes doc/supply_sweep.rst |
| `make datasheet` | the datasheet's figure table, the operating points and the plots from the run folders of a whole sign-off run and the sweep's record (SWEEP_CSV=- keeps the last sweep plot) |
| `make crossings` | each block's shortest bench at the five crossings; writes doc/crossings_table.rst (doc/crossings.rst) |
| `make codes-mismatch` | the codes bench over 20 fixed seeds at tt and 5 at each of ss_cold, ff_hot and ss_hot (doc/codes_mismatch.rst) |

CORNER is tt, ss or ff. A TEMP outside -40 to 105 C or a VDD2 outside 3.135 to
3.465 V stops `make sim`, `make cal` and `make model-check` with an error before anything
runs. `make sweep-supply`, `make crossings` and `make codes-mismatch` are too long for
CI; `bash .ci/run` runs what CI runs.

model/lofic_column_model.sv is the column's real-number model. The model bench sets its
parameters from short block runs at the corner, which land in model.params in the run
folder (benches/model.py, doc/notes/model-parameters-from-blocks.md). The logic bench
runs the controller around the model in Verilator, and the reset test runs the
controller alone in Icarus (doc/logic_bench.rst).
