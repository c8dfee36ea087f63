CONFIG := signoff/brasense.toml
CORNER ?= tt
CTRL := rtl/brasense_ctrl.sv
LATCH := rtl/brasense_select_latch.sv
VVP := build/rtl/brasense_ctrl.vvp build/rtl/read_top.vvp build/rtl/cal_top.vvp

.PHONY: all rtl layout read sense cal test test-logic test-cosim test-python signoff

all: read

rtl: $(VVP)

# CO-SIMULATION IMAGES
build/rtl/brasense_ctrl.vvp: $(CTRL) rtl/brasense_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s brasense_ctrl_cosim -o $@ $^

build/rtl/read_top.vvp: tb/read_top.sv $(CTRL) $(LATCH)
	mkdir -p build/rtl
	iverilog -g2012 -s read_top -o $@ $^

build/rtl/cal_top.vvp: tb/cal_top.sv $(CTRL) $(LATCH)
	mkdir -p build/rtl
	iverilog -g2012 -s cal_top -o $@ $^

# LAYOUT
layout: build/layout/sense_core.gds

build/layout/sense_core.gds: layout/sense_core.tcl layout/trim_array.tcl layout/preq_drive.tcl layout/latch_restore.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/sense_core.tcl < /dev/null > magic.log 2>&1
	test -s $@

# ONE BENCH AT ONE CORNER
read sense cal: rtl layout
	bash benches/run_bench.sh $(CONFIG) $@ $(CORNER)

# TESTS
test: test-logic test-cosim test-python
	@echo "make test: all passed"

test-logic:
	mkdir -p build
	bash tb/run_logic.sh > build/logic.log
	cat build/logic.log
	grep -qx "failures = 0" build/logic.log
	grep -qx "unknown_outputs = 0" build/logic.log

test-cosim: rtl
	bash tb/run_cosim_smoke.sh > build/cosim_smoke.log
	cat build/cosim_smoke.log
	grep -qx "cosim_smoke = pass" build/cosim_smoke.log
	bash tb/run_missing_vvp.sh > build/missing_vvp.log
	cat build/missing_vvp.log
	grep -qx "missing_vvp = fails as expected" build/missing_vvp.log

test-python:
	python3 -m unittest discover -s tests -p "test_*.py" -v

signoff: rtl layout
	signoff run $(CONFIG)
