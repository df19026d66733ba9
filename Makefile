# poltune

SHELL := /bin/bash
CONFIG := signoff/poltune.toml
BENCH ?= bp
CORNER ?= tt
SAMPLES ?= 0
PYTHON := $(or $(PYTHON_EXE),python3)
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist rtl sim cal test rules layout core model sweep-codes sweep-tone logic datasheet clean

all: netlist rtl

# netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $*

# compile the logic for co-simulation and map it to kit cells
rtl: build/logic/poltune_cal.vvp build/logic/poltune_cal.spice

build/logic/poltune_cal.vvp: rtl/poltune_cal.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

build/logic/poltune_cal_gates.v: rtl/poltune_cal.sv scripts/synth_logic.tcl
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c scripts/synth_logic.tcl

build/logic/poltune_cal.spice: build/logic/poltune_cal_gates.v scripts/gates_to_spice.tcl
	tclsh scripts/gates_to_spice.tcl $< $(KIT_CELLS) $@

# run one bench at one corner, optionally at another supply or temperature;
# SAMPLES=12 adds the mismatch samples of the rows that have them
sim: all layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# calibrate the whole circuit and measure the landed response
cal: all layout
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples 0

# measurement tests, then every sign-off configuration, then the open items
test: all layout
	scripts/test.sh

# measure LU.b and the wide-metal spaces of one cell of a GDS
rules:
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "make rules: give GDS=path CELL=name" >&2; exit 2; }
	$(PYTHON) scripts/kit_rules.py $(GDS) $(CELL)

# draw the core, then add the EXTBlock that Magic leaves out of the GDS, and draw the ramp sense
layout: build/core/core.gds build/ramp_sense/ramp_sense.gds

build/core/core.gds: layout/core.tcl layout/add_extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	$(PYTHON) layout/add_extblock.py $@

build/ramp_sense/ramp_sense.gds: layout/ramp_sense.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp_sense.tcl </dev/null

# check the core and the ramp sense: DRC, LVS, extraction and the core's layout fault
core: all layout
	$(PYTHON) scripts/kit_rules.py build/core/core.gds core
	$(PYTHON) scripts/kit_rules.py build/ramp_sense/ramp_sense.gds ramp_sense
	signoff run signoff/core.toml

# draw the datasheet's picture of the core
doc/core_layout.png: build/core/core.gds doc/core_layout.py
	$(PYTHON) doc/core_layout.py $< $@

# draw the picture of the ramp sense with the same script
doc/ramp_sense_layout.png: build/ramp_sense/ramp_sense.gds doc/core_layout.py
	$(PYTHON) doc/core_layout.py $< $@

# run the model bench: block measurements, the model over every code, its calibration and tone,
# and the transistors at the model's landed code
model: all layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0
	@cat build/signoff/poltune.sim.model/spec/table.md
	@echo "model's line at $(CORNER): code, f0 (Hz), Q, gain (dB)"
	@cat build/signoff/poltune.sim.model/spec/model/$(CORNER)/model_codes.txt

# run the bandpass at every DAC code at the five corners beside the model's line, into doc/sweep_codes.md
sweep-codes: all layout
	tclsh scripts/sweep_codes.tcl $(CONFIG)

# record the model's tone at f0 from 1 to 20 mV peak at CORNER, into doc/sweep_tone.md
sweep-tone: all layout
	tclsh scripts/sweep_tone.tcl $(CONFIG) $(CORNER)

logic datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
