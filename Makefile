# =============================================================================
# Makefile  Build, simulate and sign off numbat-vref
# =============================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/vref.toml
CORNER  ?= tt

RTL     := rtl/vref_sar.sv rtl/vref_sar_cosim.sv
VVP     := build/rtl/vref_sar.vvp

.PHONY: all build sim test pytest signoff pending cal-check rarray clean

all: build

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s vref_sar_cosim -o $@ $(RTL)

rarray:
	$(PYTHON) spice/gen_rarray.py > spice/vref_rarray.spice

# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER)

cal-check: build
	$(PYTHON) benches/cal_check.py --corner $(CORNER)

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
