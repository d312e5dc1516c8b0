# swale

BENCHES = func pout lock ampm startup osc loopgain driver
SIGNOFF = signoff/swale.toml

.PHONY: all table test pytest signoff crossings settle kick rsil-sweep mismatch-hot clean

all: table

# Typical results, schematic, no mismatch samples
table:
	signoff sim $(SIGNOFF) $(BENCHES) --corner tt --samples 0

# What CI runs
test: pytest signoff

pytest:
	python3 -m pytest -v tests

signoff:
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

kick:
	python3 design/kick.py

rsil-sweep:
	python3 design/rsil_sweep.py

mismatch-hot:
	signoff sim $(SIGNOFF) ampm --corner ss_hot --samples 8

clean:
	rm -rf build
