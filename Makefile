# Divide-by-two ILFD on IHP SG13G2

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

FIN ?= 10.05G
PIN ?= 0dBm
VTUNE ?= 0.6
CORNER ?= typical
BAND ?=
DIVIDE ?= 2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOCK_ARGS = FIN=$(FIN) PIN=$(PIN) VTUNE=$(VTUNE) CORNER=$(CORNER) BAND=$(BAND) DIVIDE=$(DIVIDE)
LOCKRANGE_ARGS = VTUNE=$(VTUNE) CORNER=$(CORNER) BAND=$(BAND) DIVIDE=$(DIVIDE)

# Arguments are checked with the bare interpreter while the Makefile is read, so a
# refused call prints one line and touches nothing.
ifneq ($(filter lock,$(MAKECMDGOALS)),)
REFUSED := $(shell $(PYTHON) -m ilfd.makeargs lock $(LOCK_ARGS) 2>&1 >/dev/null)
endif
ifneq ($(filter lockrange,$(MAKECMDGOALS)),)
REFUSED += $(shell $(PYTHON) -m ilfd.makeargs lockrange $(LOCKRANGE_ARGS) 2>&1 >/dev/null)
endif
ifneq ($(strip $(REFUSED)),)
$(error $(strip $(REFUSED)))
endif

.PHONY: lock lockrange s11 crossings layout merged layout-png model model-png test deps

lock: deps layout merged
	@$(VENV)/bin/python -m ilfd.makelock lock $(LOCK_ARGS)

lockrange: deps layout merged
	@$(VENV)/bin/python -m ilfd.makelock lockrange $(LOCKRANGE_ARGS)

s11: deps
	@for corner in typical slow fast; do signoff sim signoff/ilfd.toml s11 --corner $$corner || exit 1; done

# Every crossing bench, one at a time; never part of make test or CI
crossings: deps layout merged
	@$(VENV)/bin/python -m crossings.run --divide $(DIVIDE)

PDK_ROOT ?= /opt/pdk
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BLOCKS := $(basename $(notdir $(wildcard layout/ilfd_*.py layout/ilfd3_*.py)))

# Drawn blocks; the PNG in doc/ is committed, the GDS never
layout:
	@for block in $(BLOCKS); do $(KLAYOUT) -r layout/$$block.py || exit 1; done

# The variant's drawn blocks as its benches simulate them: signoff's extraction with the
# parallel MOS fingers merged into build/merged (never committed). A finger of its own is
# a PSP instance of its own, which made the extracted divider 4.7 times slower. The
# blocks' configurations sign off on these netlists, so their extraction here clears
# the merged path to get signoff's own.
MERGED := ilfd3_half ilfd3_inbuf ilfd3_outbuf

merged: deps layout
	@for block in $(MERGED); do \
	  signoff extract -D merged= signoff/$$block.toml $$block || exit 1; \
	  $(VENV)/bin/python -m ilfd.fingers build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

layout-png: layout
	@for block in $(BLOCKS); do $(KLAYOUT) -rd block=$$block -r layout/render.py || exit 1; done

# The model bench at one corner, then its table and plots in the run folder
MODEL_RUN = build/signoff/ilfd.sim.model/spec/model/$(CORNER)

model: deps layout
	@signoff sim signoff/ilfd.toml model --corner $(CORNER)
	@$(VENV)/bin/python -m model $(MODEL_RUN) $(CORNER)

# Small PNGs of the model for doc/, from the last make model run, with the transistor
# points of the last make lockrange VTUNE=0.6 at the same corner in the nominal band
LOCKRANGE_POINTS = build/lockrange/$(CORNER)_band8_vtune0.6.txt

model-png: deps
	@if [ -f $(LOCKRANGE_POINTS) ]; then \
	  echo "transistor points from $(LOCKRANGE_POINTS)"; \
	  $(VENV)/bin/python -m model $(MODEL_RUN) $(CORNER) --doc doc/model --transistors $(LOCKRANGE_POINTS); \
	else \
	  echo "no $(LOCKRANGE_POINTS) (make lockrange VTUNE=0.6 CORNER=$(CORNER)): the model alone"; \
	  $(VENV)/bin/python -m model $(MODEL_RUN) $(CORNER) --doc doc/model; \
	fi

# The two whole dividers' sign-off runs go side by side, each starting all its bench runs
# at once; the benches' own ngspice runs then wait at one gate for a free core, the
# lockrange and band benches first (ilfd/gate.py). The drawn blocks follow.
WHOLE := signoff/ilfd.toml signoff/ilfd3.toml
BLOCK_CONFIGS := $(filter-out $(WHOLE),$(CONFIGS))
CORES := $(shell nproc)
RUNS := $(shell echo $$((3 * $(CORES))))

test: deps layout merged
	$(VENV)/bin/python -m pytest -q tests
	@rm -rf build/logs; mkdir -p build/logs; status=0; pids=""; \
	for config in $(WHOLE); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run -j $(RUNS) $$config > build/logs/$$name.log 2>&1; code=$$?; \
	    echo "$$name: $$(( $$(date +%s) - start )) s" > build/logs/$$name.wall; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(WHOLE); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Wall time of the whole dividers' sign-off runs, side by side:"; cat build/logs/*.wall; \
	$(VENV)/bin/python -m ilfd.runtimes $(foreach config,$(WHOLE),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	exit $$status
	@for config in $(BLOCK_CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || exit 1; \
	  echo "Wall time of $$(basename $$config .toml): $$(( $$(date +%s) - start )) s"; \
	done
	@echo "Open items (signoff/pending):"; cat signoff/pending

deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@
