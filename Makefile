# Baoret: the project's two set-up commands are `make loop` and `make test`.
# Everything runs from the project's root; build/ holds what runs write (never committed).
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baoret.toml

.PHONY: loop loop_model test layout signoff signoff_dco unit logic model dco dco_step spine div8 offset tank behavioural band_tables clean

# The main job: the whole transistor loop at tt from preset codes, with the logic in co-simulation;
# prints locked, lock_time_us and power_mw (and the preset and phase-error figures).
loop:
	signoff sim $(CONFIG) loop_tran --corner tt

# The tests: the drawn DCO's layout, the loop's sign-off run (every bench at every corner, the DCO from
# its extraction), the drawn block's own (drc, lvs, pex and its tank bench), each with its verdict as its
# last line (exit 1 on SIGNOFF FAIL, 2 on ERROR), then the project's own unit tests.
test: layout signoff signoff_dco unit

# The drawn DCO: Magic runs layout/dco.tcl, which writes build/dco.gds (never committed); the sign-off's
# extraction of it (signoff extract: Magic, netgen's match, the schematic's net names) has its parallel
# fingers merged into m= devices by tools/merge_parallel.py, build/dco_merged.spice, the netlist the
# benches simulate (the `extracted` key of the dco cell in both sign-off configurations).
# The tank trunks' resistance, which the capacitance-only extraction leaves out: layout/dco.tcl writes the
# drawn trunk segments (build/layout/dco_trunks.txt) beside the GDS, and tools/trunk_ladder.py turns the
# worst path into the kit's metal resistors between the coil and the block (build/dco_trunk.spice, which
# every deck that runs the DCO includes; design review, Review of the drawn DCO, V2).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/dco_merged.spice build/dco_trunk.spice
build/dco_trunk.spice: build/dco.gds tools/trunk_ladder.py
	$(PYTHON) tools/trunk_ladder.py build/layout/dco_trunks.txt $@
build/dco_merged.spice: build/dco.gds cells/dco.spice cells/dco_core.spice cells/dco_coarse.spice \
                        cells/dco_fine.spice tools/merge_parallel.py
	signoff extract signoff/dco.toml dco -D merged=
	$(PYTHON) tools/merge_parallel.py build/extracted/dco.spice $@
build/dco.gds: layout/dco.tcl layout/dco_core.tcl layout/dco_coarse.tcl layout/dco_fine.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/dco_trunks.txt
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dco.tcl > magic.log 2>&1 \
	    || { tail -n 30 magic.log; exit 1; }
	@test -s build/dco.gds || { echo "layout: build/dco.gds was not written (build/layout/magic.log)"; exit 1; }

signoff: layout
	@mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

signoff_dco: layout
	@mkdir -p build
	set -o pipefail; signoff run signoff/dco.toml 2>&1 | tee build/signoff_dco.log

unit:
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing: make dco CORNER=ss
CORNER ?= tt
dco dco_step spine div8 offset:
	signoff sim $(CONFIG) $@ --corner $(CORNER)
# the drawn DCO's tank bench on its extraction: make tank CORNER=ff
tank: layout
	signoff sim signoff/dco.toml tank --corner $(CORNER)
model:
	signoff sim $(CONFIG) model
# The loop bench: the blocks measured at the corner (band table, noise sources), then the model:
# make loop_model CORNER=ss
loop_model:
	signoff sim $(CONFIG) loop --corner $(CORNER)
logic:
	signoff sim $(CONFIG) logic

# The logic bench's band tables (tb/band_tables.svh, committed, generated) from the dco bench of one
# sign-off run of the loop: RUN is that run's build/signoff/baoret, RUN_NAME names the run in the header:
# make band_tables RUN=/path/build/signoff/baoret RUN_NAME="the CI run of ..."
band_tables:
	@test -n "$(RUN)" && test -n "$(RUN_NAME)" || { echo "band_tables: give RUN=... and RUN_NAME=..."; exit 2; }
	$(PYTHON) tb/band_tables.py "$(RUN)" "$(RUN_NAME)" > tb/band_tables.svh.new
	mv tb/band_tables.svh.new tb/band_tables.svh

# The loop closed on behavioural blocks (benches/behavioural/), with the same logic: for debugging.
behavioural:
	@mkdir -p build/behavioural
	$(PYTHON) tests/run_behavioural_loop.py build/behavioural

clean:
	rm -rf build
