# perrail_reset: power-on reset and brown-out detector, IHP SG13G2.
#   make test                       install the Python packages, run the tests
#   make signoff                    the whole sign-off (signoff run), then the pending list
#   make sim BENCH=ramps CORNER=tt  one bench at one corner, on the schematic
#                                   (SAMPLES=0 runs a mismatch bench's nominal only)
#   make cases                      regenerate tests/cases/*.json from make_cases.py
PYTHON ?= python3
CONFIG := signoff/perrail_reset.toml
BENCH ?= ramps
CORNER ?= tt
SAMPLES ?=

.PHONY: test signoff sim cases deps lock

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
