NGSPICE  ?= ngspice
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/lofic.toml

CORNER ?= tt
TEMP   ?=
VDD2   ?=

BUILD   := build
COSIM   := $(BUILD)/lofic_ctrl_cosim.so
RTL     := rtl/lofic_ctrl.sv rtl/lofic_ctrl_cosim.sv

# Flags from the caller's environment could bring in -march=native, which gcc 12.2
# miscompiles on some hosts, so the build never sees them.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(BUILD)/layout

.PHONY: build deps sim cal model-check check codes-mismatch clean layout extract crossings sweep-supply datasheet

build: $(COSIM)

# The measurement scripts need numpy, the tests pytest.
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# vlnggen names the library after the first source ending in .v, so the wrapper is
# linked into the build folder under that extension.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	ln -s ../../rtl/lofic_ctrl_cosim.sv $(BUILD)/cosim/lofic_ctrl_cosim.v
	cd $(BUILD)/cosim && $(NGSPICE) vlnggen -- +systemverilogext+v --top-module lofic_ctrl_cosim \
		lofic_ctrl_cosim.v ../../rtl/lofic_ctrl.sv
	cp $(BUILD)/cosim/lofic_ctrl_cosim.so $@

# RANGE CHECKS
# The corner names the process; TEMP and VDD2 must lie inside the specification.
PROCESS_tt := tt
PROCESS_ss := ss_cold
PROCESS_ff := ff_hot
RUN_CORNER := $(or $(PROCESS_$(CORNER)),$(filter tt ss_cold ff_hot,$(CORNER)))
AT := $(strip $(if $(TEMP),temp=$(TEMP)) $(if $(VDD2),vdd=$(VDD2)))

define check_range
	@test -n "$(RUN_CORNER)" || { echo "CORNER=$(CORNER): use tt, ss or ff" >&2; exit 2; }
	@test -z "$(TEMP)" || $(PYTHON) -c "import sys; t = float('$(TEMP)'); sys.exit(not -40 <= t <= 105)" 2>/dev/null \
		|| { echo "TEMP=$(TEMP): the specification covers -40 to 105 C" >&2; exit 2; }
	@test -z "$(VDD2)" || $(PYTHON) -c "import sys; v = float('$(VDD2)'); sys.exit(not 3.135 <= v <= 3.465)" 2>/dev/null \
		|| { echo "VDD2=$(VDD2): the specification covers 3.135 to 3.465 V" >&2; exit 2; }
endef

sim: $(COSIM) deps layout
	$(check_range)
	$(SIGNOFF) sim $(CONFIG) sim --corner $(RUN_CORNER) $(foreach item,$(AT),--at $(item))

cal: $(COSIM) deps layout
	$(check_range)
	$(SIGNOFF) sim $(CONFIG) cal --corner $(RUN_CORNER) $(foreach item,$(AT),--at $(item))

# The model's parameters come from block runs at the corner, and its calibration is
# judged against the cal deck's at the same corner.
model-check: $(COSIM) deps layout
	$(check_range)
	$(SIGNOFF) sim $(CONFIG) model --corner $(RUN_CORNER) --samples 0 $(foreach item,$(AT),--at $(item))

# LAYOUT
# Magic draws each cell from its script into a fresh folder of its own. The GDS is then
# renamed into build/layout, so runs that read it never see it missing, and two make
# runs that redraw it at once never write into the same folder. A Tcl error leaves no GDS.
DRAWN := lofic_core lofic_preamp lofic_latch

layout: $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell).gds)

$(LAYOUT)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT)
	@fresh=$$(mktemp -d $(BUILD)/layout-$*.XXXXXX) && \
	echo "magic: drawing layout/$*.tcl into $$fresh" && \
	LAYOUT_OUT=$$fresh $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
		< /dev/null > $$fresh/magic.log 2>&1; \
	test -s $$fresh/$*.gds || { tail -n 5 $$fresh/magic.log >&2; rm -rf $$fresh; exit 1; }; \
	mv -f $$fresh/$*.gds $@ && rm -rf $(LAYOUT)/$*.d && mv $$fresh $(LAYOUT)/$*.d

# The core's own configuration runs DRC, LVS, the extraction and the strobe bench on the
# extracted netlist; build/extracted/lofic_core.spice is the netlist that every bench of
# signoff/lofic.toml simulates in place of the core's schematic.
extract: $(COSIM) deps layout
	$(SIGNOFF) extract signoff/lofic_core.toml lofic_core
	$(SIGNOFF) run signoff/lofic_core.toml

# CROSSINGS
# Each block's shortest bench once at the crossings the ranges allow, next to ss_cold.
# A missed row does not stop the target: doc/crossings_table.rst records every figure.
CROSSING_CORNERS := ss_cold,ss_cold_low,ff_hot_lowv,ff_hot_high,ff_cold_high
CROSSING_BENCHES := core settle inl hcg noise cal

crossings: $(COSIM) deps layout
	-$(SIGNOFF) sim crossings/lofic_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out $(BUILD)/crossings
	$(PYTHON) doc/crossings.py $(BUILD)/crossings/spec > $(BUILD)/crossings_table.rst
	mv $(BUILD)/crossings_table.rst doc/crossings_table.rst

check: deps
	$(PYTHON) -m pytest -q tests

# CODES OVER MISMATCH
# signoff draws mismatch seeds only for a row that has samples, and the sign-off
# configuration holds no such row for the codes bench, so this target writes a
# configuration into build/ that includes it and adds one. Each seed's search code is
# judged against the exhaustive best of the same seed. The table goes to
# build/codes_mismatch.md; a seed with CAL_FAIL, an error over 1 LSB, a pass at code 0
# or 15, or a void run fails the target once the table is written.
SEEDS_TT      ?= 20
SEEDS_CORNERS ?= 5
JOBS          ?= 2
MISMATCH      := $(BUILD)/codes-mismatch

codes-mismatch: $(COSIM) deps layout
	rm -rf $(MISMATCH)
	mkdir -p $(MISMATCH)
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[spec]]' 'name = "code_error_mismatch"' \
		'figure = "codes.code_error_lsb"' 'samples = $(SEEDS_TT)' 'max = 1' 'unit = "LSB"' \
		'about = "Calibration code against the exhaustive best code of the same mismatch seed"' \
		> $(MISMATCH)/codes_mismatch.toml
	-$(SIGNOFF) sim $(MISMATCH)/codes_mismatch.toml codes --corner tt --samples $(SEEDS_TT) -j $(JOBS) \
		--out $(MISMATCH)/tt
	-test $(SEEDS_CORNERS) -eq 0 || $(SIGNOFF) sim $(MISMATCH)/codes_mismatch.toml codes \
		--corner ss_cold,ff_hot,ss_hot --samples $(SEEDS_CORNERS) -j $(JOBS) --out $(MISMATCH)/corners
	$(PYTHON) benches/codes_table.py $(MISMATCH)/tt $(MISMATCH)/corners > $(BUILD)/codes_mismatch.md; \
		status=$$?; cat $(BUILD)/codes_mismatch.md; exit $$status

# SUPPLY SWEEP
# VDD2 from below to above the specification's range at each corner's temperature, from
# the model with block simulations at every point and the cal deck at the ends. The
# record is written to doc/supply_sweep.rst, failures too; the target fails when a
# point inside the specification's range does not work.
SWEEP := $(BUILD)/sweep

sweep-supply: $(COSIM) deps layout
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)
	$(PYTHON) benches/sweep_supply.py $(SWEEP) $(JOBS); status=$$?; \
		test -s $(SWEEP)/supply_sweep.rst && cp $(SWEEP)/supply_sweep.rst doc/supply_sweep.rst; exit $$status

# DATASHEET
# The figure table, the operating points and the plots come from the run folders of a
# whole sign-off run (as .ci/run leaves them in build/signoff) and from the supply
# sweep's record (SWEEP_CSV=- keeps the last sweep plot). RUN names that run under the
# tables.
SIGNOFF_RUNS ?= $(BUILD)/signoff
SWEEP_CSV    ?= $(SWEEP)/sweep.csv
RUN          ?= signoff run of every configuration

datasheet: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/figures.py "$(RUN)" $(SIGNOFF_RUNS)/lofic/spec $(SIGNOFF_RUNS)/lofic_core/spec \
		$(SIGNOFF_RUNS)/lofic_preamp/spec $(SIGNOFF_RUNS)/lofic_latch/spec > $(BUILD)/datasheet_figures.rst
	mv $(BUILD)/datasheet_figures.rst doc/datasheet_figures.rst
	$(PYTHON) doc/operating_points.py "$(RUN)" $(SIGNOFF_RUNS)/lofic/spec > $(BUILD)/operating_points.rst
	mv $(BUILD)/operating_points.rst doc/operating_points.rst
	$(PYTHON) doc/plots.py $(SIGNOFF_RUNS)/lofic/spec $(SWEEP_CSV) doc/plots

clean:
	rm -rf $(BUILD)
