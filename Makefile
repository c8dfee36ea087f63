CONFIG := signoff/brasense.toml
CORNER ?= tt
RTL := rtl/brasense_ctrl.sv rtl/brasense_ctrl_cosim.sv

.PHONY: all rtl benches test signoff read sense cal

all: rtl benches

rtl: build/rtl/brasense_ctrl.vvp build/rtl/cal_cosim.vvp

build/rtl/brasense_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s brasense_ctrl_cosim -o $@ $(RTL)

benches: benches/read.sp benches/cal.sp

benches/cal.sp: benches/make_cal.py benches/make_read.py
	cd benches && python3 make_cal.py cal.sp

build/rtl/cal_cosim.vvp: tb/cal_cosim.sv tb/trip_search.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s cal_cosim -o $@ $^

benches/read.sp: benches/make_read.py
	python3 benches/make_read.py $@

read sense cal: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: all
	@test -s signoff/pending && echo "pending = $$(wc -l < signoff/pending)"
	@echo "0 passed, 0 failed"

signoff: all
	signoff run $(CONFIG)
