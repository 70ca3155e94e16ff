# KAKRI: `make` runs every bench at typical, `make test` runs the tests and the sign-off.

CONFIG := signoff/kakri.toml
CORNER ?= tt
BENCHES := trim region step wake wake_edge wake_mismatch thd noise supply sleep loop startup pump fres_dc headroom logic flow
JOBS ?= $(shell nproc)
SIM := build/signoff/sim

.PHONY: all sim rtl test pytest signoff pending crossings window edge flow layout-picture clean

all: sim

rtl: build/rtl/kakri_seq.vvp

build/rtl/kakri_seq.vvp: rtl/kakri_seq.sv rtl/kakri_trim_table.svh
	mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -o $@ rtl/kakri_seq.sv

rtl/kakri_trim_table.svh: rtl/kakri_trim.hex rtl/trim_table_sv.py
	python3 rtl/trim_table_sv.py

# Every bench runs, side by side, whatever another one misses; the status file keeps
# each exit code, and the summary prints the figures and ends with the rows missed.
sim: rtl
	rm -rf $(SIM)
	mkdir -p $(SIM)
	$(MAKE) --no-print-directory -j$(JOBS) $(BENCHES:%=$(SIM)/%.status)
	@for bench in $(BENCHES); do echo "== $$bench (exit $$(cat $(SIM)/$$bench.status))"; grep -E "^(row|$$bench) " $(SIM)/$$bench.log; done
	@echo "rows missed at $(CORNER):"; \
	    grep -h "^row " $(BENCHES:%=$(SIM)/%.log) | grep -v -E ", (met|measured)[ :]" || echo "none"; \
	    failed=0; for bench in $(BENCHES); do [ "$$(cat $(SIM)/$$bench.status)" = 0 ] || { echo "bench $$bench exited $$(cat $(SIM)/$$bench.status), log $(SIM)/$$bench.log"; failed=1; }; done; \
	    exit $$failed

$(SIM)/%.status:
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 --out $(SIM)/$* > $(SIM)/$*.log 2>&1; echo $$? > $@

# The Python tests run beside the sign-off, which takes every core for half an hour.
# The pending list is printed whatever the verdict, then both results decide.
test: rtl
	python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	    signoff run $(CONFIG); status=$$?; \
	    wait $$tests; tests_status=$$?; \
	    echo "python tests (exit $$tests_status):"; cat build/pytest.log; \
	    echo "signoff/pending:"; cat signoff/pending; \
	    [ $$tests_status = 0 ] || exit 1; exit $$status

# Runs outside CI, recorded in the design notes
crossings: rtl
	signoff sim tb/crossings/crossings.toml trim --corner ff_hot_passives_high --out build/signoff/crossings-trim
	signoff sim tb/crossings/crossings.toml thd_trim6 --corner tt --samples 0 --out build/signoff/crossings-thd6
	signoff sim tb/crossings/crossings.toml thd_trim8 --corner tt --samples 0 --out build/signoff/crossings-thd8

# Trim and region at every crossing of process, supply and temperature, outside CI. The
# corners carry the process and their own passives. Each crossing is one signoff run on
# one core and goes on whatever it misses; with temp, vdd and vddl all set by --at,
# every row of the two benches runs at that crossing alone. The table comes last.
WINDOW := build/signoff/window
WINDOW_CORNERS := tt ss_cold ff_hot
WINDOW_SUPPLIES := 3.0 3.6
WINDOW_TEMPS := -40 27 105
VDDL_3.0 := 1.62
VDDL_3.6 := 1.98
WINDOW_CROSSINGS := $(foreach corner,$(WINDOW_CORNERS),$(foreach vdd,$(WINDOW_SUPPLIES),$(foreach temp,$(WINDOW_TEMPS),$(corner)/$(vdd)/$(temp))))

window:
	rm -rf $(WINDOW)
	$(MAKE) --no-print-directory -j$(JOBS) $(WINDOW_CROSSINGS:%=$(WINDOW)/%/status)
	@echo "rows missed:"; grep -H "^row .*missed" $(WINDOW_CROSSINGS:%=$(WINDOW)/%/sim.log) || echo "none"
	python3 tb/window_table.py $(WINDOW_CROSSINGS:%=$(WINDOW)/%)

$(WINDOW)/%/status:
	mkdir -p $(@D)
	signoff sim $(CONFIG) trim region -j 1 --corner $(word 1,$(subst /, ,$*)) --at temp=$(word 3,$(subst /, ,$*)) \
	    --at vdd=$(word 2,$(subst /, ,$*)) --at vddl=$(VDDL_$(word 2,$(subst /, ,$*))) --samples 0 \
	    --out $(@D)/run > $(@D)/sim.log 2>&1; echo $$? > $@

# The edge steps of the wake bench at the same 18 crossings, outside CI, one core each.
EDGE := build/signoff/edge

edge: rtl
	rm -rf $(EDGE)
	$(MAKE) --no-print-directory -j$(JOBS) $(WINDOW_CROSSINGS:%=$(EDGE)/%/status)
	@echo "rows missed:"; grep -H "^row .*missed" $(WINDOW_CROSSINGS:%=$(EDGE)/%/sim.log) || echo "none"
	python3 tb/window_table.py --edge $(WINDOW_CROSSINGS:%=$(EDGE)/%)

$(EDGE)/%/status:
	mkdir -p $(@D)
	signoff sim $(CONFIG) wake_edge -j 1 --corner $(word 1,$(subst /, ,$*)) --at temp=$(word 3,$(subst /, ,$*)) \
	    --at vdd=$(word 2,$(subst /, ,$*)) --at vddl=$(VDDL_$(word 2,$(subst /, ,$*))) --samples 0 \
	    --out $(@D)/run > $(@D)/sim.log 2>&1; echo $$? > $@

# The sequencer through the OpenROAD flow by hand, in build/flow, and the picture of its
# routed block in doc/
flow: rtl/kakri_trim_table.svh
	python3 flow/run_flow.py

layout-picture:
	klayout -zz -r flow/layout_png.py -rd gds=build/flow/results/sky130hd/kakri_seq/base/6_final.gds \
	    -rd png=doc/kakri_seq_layout.png

pytest:
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
