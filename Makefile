PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG := signoff/bectrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all core synth layout picture rtl-test rtl-gates rtl-timing rtl-spice logic test tolerance plots \
	linearity-direct linearity-compare mismatch noise headroom function settling power testmode linearity disturbance \
	model yield flow driver-clock scan-power

all: core synth layout

core: spice/core.sp spice/array.sp spice/bectrim.sp spice/bectrim_analog.sp benches/normal_levels.sp

spice/core.sp: spice/core.py
	python3 spice/core.py core > $@

spice/array.sp: spice/core.py
	python3 spice/core.py array > $@

spice/bectrim.sp: spice/core.py
	python3 spice/core.py bectrim > $@

spice/bectrim_analog.sp: spice/core.py
	python3 spice/core.py analog > $@

benches/normal_levels.sp: benches/levels.py benches/scan_levels.py rtl/scan_levels_tb.sv rtl/scan_controller.sv \
		tester/scan.py
	python3 benches/levels.py > $@

RTL := rtl/datapath.sv rtl/scan_controller.sv rtl/logic.sv
KIT_VERILOG := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v

synth: build/rtl/datapath.sp build/rtl/scan_controller.sp

build/rtl/%.sp: $(RTL) rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build/rtl
	TOP=$* TMPDIR=/tmp yosys -q -l build/rtl/synth_$*.log -c rtl/synth.tcl
	python3 rtl/spice_netlist.py --top $* build/rtl/$*.json $(STDCELL)/spice/sg13g2_stdcell.spice $@

layout: build/layout/unary_cell.gds

build/layout/unary_cell.gds: layout/unary_cell.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/unary_cell.py -rd output=$@

picture: doc/unary_cell.png

doc/unary_cell.png: build/layout/unary_cell.gds layout/picture.py
	$(KLAYOUT) -r layout/picture.py -rd source=$< -rd output=$@

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/datapath_tb.vvp rtl/datapath_tb.sv rtl/datapath.sv
	vvp -n build/rtl/datapath_tb.vvp

build/rtl/bectrim_logic.v: $(RTL) rtl/synth.tcl
	mkdir -p build/rtl
	TOP=bectrim_logic TMPDIR=/tmp yosys -q -l build/rtl/synth_bectrim_logic.log -c rtl/synth.tcl

# The same bench runs on the RTL and on the synthesised netlist with the kit's cell models, which Icarus
# reads with one complaint a cell about timing checks that it does not support.
LOGIC_BENCH := rtl/logic_tb.sv model/dac.sv $(KIT_VERILOG)
logic: build/rtl/bectrim_logic.v
	iverilog -g2012 -Wno-timescale -o build/rtl/logic_rtl.vvp $(RTL) $(LOGIC_BENCH) \
		2> build/rtl/logic_rtl.log || { grep -v 'sorry: ifnone' build/rtl/logic_rtl.log; exit 1; }
	iverilog -g2012 -Wno-timescale -o build/rtl/logic_gates.vvp build/rtl/bectrim_logic.v $(LOGIC_BENCH) \
		2> build/rtl/logic_gates.log || { grep -v 'sorry: ifnone' build/rtl/logic_gates.log; exit 1; }
	@echo "RTL"
	vvp -n build/rtl/logic_rtl.vvp
	@echo "synthesised netlist"
	vvp -n build/rtl/logic_gates.vvp

# the OpenROAD flow of bectrim_logic, and the drivers' clock delay that its constraints hold the cells to
flow:
	flow/run.sh

driver-clock: core
	python3 flow/driver_clock.py

# the idle scan controller alone, at any corner
scan-power: all
	BECTRIM_POWER_DECKS=scan signoff sim $(CONFIG) power --corner $(CORNER) --out build/scan-power/$(CORNER)

rtl-gates: synth
	iverilog -g2012 -Wno-timescale -o build/rtl/datapath_gates.vvp rtl/datapath_tb.sv build/rtl/datapath.v $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
	vvp -n build/rtl/datapath_gates.vvp

rtl-timing: synth
	sta -no_init -exit rtl/timing.tcl

rtl-spice: synth
	python3 rtl/spice_check.py build/rtl/datapath.sp

headroom function settling power testmode linearity disturbance model: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: all rtl-test
	python3 -m pytest -q tests
	@# the drawn cell's configuration runs beside the main one, its log printed after
	@mkdir -p build; failed=0; others="$(filter-out $(CONFIG),$(CONFIGS))"; pids=""; \
	for config in $$others; do signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	signoff run $(CONFIG) || failed=1; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $$others; do echo; cat build/$$(basename $$config .toml).log; done; \
	echo; echo "pending:"; cat signoff/pending; exit $$failed

# the linearity curves as one .dc sweep of the codes, one sample at a time with its decks side by side, and
# against the cell sweeps that CI uses
DIRECT := build/linearity-direct/$(CORNER)
FAST := build/linearity-fast/$(CORNER)
linearity-direct: all
	BECTRIM_CURVE=direct signoff sim $(CONFIG) linearity --corner $(CORNER) --samples 2 -j 1 --out $(DIRECT)

linearity-compare: all
	test -d $(DIRECT)/spec/linearity || { echo "run make linearity-direct CORNER=$(CORNER) first"; exit 1; }
	signoff sim $(CONFIG) linearity --corner $(CORNER) --samples 2 --out $(FAST)
	python3 benches/compare_curves.py $(FAST)/spec/linearity $(DIRECT)/spec/linearity

# finding 8: the static benches again at reltol 1e-7, to set against the 1e-6 figures of CI
tolerance: all
	BECTRIM_RELTOL=1e-7 signoff sim $(CONFIG) testmode --corner slow --samples 2
	BECTRIM_RELTOL=1e-7 signoff sim $(CONFIG) linearity --corner slow --samples 2

# ten dies at tt and at the slow corner, for the datasheet's mismatch table; the model bench tries every static deck
# on each of them
MISMATCH := build/mismatch
mismatch: all
	signoff sim $(CONFIG) linearity testmode disturbance model --corner tt,slow --samples 10 --out $(MISMATCH)
	python3 doc/mismatch.py $(MISMATCH)/spec

# output noise at mid-scale from .noise, an estimate, since ngspice devices are silent in transient
noise: all
	signoff sim $(CONFIG) noise --corner tt,slow,fast --out build/noise
	cat build/noise/spec/table.md

# datasheet plots from the runs of the last signoff run
RUNS := build/signoff/bectrim/spec
plots:
	python3 doc/plots.py inl $(RUNS)/linearity/tt_sample_1 doc/inl_tt.png
	python3 doc/plots.py inl $(RUNS)/linearity/slow_sample_1 doc/inl_slow.png
	python3 doc/plots.py settling $(RUNS)/settling/slow doc/settling_slow.png
	python3 doc/plots.py spectrum $(RUNS)/model/slow_sample_1 doc/spectrum_slow.png

# 1,000 dies drawn from the unit spread of one deck of unit instances at -40, 27 and 105 C, trimmed by the tester
yield:
	mkdir -p build/yield
	python3 model/trim_yield.py > build/yield/report.txt
	cat build/yield/report.txt
