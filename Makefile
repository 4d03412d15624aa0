# perrail_reset

# Python: a virtual environment under build/, made by the first python3 on
# PATH and filled with the pinned packages of requirements.txt. Every Python
# step runs from it, and it leads PATH so that the benches' post scripts
# (python3 -m pormeas.post) run from it too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CONFIG := signoff/perrail_reset.toml
LAYOUT_CONFIG := signoff/perrail_reset_layout.toml
HV_CONFIG := signoff/perrail_reset_hv.toml
BENCH ?= ramps
CORNER ?= tt
SAMPLES ?=
WATCH = $(PYTHON) tools/watch_runs.py

.PHONY: test signoff sim sim-hv hv-nets drift-hv mismatch-hv-c0 cases deps lock crossings mismatch-corners model-sweeps idle-sweep datasheet-data integrator gds gds-rules

# Python packages, installed again when requirements.txt changes
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# Unit tests
test: deps
	$(PYTHON) -m pytest -q tests

# Shared lock
lock:
	signoff lock

# Whole sign-off of the three configurations. The pending list is printed
# whatever the verdicts, and the target fails if any run fails.
signoff: lock gds deps
	status=0; \
	signoff run $(CONFIG) || status=$$?; \
	signoff run $(LAYOUT_CONFIG) || status=$$?; \
	signoff run $(HV_CONFIG) || status=$$?; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; \
	exit $$status

# One bench at one corner
sim: gds deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

# One perrail_reset_hv bench at one corner
sim-hv: gds deps
	signoff sim $(HV_CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

# Nets that the perrail_reset_hv benches save (generated)
hv-nets: deps
	$(PYTHON) tools/hv_nets.py

# Release drift of every code, ramps_hv at 0 and 70 C (outside CI)
drift-hv: gds deps
	mkdir -p build
	status=0; signoff sim $(HV_CONFIG) ramps_hv --corner $(CORNER) --at temp=0,27,70 \
	  --out build/drift_hv > build/drift_hv.log 2>&1 || status=$$?; \
	echo "signoff sim exited $$status (see build/drift_hv.log)"
	$(PYTHON) tools/drift_hv.py build/drift_hv

# Mismatch of code 0 0, 100 samples of ramp_100us_hv at tt (outside CI)
mismatch-hv-c0: gds deps
	mkdir -p build
	status=0; signoff sim $(HV_CONFIG) ramp_100us_hv --corner tt --samples 100 --at code=0 \
	  --out build/mismatch_hv_c0 > build/mismatch_hv_c0.log 2>&1 || status=$$?; \
	echo "signoff sim exited $$status (see build/mismatch_hv_c0.log)"
	$(PYTHON) tools/mismatch_hv.py build/mismatch_hv_c0 0

# Test cases
cases: deps
	$(PYTHON) tests/cases/make_cases.py

# Corner crossings (outside CI). A release without a value fails the target.
crossings: gds deps
	$(PYTHON) tools/crossings.py run
	$(PYTHON) tools/crossings.py collect
	$(PYTHON) tools/plots.py crossings

MISMATCH_CORNERS ?= ss ff fs_rbcs_hot_1v32 ff_rwcs_cold_1v08
MISMATCH_SAMPLES ?= 100

# Mismatch at four corners (outside CI). Each corner's run empties the
# bench's run folder, so each is summarised right after it.
mismatch-corners: gds deps
	mkdir -p build
	$(PYTHON) tools/mismatch_corners.py --header > build/mismatch_corners.md
	i=0; for c in $(MISMATCH_CORNERS); do \
	  i=$$((i + 1)); \
	  echo "mismatch-corners: start ramp_1ms $$c, $(MISMATCH_SAMPLES) samples ($$i of $(words $(MISMATCH_CORNERS)))"; \
	  $(WATCH) --label mismatch-corners --runs build/signoff/perrail_reset.sim.ramp_1ms/spec \
	    --total $(MISMATCH_SAMPLES) --show vrel,set_margin_mv \
	    -- signoff sim $(CONFIG) ramp_1ms --corner $$c --samples $(MISMATCH_SAMPLES) | tail -n 3; \
	  $(PYTHON) tools/mismatch_corners.py $$c >> build/mismatch_corners.md || exit 1; \
	  echo "mismatch-corners: done ramp_1ms $$c"; \
	done
	cat build/mismatch_corners.md

# Model sweeps at every corner (outside CI). signoff sim exits non-zero when
# a row fails or has no value (the 25 ms stretch fall at some corners), so
# its status is printed, not gated. The collector fails if a model run left
# nothing.
model-sweeps: gds deps
	mkdir -p build
	status=0; $(WATCH) --label model-sweeps --runs build/model_sweeps/spec --log build/model_sweeps.log \
	  --show model_vrel,vrel,error_mv,vrel_10us,vrel_25ms,assert_1us,assert_1ms,assert \
	  -- signoff sim $(CONFIG) model ramps brownout brownout_slow --out build/model_sweeps || status=$$?; \
	grep -E '^(model|ramps|brownout|brownout_slow) ' build/model_sweeps.log; \
	[ $$status -eq 0 ] || echo "make model-sweeps: signoff sim exited $$status (a row failed or gave no value; see build/model_sweeps.log)"
	$(PYTHON) -m pormodel.sweeps build/model_sweeps doc
	$(PYTHON) tools/plots.py model

# Idle current against temperature (outside CI). signoff sim exits non-zero
# where a row's limit is missed outside its own corner (20 nA at ff, 70 C),
# so its status is printed, not gated.
idle-sweep: gds deps
	mkdir -p build
	status=0; $(WATCH) --label idle-sweep --runs build/idle_sweep/spec --log build/idle_sweep.log --show i_na \
	  -- signoff sim $(CONFIG) idle --corner tt,ss,ff,fs_rbcs_hot_1v32,ff_rwcs_cold_1v08 --at temp=0,27,50,70 \
	  --out build/idle_sweep || status=$$?; \
	grep -E '^row ' build/idle_sweep.log; echo "signoff sim exited $$status"
	$(PYTHON) tools/datasheet_data.py idle
	$(PYTHON) tools/plots.py idle

# The release benches under the integrators of a chip-level bench (outside
# CI): ramp_1ms at tt from 0 to 70 C in 5 C steps and the 10 us and 25 ms
# ramps at the five sign-off corners, each under second-order gear with the
# harness's other options and under ngspice's own defaults. Every run's
# result, a stop too, goes to doc/integrator_runs.csv; a run that stopped
# fails the target.
integrator: gds deps
	$(PYTHON) tools/integrator.py run
	$(PYTHON) tools/integrator.py collect

# Datasheet data from the last whole sign-off
datasheet-data: deps
	$(PYTHON) tools/datasheet_data.py signoff
	$(PYTHON) tools/plots.py corners

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := $(basename $(notdir $(filter-out layout/perrail_reset.tcl layout/magic_common.tcl,$(wildcard layout/*.tcl))))
TOP := $(if $(wildcard layout/perrail_reset.tcl),perrail_reset)

# Layout
gds: $(LEAVES:%=build/gds/%.gds) $(TOP:%=build/gds/%.gds)

# One cell's GDS. Magic exits 0 after a script error, so the GDS is removed
# first and must exist after. gds_fix.py adds the resistor layers that Magic
# leaves out.
build/gds/%.gds: layout/%.tcl layout/magic_common.tcl tools/gds_fix.py | deps
	@mkdir -p build/gds build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1
	@test -f $@ || { echo "make gds: $< wrote no GDS (build/gds/$*.log):"; grep -i error build/gds/$*.log; exit 1; }
	$(PYTHON) tools/gds_fix.py $@

# Top after its leaves
build/gds/perrail_reset.gds: $(LEAVES:%=build/gds/%.gds)

# Layout rule figures
gds-rules: gds deps
	status=0; for c in $(LEAVES) $(TOP); do \
	  echo "--- $$c"; $(PYTHON) tools/gds_rules.py build/gds/$$c.gds $$c || status=1; \
	done; exit $$status
