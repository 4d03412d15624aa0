# perrail_reset: power-on reset and brown-out detector, IHP SG13G2.
#   make test                       install the Python packages, run the tests
#   make signoff                    the whole sign-off (signoff run), then the pending list
#   make sim BENCH=ramps CORNER=tt  one bench at one corner, on the schematic
#                                   (SAMPLES=0 runs a mismatch bench's nominal only)
#   make cases                      regenerate tests/cases/*.json from make_cases.py
#   make mismatch-corners           100 mismatch samples of ramp_1ms at ss, ff, ss_rbcs and
#                                   ff_rwcs (outside CI), one summary row a corner
PYTHON ?= python3
CONFIG := signoff/perrail_reset.toml
BENCH ?= ramps
CORNER ?= tt
SAMPLES ?=

.PHONY: test signoff sim cases deps lock mismatch-corners

deps:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

signoff: lock
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

cases:
	$(PYTHON) tests/cases/make_cases.py

MISMATCH_CORNERS ?= ss ff ss_rbcs ff_rwcs

mismatch-corners:
	@for c in $(MISMATCH_CORNERS); do \
	  signoff sim $(CONFIG) ramp_1ms --corner $$c --samples 100 > build/mismatch_$$c.log 2>&1; \
	  tail -n 3 build/mismatch_$$c.log; \
	  $(PYTHON) tools/mismatch_corners.py $$c | tail -n 1 >> build/mismatch_corners.md.part; \
	done; \
	$(PYTHON) -c "print('| corner | samples | clean releases | failed samples | mean (V) | 3 sigma (mV) | mean -+ 3 sigma (V) | lowest | highest | least set margin (mV) | slowest edge (ns) |'); print('|---|---|---|---|---|---|---|---|---|---|---|')" > build/mismatch_corners.md; \
	cat build/mismatch_corners.md.part >> build/mismatch_corners.md; rm -f build/mismatch_corners.md.part; \
	cat build/mismatch_corners.md
