BENCH ?= preamp_ac
CORNER ?= tt
CONFIG ?= signoff/forlock.toml
PYTHON ?= python3

COSIM := build/cosim/lockin_counter_cosim.vvp
RTL := rtl/lockin_counter.sv rtl/lockin_counter_cosim.sv

.PHONY: all build sim test signoff clean

all: build

build: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: build
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
