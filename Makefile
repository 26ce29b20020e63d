# Alaquad: build, the transistor loop at typical, and the tests with sign-off.
#   make lock    set-up, build, then the closed transistor loop at typical: prints its figures
#                and writes the lock-transient plot (docs/plots/lock_transient.png)
#   make tune    the tuning bench at typical, and the tuning-curve plot
#   make model   the behavioural loop (model/)
#   make flow    the logic through the stock OpenROAD flow (flow/, into build/flow) and its figures
#   make test    the tests, then `signoff run` on each configuration in signoff/
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/alaquad.sim

.PHONY: all setup build lock tune model flow test unit signoff clean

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

flow:
	signoff sim signoff/alaquad.toml flow -j 1 --out build/flowbench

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
	@fail=0; for b in $(BLOCK_BENCHES); do echo "== $$b $(CORNER)"; t0=$$(date +%s); \
	  signoff sim blocks/blocks.toml $$b --corner $(CORNER) -j 1 --out build/blocks/$$b-$(CORNER) \
	  && echo "== $$b $(CORNER) done, $$(( $$(date +%s) - t0 )) s wall" \
	  || { echo "== $$b $(CORNER) FAILED, $$(( $$(date +%s) - t0 )) s wall"; fail=1; }; done; exit $$fail

# The crossings (blocks/crossings.toml, outside signoff/: CI does not run it): tune, the loop's
# two-run form, the model and each block's bench at slow-cold, fast-hot at 1.71 V and the passives
# against the transistors, CROSS_JOBS runs side by side, each under build/crossings/BENCH-CORNER
# with its output in BENCH-CORNER.log; a summary line a run, and exit 1 if any run failed.
#   make crossings [CROSS_BENCHES="tune model"] [CROSS_CORNERS="ss_cold ff_hot"] [CROSS_JOBS=2]
CROSS_CORNERS ?= ss_cold ff_hot ss_lowrc ff_highrc
CROSS_BENCHES ?= tune model loop $(BLOCK_BENCHES)
CROSS_JOBS ?= 2
.PHONY: crossings
crossings:
	@mkdir -p build/crossings; \
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c"; done; done \
	| xargs -P $(CROSS_JOBS) -L 1 sh -c 'log=build/crossings/$$0-$$1.log; t0=$$(date +%s); \
	  echo "== $$0 $$1 started $$(date -u +%H:%M:%S)"; \
	  signoff sim blocks/crossings.toml $$0 --corner $$1 -j 1 --out build/crossings/$$0-$$1 > $$log 2>&1; \
	  rc=$$?; msg="== $$0 $$1 $$( [ $$rc = 0 ] && echo done || echo FAILED ), $$(( $$(date +%s) - t0 )) s wall"; \
	  echo "$$msg" >> $$log; echo "$$msg"; [ $$rc = 0 ]' \
	|| { echo "== crossings: some runs FAILED (their logs: build/crossings/BENCH-CORNER.log)"; exit 1; }
