# Alaquad: build, the transistor loop at typical, and the tests with sign-off.
#   make lock    set-up, build, then the closed transistor loop at typical: prints its figures
#                and writes the lock-transient plot (docs/plots/lock_transient.png)
#   make tune    the tuning bench at typical, and the tuning-curve plot
#   make model   the behavioural loop (model/)
#   make test    the tests, then `signoff run` on each configuration in signoff/
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/alaquad.sim

.PHONY: all setup build lock tune model test unit signoff clean

all: build

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The Verilog-A oscillator of the behavioural loop, compiled from source by OpenVAF.
build: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf model/vco.va -o $@

lock: setup build
	signoff sim signoff/alaquad.toml loop --corner tt
	$(PYTHON) docs/plots/plot_lock.py $(SIM).loop/spec/loop/tt docs/plots/lock_transient.png

tune: build
	signoff sim signoff/alaquad.toml tune --corner tt
	$(PYTHON) docs/plots/plot_tune.py docs/plots/tuning_curves.png $(SIM).tune/spec/tune/tt

model: build
	$(PYTHON) model/run_model.py

unit: setup build
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: unit signoff

clean:
	rm -rf build

# The block benches, one corner (blocks/blocks.toml, outside signoff/: CI does not run them):
#   make blocks CORNER=tt    each block's bench in turn, its runs under build/blocks/BENCH-CORNER
CORNER ?= tt
BLOCK_BENCHES := bias cp lpf vwin refbuf pfd div div_start tapbuf qdet qcmp startup
.PHONY: blocks
blocks:
	@fail=0; for b in $(BLOCK_BENCHES); do echo "== $$b $(CORNER)"; \
	  signoff sim blocks/blocks.toml $$b --corner $(CORNER) -j 1 --out build/blocks/$$b-$(CORNER) \
	  || { echo "== $$b $(CORNER) FAILED"; fail=1; }; done; exit $$fail
