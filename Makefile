# swale

BENCHES = func pout lock ampm startup osc
SIGNOFF = signoff/swale.toml
empty :=
space := $(empty) $(empty)
SIM = build/signoff/swale.sim.$(subst $(space),+,$(BENCHES))
LAYOUT = build/layout/swale_quad.gds
PYTHON_EXE ?= python3

.PHONY: all table layout png test pytest signoff driver-check clean

all: layout table

# Typical results table, schematic, no mismatch samples
table:
	signoff sim $(SIGNOFF) $(BENCHES) --corner tt --samples 0 || true
	cat $(SIM)/spec/table.md

# Drawn quad
layout: $(LAYOUT)

$(LAYOUT): layout/swale_quad.py
	$(PYTHON_EXE) layout/swale_quad.py

# Layout picture in doc/
png: $(LAYOUT)
	$(PYTHON_EXE) layout/swale_quad_png.py

# What CI runs
test: pytest signoff

pytest:
	python3 -m pytest -v tests

signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Driver design bench, ff_cold stress and ss_hot gate swing
driver-check:
	python3 bench/driver_check.py

clean:
	rm -rf build
