# =============================================================================
# Makefile  Build, simulate and sign off numbat-vref
# =============================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/vref.toml
CORNER  ?= tt

RTL     := rtl/vref_sar.sv rtl/vref_sar_cosim.sv
VVP     := build/rtl/vref_sar.vvp

PDK_ROOT    ?= /opt/pdk
# The kit's .spiceinit finds its OSDI models through PDK, which a shell may
# set to another kit.
export PDK  := ihp-sg13g2
KLAYOUT     ?= klayout
LAYOUTS     := $(wildcard layout/vref_*.py)
GDS         := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUTS))
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout rules plots datasheet-plots sim logic flow yield test pytest signoff pending cal-check review crossings rarray clean

all: build

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s vref_sar_cosim -o $@ $(RTL)

# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
# Each drawn leaf is one KLayout script that writes its GDS from the kit's
# cells; the GDS is built, never committed.
layout: $(GDS)

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@

# Own measure of LU.b and the wide-metal spacings on every drawn leaf
rules: layout
	$(PYTHON) layout/rules.py $(GDS)

# Layout pictures for doc/, generated and committed with layout/plot.py
plots: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/plot.py $(GDS)

# Datasheet curves from the runs under build/signoff, outside CI; the
# system, psrr and stab_buf decks run again in build/plots (matplotlib).
datasheet-plots: build
	$(PYTHON) doc/plots.py

rarray:
	$(PYTHON) spice/gen_rarray.py > spice/vref_rarray.spice

# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------
sim: build layout
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER)

# Controller benches and the stock flow by hand; the sign-off runs both
logic:
	$(PYTHON) tb/run.py

flow:
	$(PYTHON) flow/run.py

# Monte Carlo of 10,000 dies on the model, its speed and sensitivities, outside CI (doc/yield.md)
yield: build layout
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt,ss_cold,ff_hot --samples 0 --out build/yield/nominal
	-$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt,ss_cold,ff_hot --samples 12 -j 2 --out build/yield/samples
	$(PYTHON) benches/model_yield.py --nominal build/yield/nominal --samples build/yield/samples --corner tt ss_cold ff_hot --dies 10000

cal-check: build
	$(PYTHON) benches/cal_check.py --corner $(CORNER)

# Whole-circuit cases of the design review, outside CI (doc/review-cases.md)
review: build
	$(PYTHON) benches/review_cases.py

# Short block benches at the crossed corners, outside CI (doc/crossings.md)
crossings: build layout
	$(PYTHON) benches/crossings.py

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------
test: build layout rules pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; the first failure is reported at the end.
signoff: build layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
