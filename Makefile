# perrail_reset: power-on reset and brown-out detector, IHP SG13G2.
#   make test                       install the Python packages, run the tests
#   make signoff                    make gds, then the whole sign-off of both configurations
#                                   (signoff run), then the pending list
#   make sim BENCH=ramps CORNER=tt  one bench at one corner, on the extracted top (runs make gds)
#                                   (SAMPLES=0 runs a mismatch bench's nominal only)
#   make cases                      regenerate tests/cases/*.json from make_cases.py
#   make gds                        the layout: each block's Magic script (layout/*.tcl) to
#                                   build/gds/CELL.gds, with the rhigh layers added
#   make gds-rules                  the layout's own rule figures (LU.b, wide-line spacing)
#                                   on every GDS; fails on a rule not met or a GDS not read
#   make mismatch-corners           100 mismatch samples of ramp_1ms at ss, ff and the two
#                                   crossing corners (outside CI), one summary row a corner
#   make model-sweeps               the model's sweeps of ramp and fall times (10 us to 25 ms)
#                                   at every corner, with transistor points beside them, to
#                                   doc/model_*.csv and their plots (outside CI)
#   make idle-sweep                 idle current at the five sign-off corners, 0 to 70 C, to
#                                   doc/idle_vs_temp.csv and its plot (outside CI)
#   make crossings                  ramps, stress and recovery_slow at every crossing of MOS,
#                                   passive, temperature and supply corners (outside CI), to
#                                   doc/crossings.csv and doc/crossings.png
#   make datasheet-data             release at the corners and the tt mismatch samples from
#                                   the last whole sign-off run (make signoff) to doc/*.csv
PYTHON ?= python3
CONFIG := signoff/perrail_reset.toml
LAYOUT_CONFIG := signoff/perrail_reset_layout.toml
BENCH ?= ramps
CORNER ?= tt
SAMPLES ?=

.PHONY: test signoff sim cases deps lock crossings mismatch-corners model-sweeps idle-sweep datasheet-data gds gds-rules

deps:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# Both configurations, whole, on the GDS that `make gds` writes; the pending
# list is printed whatever the verdicts. Exit non-zero if either run fails.
signoff: lock gds
	status=0; \
	signoff run $(CONFIG) || status=$$?; \
	signoff run $(LAYOUT_CONFIG) || status=$$?; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; \
	exit $$status

sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

cases:
	$(PYTHON) tests/cases/make_cases.py

# Run every crossing, then collect; a release without a value fails the target
crossings: gds
	$(PYTHON) tools/crossings.py run
	$(PYTHON) tools/crossings.py collect
	$(PYTHON) tools/plots.py crossings

MISMATCH_CORNERS ?= ss ff fs_rbcs_hot_1v32 ff_rwcs_cold_1v08

# Each corner's run empties the bench's run folder, so each is summarised
# right after it; the table is left in build/mismatch_corners.md.
mismatch-corners: gds
	mkdir -p build
	$(PYTHON) tools/mismatch_corners.py --header > build/mismatch_corners.md
	for c in $(MISMATCH_CORNERS); do \
	  signoff sim $(CONFIG) ramp_1ms --corner $$c --samples 100 | tail -n 3; \
	  $(PYTHON) tools/mismatch_corners.py $$c >> build/mismatch_corners.md || exit 1; \
	done
	cat build/mismatch_corners.md

# The model bench at every corner, with the transistor benches whose figures
# stand beside its curves. signoff sim exits non-zero when a row fails or has
# no value (the 25 ms stretch fall at some corners); the collector records
# each missing figure in the CSV, and fails if a model run left nothing.
model-sweeps: gds
	mkdir -p build
	status=0; signoff sim $(CONFIG) model ramps brownout brownout_slow --out build/model_sweeps \
	  > build/model_sweeps.log 2>&1 || status=$$?; \
	grep -E '^(model|ramps|brownout|brownout_slow) ' build/model_sweeps.log; \
	[ $$status -eq 0 ] || echo "make model-sweeps: signoff sim exited $$status (a row failed or gave no value; see build/model_sweeps.log)"
	$(PYTHON) -m pormodel.sweeps build/model_sweeps doc
	$(PYTHON) tools/plots.py model

# Both idle rows (1.2 V and 1.32 V) at each corner and temperature; signoff
# sim exits non-zero where a row's limit is missed outside its own corner
# (the 20 nA limit at ff, 70 C), so its status is printed, not gated.
idle-sweep: gds
	mkdir -p build
	status=0; signoff sim $(CONFIG) idle --corner tt,ss,ff,fs_rbcs_hot_1v32,ff_rwcs_cold_1v08 --at temp=0,27,50,70 \
	  --out build/idle_sweep > build/idle_sweep.log 2>&1 || status=$$?; \
	grep -E '^row ' build/idle_sweep.log; echo "signoff sim exited $$status"
	$(PYTHON) tools/datasheet_data.py idle
	$(PYTHON) tools/plots.py idle

datasheet-data:
	$(PYTHON) tools/datasheet_data.py signoff
	$(PYTHON) tools/plots.py corners

# Layout. Magic exits 0 after a script error, so each GDS is removed first
# and must exist after; tools/gds_fix.py adds the rhigh layers Magic omits.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LEAVES := $(basename $(notdir $(filter-out layout/perrail_reset.tcl layout/magic_common.tcl,$(wildcard layout/*.tcl))))
TOP := $(if $(wildcard layout/perrail_reset.tcl),perrail_reset)

gds: $(LEAVES:%=build/gds/%.gds) $(TOP:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/magic_common.tcl tools/gds_fix.py
	@mkdir -p build/gds build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1
	@test -f $@ || { echo "make gds: $< wrote no GDS (build/gds/$*.log):"; grep -i error build/gds/$*.log; exit 1; }
	$(PYTHON_EXE) tools/gds_fix.py $@

build/gds/perrail_reset.gds: $(LEAVES:%=build/gds/%.gds)

gds-rules: gds
	status=0; for c in $(LEAVES) $(TOP); do \
	  echo "--- $$c"; $(PYTHON_EXE) tools/gds_rules.py build/gds/$$c.gds $$c || status=1; \
	done; exit $$status
