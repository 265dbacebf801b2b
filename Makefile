SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/cenzap.toml

# The layout script needs a Python with klayout, which build/venv lacks.
ifndef PYTHON_EXE
PYTHON_EXE := $(shell command -v python3)
endif
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
BENCHES := hbm hold wakeup step release standby blocks model
CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs
LEVELS := 0.5,1,2,3,4
NEGATIVE_LEVELS := -2,-4
CROSSINGS := ss_cold_bcs,ss_hot_bcs,ff_cold,ss_cold_132

TLP_AMPS := 0.1,0.2,0.3,0.5,0.7,1,1.33,1.6,2,2.5,3

.PHONY: typ corners layout model picture crossings hbm-sweep tlp datasheet overvoltage test

typ: layout
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt; done

corners: layout
	signoff run $(CONFIG)

# Magic cannot extract the reverse path's kit diode, so the project writes its
# own netlists of the cells that hold it.
layout:
	mkdir -p build
	$(PYTHON_EXE) layout/cenzap.py build/gds | tee build/layout.log
	$(PYTHON_EXE) layout/extract_own.py build/gds build/extracted_own cenzap_reverse cenzap
	$(PYTHON_EXE) layout/write_lef.py build/gds/cenzap.gds cenzap build/lef/cenzap.lef

# Block runs, the model and the 2 kV transistor run at every corner
model: layout
	CENZAP_MODEL_LEVELS=$(LEVELS) signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j 5 --out build/model

# The committed pictures of the drawn core and the whole macro
picture: layout
	$(PYTHON_EXE) layout/plot_core.py build/gds doc/core.png
	$(PYTHON_EXE) layout/plot_macro.py build/gds/cenzap.gds doc/macro.png

# Outside CI: every crossing once, then 20 mismatch samples of hold at the
# slow, cold, best-case-passive crossing, and of the static set (blocks bench)
# there and at the two locked corners where it is highest and lowest. Logs go
# to build/crossings/.
crossings: JOBS ?= 8
crossings: layout
	mkdir -p build/crossings
	cp benches/crossings.toml build/crossings.toml
	signoff sim build/crossings.toml hbm hold wakeup release blocks --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/crossings/corners | tee build/crossings/corners.log
	signoff sim build/crossings.toml hold --corner ss_cold_bcs --samples 20 -j $(JOBS) \
	  --out build/crossings/hold_mc | tee build/crossings/hold_mc.log
	signoff sim build/crossings.toml blocks --corner ss_cold,ff_hot_wcs,ss_cold_bcs --samples 20 -j $(JOBS) \
	  --out build/crossings/static_set_mc | tee build/crossings/static_set_mc.log

# Outside CI: the hbm bench from 0.5 to 4 kV and the model's curve at every
# corner, into doc/hbm_sweep.rst and doc/hbm_sweep.png, each peak beside it
# with the zap path's metal drop from make layout. Runs go to build/hbm_sweep/.
SWEEP_JOBS ?= 8

# signoff sim also fails when a row misses its 2 kV limit at another level, so
# its status is dropped here. hbm_sweep.py fails on any run that failed.
hbm-sweep: layout
	mkdir -p build/hbm_sweep
	@start=$$(date +%s); \
	hbm="signoff sim $(CONFIG) hbm --corner $(CORNERS) --samples 0 --at kv=$(LEVELS),$(NEGATIVE_LEVELS) -j $(SWEEP_JOBS) --out build/hbm_sweep/hbm"; \
	model="env CENZAP_MODEL_LEVELS=$(LEVELS) signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/hbm_sweep/model"; \
	echo "$$hbm"; $$hbm 2>&1 | tee build/hbm_sweep/hbm.log; \
	echo "$$model"; $$model 2>&1 | tee build/hbm_sweep/model.log; \
	python3 benches/hbm_sweep.py --corners $(CORNERS) --levels $(LEVELS) --negative=$(NEGATIVE_LEVELS) \
	  --hbm build/hbm_sweep/hbm --hbm-log build/hbm_sweep/hbm.log \
	  --model build/hbm_sweep/model --model-log build/hbm_sweep/model.log --layout-log build/layout.log \
	  --rst doc/hbm_sweep.rst --png doc/hbm_sweep.png \
	  --ran "$$hbm" --ran "$$model" --seconds $$(( $$(date +%s) - start ))

# Outside CI: the runs behind the datasheet curves, in build/datasheet/, then
# the curves. Ramps fast enough to fire the clamp miss the wakeup row, so that
# run may end with status 1. curves.py still fails on any run without a figure.
# Outside CI: the transmission-line pulse curve of the whole IP, into build/datasheet/tlp/
tlp: JOBS ?= 8
tlp: layout
	signoff sim $(CONFIG) tlp --corner tt,ss_hot --samples 0 -j $(JOBS) --out build/datasheet/tlp --at amps=$(TLP_AMPS)

datasheet: JOBS ?= 8
datasheet: layout tlp
	signoff sim $(CONFIG) hbm --corner $(CORNERS) -j $(JOBS) --out build/datasheet/hbm
	signoff sim $(CONFIG) hold -j $(JOBS) --out build/datasheet/hold
	signoff sim $(CONFIG) wakeup --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/datasheet/wakeup \
	  --at tramp=10n,12n,14n,17n,20n,25n,30n,35n,40n,45n,50n,70n,100n,200n,500n,1u,2u || [ $$? -eq 1 ]
	python3 doc/curves.py build/datasheet doc

# Outside CI: the lowest supply at which a forced set holds, at every corner
# with the bus alone, 1 Ohm and 10 Ohm, into doc/overvoltage.rst. Runs go to
# build/overvoltage/.
overvoltage: JOBS ?= 3
overvoltage: layout
	python3 benches/overvoltage.py --corners $(CORNERS) --sources 0.001,1,10 --jobs $(JOBS) \
	  --out build/overvoltage --rst doc/overvoltage.rst

# The whole IP's configuration runs beside the drawn blocks' ones, 5 and 3
# cores, so that its model and fault runs do not leave the machine idle. Each
# run's output is printed whole once both are done.
test: layout
	python3 -m pytest -q tests
	@rm -rf build/test; mkdir -p build/test; status=0; \
	signoff run -j 5 $(CONFIG) > build/test/cenzap.log 2>&1 & whole=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  signoff run -j 3 $$config > build/test/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$whole || status=1; \
	for log in build/test/*.log; do cat $$log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
