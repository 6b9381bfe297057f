IVERILOG ?= iverilog
IVFLAGS  := -g2012
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/shimstep_ctrl.sv

.PHONY: all chip crossings layout layout-png plots pytest signoff test clean

all: build/rtl/shimstep_ctrl.vvp

build/rtl/shimstep_ctrl.vvp: $(RTL) rtl/shimstep_ctrl_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s shimstep_ctrl_cosim -o $@ $^

# whole circuit at the typical corner
chip: all layout
	mkdir -p build/signoff
	signoff sim signoff/shimstep.toml chip --corner tt --out build/signoff/chip > build/signoff/chip.txt
	grep -E '^(passed|FAILED):' build/signoff/chip/spec/chip/tt/command.log
	@echo "figures: build/signoff/chip.txt, run log: build/signoff/chip/spec/chip/tt/command.log"

# each block's shortest bench at the crossings that CI does not run, recorded in doc/crossings.rst
CROSSINGS := ss_cold_3v0,ff_hot_low,ss_bcs,ff_wcs
crossings: all layout
	signoff sim benches/crossings.toml sparam cal levelshift cmpoffset por por_recovery --corner $(CROSSINGS) --samples 0 -j 4 \
		--out build/signoff/crossings
	signoff sim benches/crossings.toml sparam --corner tt_bcs,tt_wcs --samples 0 -j 2 --out build/signoff/sheet

# datasheet plot from sparam at tt, where the pick is code 2
plots: all layout
	signoff sim signoff/shimstep.toml sparam --corner tt --samples 0 --out build/signoff/plots
	python3 -m shimstep.plots build/signoff/plots/spec/sparam/tt/sparam_states.csv 2 doc/state_error_tt.png \
		"Attenuation error of the 64 states at code 2, tt, extracted core (sparam)"

pytest: all
	python3 -m pytest -q tests

# drawn core: GDS, extracted netlist with its isolated wells, and the picture in the documents
PYTHON_EXE ?= python3
layout: build/layout/core.gds build/layout/core.spice

build/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py

build/layout/core.spice: build/layout/core.gds layout/extract.py cir/core.sp
	$(PYTHON_EXE) layout/extract.py

layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png

signoff: all layout
	cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build/rtl build/signoff
