# KAKRI: `make` runs the whole circuit at typical, `make test` runs the tests and the sign-off.

CONFIG := signoff/kakri.toml
CORNER ?= tt
BENCHES := trim wake thd noise supply sleep loop startup
TRIM_TABLE := $(CURDIR)/rtl/kakri_trim.hex

.PHONY: all sim rtl test pytest signoff pending crossings clean

all: sim

rtl: build/rtl/kakri_seq.vvp

build/rtl/kakri_seq.vvp: rtl/kakri_seq.sv rtl/kakri_trim.hex
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -P kakri_seq.TRIM_TABLE=\"$(TRIM_TABLE)\" rtl/kakri_seq.sv

sim: rtl
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/signoff/sim-$$bench || exit 1; \
	done

# The pending list is printed whatever the verdict, then the verdict decides.
test: rtl
	python3 -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# Runs outside CI, recorded in the design notes
crossings: rtl
	signoff sim tb/crossings/crossings.toml trim --corner ff_hot_passives_high --out build/signoff/crossings-trim
	signoff sim tb/crossings/crossings.toml thd_trim6 --corner tt --samples 0 --out build/signoff/crossings-thd6
	signoff sim tb/crossings/crossings.toml thd_trim8 --corner tt --samples 0 --out build/signoff/crossings-thd8

pytest:
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
