# swale

BENCHES = func pout lock ampm startup osc loopgain driver detune model
SIGNOFF = signoff/swale.toml
PYTHON_EXE ?= python3

.PHONY: all layout extract png plots table test pytest signoff crossings settle model-checks kick rsil-sweep rc-check mismatch-hot fold-check feed-sweep clean

all: extract table

# Drawn quad
layout: build/layout/swale_quad.gds

build/layout/swale_quad.gds: layout/swale_quad.py circuit/swale_quad.spice
	$(PYTHON_EXE) layout/swale_quad.py

# Extracted quad, identical fingers folded into m= copies
extract: build/extracted/swale_quad_folded.spice

build/extracted/swale_quad_folded.spice: build/layout/swale_quad.gds layout/fold_fingers.py
	signoff extract layout/extract.toml swale_quad
	python3 layout/fold_fingers.py build/extracted/swale_quad.spice $@

# Layout picture in doc/
png: build/layout/swale_quad.gds
	$(PYTHON_EXE) layout/swale_quad_png.py

# Datasheet plots from a tt model bench folder, by default that of the last signoff run or signoff sim
plots:
	python3 doc/datasheet_plots.py $(RUN)

# Typical results with the extracted quad, no mismatch samples
table:
	signoff sim $(SIGNOFF) $(BENCHES) --corner tt --samples 0

# What CI runs
test: pytest signoff

pytest:
	python3 -m pytest -v tests

signoff: extract
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Design runs outside CI, recorded in doc/
crossings:
	python3 design/crossings.py

settle:
	python3 design/settle.py

model-checks:
	python3 design/model_checks.py

kick:
	python3 design/kick.py

rsil-sweep:
	python3 design/rsil_sweep.py

rc-check: build/layout/swale_quad.gds
	python3 design/rc_check.py

mismatch-hot:
	signoff sim $(SIGNOFF) ampm --corner ss_hot --samples 8

fold-check: extract
	python3 design/fold_check.py

feed-sweep:
	python3 design/feed_sweep.py

clean:
	rm -rf build
