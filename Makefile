BENCH ?= preamp_ac
CORNER ?= tt
CONFIG ?= signoff/forlock.toml
PYTHON ?= python3

COSIM := build/cosim/lockin_counter_cosim.vvp
RTL := rtl/lockin_counter.sv rtl/lockin_counter_cosim.sv

.PHONY: all build layout layout-png flow sim test signoff crossings plots records records-depth records-noise records-steps clean

all: build

build: $(COSIM) layout

# The preamp core's GDS is drawn by a klayout.db script, which needs the
# kit's Python and PCells.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	mkdir -p build/layout
	$(PYTHON_EXE) layout/preamp_core.py build/layout/preamp_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/preamp_core.gds doc/preamp_core_layout.png

# The counter through the kit's OpenROAD flow, into build/flow. FLOW_HOME and
# PDK_ROOT must be set.
flow:
	$(PYTHON) flow/run.py

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# MINUTES raises the benches' time limit in a copy of the configuration, for
# runs longer than the limits that CI gives them.
sim: build
ifdef MINUTES
	sed 's/^minutes = .*/minutes = $(MINUTES)/' $(CONFIG) > build/sim.toml
	signoff sim build/sim.toml $(BENCH) --corner $(CORNER)
else
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
endif

test: build
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: build
	signoff run $(CONFIG)

# Outside CI: each block's shortest bench at the crossings of the ranges, a few
# CPU-hours. JOBS runs at once; results in build/crossings.
JOBS ?= 4
crossings: build
	$(PYTHON) crossings/run.py --jobs $(JOBS)

# The datasheet's plots, from the tt runs of preamp_ac (--samples 0), preamp_noise_sweep
# and modulator left in build/signoff by signoff sim, and the count against depth
# from the model's record and the channel counts of the last signoff run.
plots: records-depth
	$(PYTHON) doc/plots.py

# Long records of the channel model, from the block parameters that the channel
# bench wrote at one corner. Results in build/records.
PARAMETERS ?= model/parameters_tt.json
RECORDS := build/records

records: records-depth records-noise records-steps

records-depth:
	$(PYTHON) -m model.records depth $(PARAMETERS) --folder $(RECORDS)

# The noise record takes the preamp's input noise density at 10 Hz from its .noise
# bench at tt.
NOISE_RUN := build/signoff/records-noise

records-noise:
	signoff sim $(CONFIG) preamp_noise --corner tt --samples 0 --out $(NOISE_RUN)
	$(PYTHON) -m model.records noise $(PARAMETERS) --folder $(RECORDS) --noise-values $(NOISE_RUN)/spec/values.csv

records-steps:
	$(PYTHON) -m model.records steps $(PARAMETERS) --folder $(RECORDS)

clean:
	rm -rf build
