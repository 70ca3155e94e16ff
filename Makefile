# KAKRI: `make` runs every bench at typical, `make test` runs the tests and the sign-off.

CONFIG := signoff/kakri.toml
CORNER ?= tt
BENCHES := trim step wake wake_mismatch thd noise supply sleep loop startup pump fres_dc headroom logic flow
JOBS ?= $(shell nproc)
SIM := build/signoff/sim

.PHONY: all sim rtl test pytest signoff pending crossings flow layout-picture clean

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
