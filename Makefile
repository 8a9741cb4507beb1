# Lagaz build. `make` runs the whole ADC at the typical corner; `make test` runs the tests.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The kit's xschemrc reads $PDK (this machine sets it to another kit).
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
LEAVES := lagaz_boot lagaz_cdac lagaz_comp
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/xschem/lagaz_adc.spice

.PHONY: all netlists cosim build test clean
all: build
	signoff sim signoff/lagaz.toml adc --corner tt

build: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem found no symbol or schematic for the cells above"; rm -f $@; exit 1; }

# The tests: measurement code (pytest) and the controller's Icarus bench.
test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) test-sar

clean:
	rm -rf build

# The controller for ngspice's d_cosim (Icarus): see rtl/.
cosim: build/lagaz_sar.vvp
build/lagaz_sar.vvp: rtl/lagaz_sar.sv rtl/lagaz_sar_cosim.sv
	@mkdir -p build
	iverilog -g2012 -s lagaz_sar_cosim -o $@ $^

# The controller's tests: the self-checking Icarus bench, then the ngspice
# smoke deck of the d_cosim wrapper.
.PHONY: test-sar
test-sar: build/lagaz_sar.vvp
	iverilog -g2012 -Wall -s sar_tb -o build/sar_tb.vvp rtl/lagaz_sar.sv tests/sar_tb.sv
	vvp -n build/sar_tb.vvp
	$(PYTHON) -m pytest -q tests/test_sar_cosim.py

# The drawn comparator core: one KLayout script, from the kit's PCells and standard
# cells. It checks its size table against the netlist. A few seconds, so part of build.
.PHONY: layout
build: layout
layout: build/gds/lagaz_comp.gds
build/gds/lagaz_comp.gds: layout/lagaz_comp.py build/xschem/lagaz_comp.spice
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lagaz_comp.py

# Outside `make`, `make test` and CI, each run once by hand on 3 threads.
# crossings: the corners outside the locked four (hours); writes doc/crossings.md.
# history: the comparator's residual offset after four histories of its code, 3 samples at tt.
.PHONY: crossings history
crossings: netlists
	$(PYTHON) benches/crossings.py -j 3

history: netlists
	signoff sim benches/trim_history.toml trim_history --corner tt --samples 3 -j 3 --out build/history

# The model's datasheet curve (outside CI): the model bench at tt, then its SNDR
# against amplitude from that run's block figures; writes doc/model_sndr_amplitude.png.
.PHONY: model-plot
model-plot: netlists
	signoff sim signoff/lagaz.toml model --corner tt --out build/model_plot
	$(PYTHON) benches/model_plot.py build/model_plot/spec/model/tt doc/model_sndr_amplitude.png
