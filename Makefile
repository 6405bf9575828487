# cahow-pipe build, tests and sign-off

SHELL := /bin/bash
export TMPDIR := /tmp

RTL := rtl/cahow_ctrl.sv
COSIM := build/rtl/cahow_cosim.vvp
CONFIG := signoff/cahow.toml
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim synth test convert signoff layout layout-png clean

all: cosim synth

cosim: $(COSIM)

$(COSIM): rtl/cahow_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/cahow_cosim.sv $(RTL)

synth: build/synth/cahow_ctrl.spice

build/synth/cahow_ctrl.spice: $(RTL) scripts/synth.tcl
	mkdir -p build/synth
	yosys -q -c scripts/synth.tcl -l build/synth/synth.log

test:
	tclsh tests/all.tcl

# residue amplifier layout: the ota cell first, then the top cell that places it
layout:
	mkdir -p build/layout
	$(MAGIC) layout/ota.tcl
	$(MAGIC) layout/resamp.tcl

# committed picture of the top cell; pnmtopng is in Debian's netpbm
layout-png: layout
	$(MAGIC) layout/plot.tcl
	pnmtopng build/layout/resamp.pnm > layout/resamp.png

# whole converter at tt, printing its codes
convert: all
	signoff sim $(CONFIG) convert_dc --corner tt
	tclsh benches/code_error.tcl build/signoff/cahow.sim.convert_dc/spec/convert_dc/tt/run.log

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
