# ==========================================================================
# Makefile     Build, simulate and sign off Cloak-Rail
# ==========================================================================

CONFIG  ?= signoff/cloak_rail.toml
BENCH   ?= hbm
CORNER  ?= tt
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := cr_bias cr_trigger cr_driver cr_clamp cr_lift cr_restore cr_testsw cr_core cloak_rail

CONFIGS := signoff/cloak_rail.toml signoff/cr_core.toml

.PHONY: all netlist layout extract layout-png zap-png test signoff check sim pending crossings map clean

# ---- generated files ------------------------------------------------------------
all: netlist

netlist: build/cloak_rail.spice

build/cloak_rail.spice: $(addprefix cells/,$(addsuffix .spice,$(CELLS)))
	mkdir -p build
	cat $^ > $@

# ---- drawn core -------------------------------------------------------------------
# Magic runs in its own folder so that no stale cell is read back. LVS joins
# the substrate to VSS, so every tap ring is also traced to its port on metal
# alone.
layout: build/layout/cr_core.gds
	$${PYTHON_EXE:-$(PYTHON)} scripts/ring_ties.py build/layout/cr_core.gds --substrate VSS --isolated VMID

# The trigger's blocks are drawn first, each saved as a cell that the core
# script places.
SUBCELLS := cr_trigger cr_lift cr_restore

build/layout/cr_core.gds: layout/common.tcl $(addprefix layout/,$(addsuffix .tcl,$(SUBCELLS) cr_core))
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && for cell in $(SUBCELLS); do \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl > $$cell.log 2>&1 || exit 1; \
	done
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cr_core.tcl > magic.log 2>&1
	@grep -E '^[A-Za-z0-9_]+ += ' build/layout/magic.log

# Fingers are merged in groups of 80, the clamp's unit, so every merged
# device has a width that the schematic also gives the kit's models.
extract: build/extracted/cr_core_units.spice

build/extracted/cr_core_units.spice: build/layout/cr_core.gds $(addprefix cells/,$(addsuffix .spice,cr_bias cr_trigger cr_driver cr_clamp cr_lift cr_restore cr_core))
	signoff extract signoff/cr_core.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/cr_core.spice $@ --most 80

layout-png: build/layout/cr_core.gds
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py build/layout/cr_core.gds doc/cr_core_layout.png

# The 2 kV zap at tt on the extracted core, for the datasheet
zap-png: extract
	signoff sim signoff/cloak_rail.toml hbm --corner tt -j 1 --out build/zap_png
	$(PYTHON) scripts/plot_zap.py build/zap_png/spec/hbm/tt/zap.raw doc/zap_2kv.png \
	    --title "2 kV HBM zap, tt 27 C, extracted core (signoff sim signoff/cloak_rail.toml hbm --corner tt)"

# ---- tests and sign-off ------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Exit status alone is not trusted: each verdict must be PASS or OPEN.
signoff: pending layout extract
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config | tee build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
	        || { echo "sign-off verdict of $$config is not PASS or OPEN" >&2; exit 1; }; \
	done

check: netlist test layout extract signoff

# ---- one bench at one corner ------------------------------------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- records outside CI -------------------------------------------------------------
crossings: extract
	bash scripts/crossings.sh

map: extract
	bash scripts/map.sh

clean:
	rm -rf build
