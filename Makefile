SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/cenzap.toml

# The layout script needs a Python with klayout, which build/venv lacks.
ifndef PYTHON_EXE
PYTHON_EXE := $(shell command -v python3)
endif
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
BENCHES := hbm hold wakeup step release standby blocks
CROSSINGS := ss_cold_bcs,ss_hot_bcs,ff_cold,ss_cold_132

.PHONY: typ corners layout picture crossings test

typ: layout
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt; done

corners: layout
	signoff run $(CONFIG)

layout:
	$(PYTHON_EXE) layout/cenzap_core.py build/gds

# The committed picture of the drawn core
picture: layout
	$(PYTHON_EXE) layout/plot_core.py build/gds doc/core.png

# Outside CI: every crossing once, then 20 mismatch samples of hold at the
# slow, cold, best-case-passive crossing. Logs go to build/crossings/.
crossings: layout
	mkdir -p build/crossings
	cp benches/crossings.toml build/crossings.toml
	signoff sim build/crossings.toml hbm hold wakeup release blocks --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/corners | tee build/crossings/corners.log
	signoff sim build/crossings.toml hold --corner ss_cold_bcs --samples 20 \
	  --out build/crossings/hold_mc | tee build/crossings/hold_mc.log

test: layout
	python3 -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
