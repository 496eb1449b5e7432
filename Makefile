# KoltermReg

SIGNOFF := signoff
CONFIG := signoff/koltermreg.toml
SIM := $(SIGNOFF) sim $(CONFIG)
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MERGED := build/extracted/kreg_core.merged.spice

.PHONY: main test signoff loop crossings layout extract layout-plot datasheet traffic clean

# load function and step at typical
main: $(MERGED)
	$(SIM) func --corner typical --samples 0
	$(SIM) step --corner typical --samples 0

# measurement tests
test:
	python3 -m pytest -q tests

# every row at every corner, as CI runs it
signoff: $(MERGED)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/kreg_core.toml

# both loops at every locked load, typical
loop: $(MERGED)
	$(SIM) loop --corner typical --samples 0

# each block's short benches once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_vddq_high,ff_hot_vcc_low,ss_rc_low,ff_rc_high
CROSS_BENCHES := bias idle dc loop startup rest psrr step
crossings: $(MERGED)
	mkdir -p build/crossings
	( $(SIGNOFF) sim crossings/kreg_core.toml ratio --corner $(CROSSINGS) --samples 0; first=$$?; \
	  $(SIGNOFF) sim crossings/koltermreg.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 || exit $$?; \
	  exit $$first ) > build/crossings/log.txt 2>&1; status=$$?; \
	  grep -v '^ *note:' build/crossings/log.txt > build/crossings/results.txt; \
	  cat build/crossings/results.txt; exit $$status

# kreg_core from its Magic script; a failed script leaves no GDS behind
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/kreg_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	grep -E "^(kreg_core|Error)" build/layout/magic.log || true
	test -s build/layout/kreg_core.gds

# Magic's netlist of the core, then its parallel units merged for the benches
extract: layout
	$(SIGNOFF) extract signoff/kreg_core.toml kreg_core -D merged=
	python3 layout/merge_units.py build/extracted/kreg_core.spice build/extracted/kreg_core.merged.spice

# every bench of both configurations simulates the merged extracted netlist of the core
$(MERGED): layout/kreg_core.tcl layout/merge_units.py $(wildcard cells/*.sp)
	$(MAKE) extract

# small picture of the core for the docs
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/kreg_core.gds doc/kreg_core_layout.png

clean:
	rm -rf build

# the datasheet's curves from runs of the benches at typical and at the step's worst corner
datasheet: $(MERGED)
	python3 doc/plot_datasheet.py

# long load traffic on the model, outside CI: the model bench fits the parameters at typical on the
# extracted core; its parameter file, header and cells are copied to build/traffic/fit, and
# model/traffic.py runs ten seeded 1 ms profiles on the model and the first also on the
# transistors, for deviation and speed
MODEL_RUN := build/signoff/koltermreg.sim.model/spec/model/typical
traffic: $(MERGED)
	$(SIM) model --corner typical --samples 0
	rm -rf build/traffic
	mkdir -p build/traffic/fit
	cp $(MODEL_RUN)/kreg_params.txt $(MODEL_RUN)/header.spice $(MODEL_RUN)/cells.spice build/traffic/fit/
	python3 model/traffic.py --params build/traffic/fit/kreg_params.txt --cells build/traffic/fit --out build/traffic
