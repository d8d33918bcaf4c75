# kouri-cells. 'make' is the main job: it builds every layout from source
# and runs signoff on each configuration. 'make test' is what CI runs: the
# layouts, the unit tests and the whole sign-off run.
SHELL := /bin/bash

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds the sky130A kit)
endif

B       := build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS   := kc_ptap_ring kc_nwell_ring kc_pnp_cc3x3 kc_res_pair kc_bandgap_res kc_mim kc_pmos_mirror kc_nmos_diffpair
CONFIGS := primitives bandgap
NETLISTS := cells/kc_bandgap_open.spice cells/kc_bandgap.spice cells/kc_bandgap_res.spice cells/kc_mim.spice \
            cells/kc_pmos_mirror.spice cells/kc_nmos_diffpair.spice
LIB     := $(wildcard kouri/*.tcl)
PY      := $(or $(PYTHON_EXE),python3)
VENV    := $(B)/venv
JOBS    ?= 2

.PHONY: all venv models size quantise netlists pnp-areas body-compare layout checks check-centroid signoff pending test test-unit test-tcl \
        test-magic test-sizing test-sizing-suite predictions crossing startup-hazard clean

all: models size quantise netlists layout signoff

# ---- models: the corrected res_xhigh_po body ---------------------------------
# Written at each build from the installed kit's own card (benches/kit.tcl);
# every deck of the project loads it ahead of the kit's models.
models: $(B)/spice/kc_res_xhigh_po.spice

$(B)/spice/kc_res_xhigh_po.spice: benches/kit.tcl
	@tclsh benches/kit.tcl xhigh_po -out $@

# ---- sizing: fits from ngspice sweeps, the geometric program, refits ----
# The solver (CVXPY with Clarabel) lives in a virtual environment made from
# sizing/requirements.txt.
venv: $(VENV)/.installed

$(VENV)/.installed: sizing/requirements.txt
	@echo "venv $(VENV)"
	@python3 -m venv $(VENV)
	@$(VENV)/bin/pip install -q --disable-pip-version-check -r sizing/requirements.txt
	@touch $@

# Runs the sweeps (JOBS ngspice runs at once), solves the program for each
# drawn PNP array and OTA input type, refits at the corners each fit is
# used, and writes sizing/solution.tcl (the 3 x 3 sizes) and docs/sizing.md.
size: venv
	tclsh sizing/size.tcl -jobs $(JOBS) -local 1 -rounds 10

# Layout units: integer counts of unit resistors and mirror units chosen
# by a bounded enumeration, the program solved again with them fixed;
# writes cells/kc_bandgap.sizes.tcl and docs/quantise.md.
quantise: venv
	tclsh sizing/quantise.tcl

# The schematics of kc_bandgap, written from the sizes file.
netlists: $(NETLISTS)

$(NETLISTS) &: cells/kc_bandgap.sizes.tcl cells/kc_bandgap_spice.tcl
	@tclsh cells/kc_bandgap_spice.tcl

# Drawn areas of the PNP arrays the program chooses from (Magic).
pnp-areas:
	@mkdir -p $(B)/log
	@echo "pnp-areas sizing/pnp_arrays.tsv"
	@KOURI_PNP_AREAS=sizing/pnp_arrays.tsv $(MAGIC) sizing/pnp_area.tcl </dev/null \
	    >$(B)/log/pnp_areas.log 2>&1 || { tail -n 40 $(B)/log/pnp_areas.log; exit 1; }
	@grep '^pnp_area:' $(B)/log/pnp_areas.log

# The benches' linear res_xhigh_po body against the kit's whole expression
# on kc_bandgap: tc at the five corners and vdd_min at each corner and
# 0, 27, 100 C (benches/bodies.tcl; a few minutes, one thread).
body-compare:
	@tclsh benches/bodies.tcl all $(B)/bodies

# The program's predictions (sizing/predictions.tsv, or PREDICTIONS=FILE)
# held against simulation of the schematic at tt and the corners of the
# loop (benches/predictions.tcl); writes $(B)/predictions/table.md.
predictions:
	@tclsh benches/predictions.tcl -predictions $(or $(PREDICTIONS),sizing/predictions.tsv) $(B)/predictions

# kc_bandgap's schematic at VDD = 1.3 V at the corners of the sizing's
# headroom and common-mode bounds, with two ss studies at low resistance
# (benches/crossing.tcl); writes $(B)/crossing/crossing.md. Not run in CI.
crossing:
	@tclsh benches/crossing.tcl $(B)/crossing

# The startup bench on kc_bandgap's schematic over the 30 fixed-seed
# mismatch samples at the five corners, 0 and 100 C, 1 us and 1 ms ramps:
# 600 runs, JOBS at once (benches/hazard.tcl); writes $(B)/hazard/hazard.md
# and hazard.tsv, and fails when a run does not start. Not run in CI.
startup-hazard:
	@tclsh benches/hazard.tcl -jobs $(JOBS) $(B)/hazard

# ---- layouts: cells/NAME.tcl drawn by the kouri library in Magic ---------
layout: $(CELLS:%=$(B)/gds/%.gds)

$(B)/gds/%.gds: cells/%.tcl $(LIB) scripts/build_cell.tcl
	@mkdir -p $(B)/log
	@echo "layout $*"
	@KOURI_CELL=$* KOURI_OUT=$(B) $(MAGIC) scripts/build_cell.tcl </dev/null \
	    >$(B)/log/layout_$*.log 2>&1 || { tail -n 40 $(B)/log/layout_$*.log; exit 1; }

# The cells drawn from the sizes file are drawn again when it changes
SIZED := kc_bandgap_res kc_mim kc_pmos_mirror kc_nmos_diffpair
$(SIZED:%=$(B)/gds/%.gds): cells/kc_bandgap.sizes.tcl cells/kc_bandgap_spice.tcl

# ---- own checks on the built layouts --------------------------------------
# Centroid check (checks/centroid.py): the nets of each matched array share
# one centroid; the probe is the unit's emitter pad, from its cell's origin.
# Any built PNP array: make check-centroid CELL=NAME CENTRE=NET OUTER=NET,
# with GDS=PATH for a layout outside build/gds. A cell of cells/ is built
# first. Any other GDS must exist, or the check fails.
CELL    := kc_pnp_cc3x3
CENTRE  := E1
OUTER   := E2
GDS      = $(B)/gds/$(CELL).gds

# The MOS arrays by the drain nets of their devices (the MOS mode). The
# pair's five units a device cannot centre along y in two rows, so its
# devices' centroids need only coincide (--shared).
checks: check-centroid check-rings-all $(B)/gds/kc_pmos_mirror.gds $(B)/gds/kc_nmos_diffpair.gds
	@status=0; echo "centroid kc_pmos_mirror"; $(PY) checks/centroid.py $(B)/gds/kc_pmos_mirror.gds \
	    --device 'sky130_fd_pr__pfet_01v8_*' --mos N3,N4,N5 --dummy VDD || status=1; \
	    echo "centroid kc_nmos_diffpair"; $(PY) checks/centroid.py $(B)/gds/kc_nmos_diffpair.gds \
	    --device 'sky130_fd_pr__nfet_01v8_*' --mos XD,X --dummy VSS --shared || status=1; exit $$status

check-centroid: $(if $(wildcard cells/$(CELL).tcl),$(B)/gds/$(CELL).gds)
	@$(PY) checks/centroid.py $(GDS) \
	    --device sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 --probe 3.35,3.35 --nets $(CENTRE),$(OUTER)

# Ring check (checks/rings.py): every array lies in a closed guard ring of
# its kind, drawn outside the device cells and joined to its rail. Any
# built cell: make check-rings CELL=NAME (GDS=PATH as above). CI runs it
# on every cell of CELLS and fails if any fails.
.PHONY: check-rings check-rings-all

check-rings: $(if $(wildcard cells/$(CELL).tcl),$(B)/gds/$(CELL).gds)
	@$(PY) checks/rings.py $(GDS) --cell $(CELL)

check-rings-all: $(CELLS:%=$(B)/gds/%.gds)
	@status=0; for c in $(CELLS); do echo "rings $$c"; \
	    $(PY) checks/rings.py $(B)/gds/$$c.gds --cell $$c || status=1; done; exit $$status

# ---- sign-off: signoff run, whole, on each configuration -----------------
# Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN (exit 0) means
# every failing item is on signoff/pending, which is printed after.
signoff: layout netlists
	@status=0; for c in $(CONFIGS); do signoff run signoff/$$c.toml || status=1; done; \
	    $(MAKE) -s pending; exit $$status

pending:
	@echo "---- signoff/pending"; cat signoff/pending

# ---- tests ---------------------------------------------------------------
# Each suite writes build/tests/SUITE.result; the summary closes with
# 'N passed, N failed' and fails on any failure that tests/misses.txt does
# not list, or on a suite that did not run.
test-tcl:
	@rm -f $(B)/tests/tcl.result
	@tclsh tests/runner.tcl tcl $(B)/tests || true

test-magic:
	@rm -f $(B)/tests/magic.result
	@mkdir -p $(B)/tests
	@KOURI_SUITE=magic KOURI_OUT=$(B)/tests $(MAGIC) tests/runner.tcl </dev/null \
	    >$(B)/tests/magic.log 2>&1 || true
	@grep -h '^suite magic' $(B)/tests/magic.log || tail -n 20 $(B)/tests/magic.log

test-sizing-suite: venv
	@rm -f $(B)/tests/sizing.result
	@tclsh tests/runner.tcl sizing $(B)/tests || true

# The sizing tests alone.
test-sizing: test-sizing-suite
	@tclsh tests/summary.tcl $(B)/tests sizing

test-unit: test-tcl test-magic test-sizing-suite
	@tclsh tests/summary.tcl $(B)/tests tcl magic sizing

# The sign-off runs start in the background as soon as the layouts and
# netlists exist, and the unit tests run beside them; their output is
# printed after the tests, and after the pending list come each
# configuration's verdict and the figures of its rows met on the layout
# (scripts/signoff_figures.py). The reports of an earlier run are removed
# first, so that a run that writes none fails instead of showing old ones.
test: layout netlists
	@mkdir -p $(B)/log; rm -f $(B)/log/signoff.out $(B)/log/signoff.status
	@rm -f $(CONFIGS:%=$(B)/signoff/%/report.json)
	@status=0; \
	    ( $(MAKE) -s signoff >$(B)/log/signoff.out 2>&1; echo $$? >$(B)/log/signoff.status ) & \
	    $(MAKE) -s test-unit || status=1; $(MAKE) -s checks || status=1; \
	    wait; cat $(B)/log/signoff.out; \
	    $(PY) scripts/signoff_figures.py $(B)/signoff $(CONFIGS) || status=1; \
	    [ "$$(cat $(B)/log/signoff.status 2>/dev/null)" = 0 ] || { echo "make test: signoff failed"; status=1; }; \
	    exit $$status

clean:
	rm -rf $(B)
