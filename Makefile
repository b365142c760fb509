# ==========================================================================
# Makefile     Build, simulate and sign off Cloak-Rail
# ==========================================================================

CONFIG  ?= signoff/cloak_rail.toml
BENCH   ?= hbm
CORNER  ?= tt
PYTHON  ?= python3
CELLS   := cr_bias cr_detector cr_driver cr_clamp cr_testsw cr_core cloak_rail

.PHONY: all netlist test signoff check sim pending crossings clean

# ---- generated files ------------------------------------------------------------
all: netlist

netlist: build/cloak_rail.spice

build/cloak_rail.spice: $(addprefix cells/,$(addsuffix .spice,$(CELLS)))
	mkdir -p build
	cat $^ > $@

# ---- tests and sign-off ------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Exit status alone is not trusted: the verdict must be PASS or OPEN.
signoff: pending
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off verdict is not PASS or OPEN" >&2; exit 1; }

check: netlist test signoff

# ---- one bench at one corner ------------------------------------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- records outside CI -------------------------------------------------------------
crossings:
	bash scripts/crossings.sh

clean:
	rm -rf build
