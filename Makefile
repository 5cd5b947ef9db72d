# ---------------------------------------------------------------------------
# Makefile   Build, simulation and sign-off targets of the converter
# ---------------------------------------------------------------------------

CONFIG  := signoff/cuyama.toml
CORNER  ?= tt
LOAD    ?= 1m
VIN     ?= 3.3
PYTHON  ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SIM     := signoff sim $(CONFIG)

CORNERS := tt ss_cold ss_hot ff_hot ff_cold
BLOCK_BENCHES := pwr_ron pwr_plates pwr_charge pg_dead divstep cmp_supply \
                 sup_release lvlsh_pulse ov_guard cout_leak cout_packet fire_timing \
                 brownout iq_split

.PHONY: all ctrl ctrl-update typ corners iq-corners mc blocks test unit signoff pending \
        crossings layout layout-plot area model model-mc ctrl-tb flow datasheet $(BLOCK_BENCHES) clean

all: ctrl

# ---- Controller netlist ----

build/ctrl/typ.lib: $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/ctrl
	cp $< $@

build/ctrl/ctrl.json: rtl/ctrl.sv rtl/synth.ys build/ctrl/typ.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log rtl/synth.ys

build/ctrl/ctrl.spice: build/ctrl/ctrl.json scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

ctrl: build/ctrl/ctrl.spice

ctrl-update: build/ctrl/ctrl.spice
	cp $< ip/ctrl.spice

# ---- Converter runs ----

# Every target that simulates builds the drawn power stage and the controller
# netlist first, because the converter benches run the stage's extraction.
DRAWN      := power cmp divider
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
SIM_INPUTS := $(LAYOUTS) build/layout/power_pex.spice build/ctrl/ctrl.spice

typ: $(SIM_INPUTS)
	$(SIM) conv --corner tt --at iload=$(LOAD) --at vdd=$(VIN)

corners: $(SIM_INPUTS)
	$(SIM) conv --corner tt,ss_cold,ss_hot,ff_hot,ff_cold

# No-load input current at every corner, outside CI, about ten minutes a
# corner on one core each
IQ_RUN := build/iq_corners/run

iq-corners: $(SIM_INPUTS)
	mkdir -p build/iq_corners
	$(SIM) iq --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 5 --out $(IQ_RUN) \
	    | tee build/iq_corners/iq.txt

mc: $(SIM_INPUTS)
	$(SIM) cmpofs --corner tt --samples 40

# pwr_charge separates the final drivers' charge from the S1 currents by
# the schematic's device names, which the extraction does not keep, so it
# runs on the schematics.
SCHEMATIC_BENCHES := pwr_charge
bench_run = $(SIM) $(1) --corner $(CORNER) -j 1 $(if $(filter $(1),$(SCHEMATIC_BENCHES)),--schematic)

$(BLOCK_BENCHES): $(SIM_INPUTS)
	$(call bench_run,$@)

blocks: $(SIM_INPUTS)
	mkdir -p build/blocks
	{ $(foreach bench,$(BLOCK_BENCHES),\
	    $(call bench_run,$(bench)) --out build/blocks/$(bench).$(CORNER) \
	        | grep -v '^Not a sign-off' ;) } | tee build/blocks/$(CORNER).txt

# ---- Crossings of the specification's ranges ----

CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_hot_fastrc ff_cold_slowrc

# One corner a call: benches of the VOUT domain take no vdd, and signoff
# refuses a sweep of it across corners for them.
crossings: $(SIM_INPUTS)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $(filter-out pwr_charge brownout iq_split,$(BLOCK_BENCHES)) \
	        --corner $$corner -j 3 --out build/crossings/$$corner \
	        | grep -v '^Not a sign-off' ; \
	done | tee build/crossings.txt

# ---- Drawn power stage ----

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/power.gds: layout/power.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/power.tcl </dev/null

# The converter benches run this extraction, which merges each transistor's
# fingers into one instance (M=n) to cut the deck's device count.
build/layout/power_pex.spice: build/layout/power.gds layout/power_pex.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/power_pex.tcl </dev/null

# The comparator and the divider are drawn each in a folder of its own,
# because power.tcl clears the .mag files in build/layout.
build/layout/cmp.gds: layout/cmp.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cmp.tcl </dev/null

build/layout/divider.gds: layout/divider.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/divider.tcl </dev/null

layout: $(LAYOUTS)

# Area by block: the drawn blocks as signoff measures them, the rest
# estimated from the netlists
AREA_NETLISTS := ip/cout.spice ip/phasegen.spice ip/lvlsh.spice ip/cmp.spice \
                 ip/divider.spice ip/ctrl.spice

area: $(LAYOUTS)
	for block in $(DRAWN); do \
	    signoff run signoff/$$block.toml --only lvs > build/area_$$block.log || exit 1; \
	done
	$(PYTHON) scripts/area.py --liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	    $(foreach block,$(DRAWN),--drawn $(block)=build/signoff/$(block)/report.json) \
	    $(AREA_NETLISTS)

layout-plot: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py build/layout/power.gds doc/power_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/cmp.gds doc/cmp_layout.png --width 800
	$(PYTHON_EXE) layout/plot.py build/layout/divider.gds doc/divider_layout.png --width 800

# ---- Tests and sign-off ----

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(SIM_INPUTS)
	signoff run signoff/power.toml
	signoff run signoff/cmp.toml
	signoff run signoff/divider.toml
	signoff run $(CONFIG)

test: unit signoff

pending:
	@cat signoff/pending

# ---- Real-number model ----

# The comparison runs the model bench at every corner. The long records take
# the typical corner's parameters, and run for about ten minutes.
model: $(SIM_INPUTS)
	mkdir -p build/model
	$(SIM) model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2 --out build/model/compare \
	    > build/model/compare.txt
	cat build/model/compare.txt
	$(PYTHON) scripts/model.py records --params build/model/compare/spec/model/tt/params.json \
	    --out build/model/records > build/model/records.txt
	cat build/model/records.txt

model-mc: $(SIM_INPUTS)
	$(SIM) model_mc --corner ss_cold,ss_hot --at vdd=3.0 -j 2 --out build/model/mc

# ---- Controller logic bench ----

ctrl-tb:
	bash scripts/ctrl_tb.sh build/ctrl_tb

# ---- Controller place and route ----

# Synthesises rtl/ctrl.sv itself, so it needs nothing built first.
flow:
	bash flow/run.sh build/flow

# ---- Datasheet ----

# The plots need matplotlib, which no other target uses, so they run from a
# venv of their own. The model runs, the no-load runs and the sign-off run
# are made only when they are absent, because they take ten minutes to an
# hour. signoff run stays off the lines that call $(MAKE), which make -n
# executes.
SIGNOFF_RUN   ?= build/signoff/cuyama
SIGNOFF_LABEL ?= sign-off run in $(SIGNOFF_RUN)
MODEL_LABEL   ?= make model in build/model
RECORDS_LABEL ?= $(MODEL_LABEL)
IQ_LABEL      ?= make iq-corners in build/iq_corners
PLOT_VENV     := build/venv_plot

datasheet:
	test -f build/model/compare.txt -a -f build/model/records.txt || $(MAKE) model
	test -f $(IQ_RUN)/spec/values.csv || $(MAKE) iq-corners
	test -f $(SIGNOFF_RUN)/report.json || $(MAKE) $(SIM_INPUTS)
	test -f $(SIGNOFF_RUN)/report.json || signoff run $(CONFIG) --out $(SIGNOFF_RUN)
	$(PLOT_VENV)/bin/python -c 'import matplotlib' 2>/dev/null || \
	    { python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install -q matplotlib; }
	$(PLOT_VENV)/bin/python scripts/datasheet.py \
	    --run $(SIGNOFF_RUN) --run-label "$(SIGNOFF_LABEL)" \
	    --compare build/model/compare.txt --compare-run build/model/compare \
	    --model-label "$(MODEL_LABEL)" \
	    --records build/model/records --records-log build/model/records.txt \
	    --records-label "$(RECORDS_LABEL)" \
	    --iq-run $(IQ_RUN) --iq-label "$(IQ_LABEL)" --out doc

clean:
	rm -rf build
