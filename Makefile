# Baoret: the project's two set-up commands are `make loop` and `make test`.
# Everything runs from the project's root; build/ holds what runs write (never committed).
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baoret.toml

.PHONY: loop loop_model test signoff unit logic model dco dco_step spine div8 offset behavioural clean

# The main job: the whole transistor loop at tt from preset codes, with the logic in co-simulation;
# prints locked, lock_time_us and power_mw (and the preset and phase-error figures).
loop:
	signoff sim $(CONFIG) loop_tran --corner tt

# The tests: the sign-off run (every bench at every corner; its last line is the verdict; exit 1 on
# SIGNOFF FAIL, 2 on ERROR), then the project's own unit tests.
test: signoff unit

signoff:
	@mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

unit:
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing: make dco CORNER=ss
CORNER ?= tt
dco dco_step spine div8 offset:
	signoff sim $(CONFIG) $@ --corner $(CORNER)
model:
	signoff sim $(CONFIG) model
# The loop bench: the blocks measured at the corner (band table, noise sources), then the model:
# make loop_model CORNER=ss
loop_model:
	signoff sim $(CONFIG) loop --corner $(CORNER)
logic:
	signoff sim $(CONFIG) logic

# The loop closed on behavioural blocks (benches/behavioural/), with the same logic: for debugging.
behavioural:
	@mkdir -p build/behavioural
	$(PYTHON) tests/run_behavioural_loop.py build/behavioural

clean:
	rm -rf build
