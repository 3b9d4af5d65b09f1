# ============================================================================
# Makefile  tflna: sizing, benches, plots, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/tflna.toml
BENCHES := gain tune stab noise mm qmax power chain osc ring qsweep

.PHONY: setup tables sizing main test check signoff clean

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) sizing/sweep.py

sizing:
	$(PYTHON) sizing/first_cut.py --check

# ---------------------------------------------------------------- main job at tt
tt-%:
	signoff sim $(CONFIG) $* --corner tt

main: $(addprefix tt-,$(BENCHES))
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/results.py

# ---------------------------------------------------------------- tests and sign-off
test: sizing
	$(PYTHON) -m pytest -q -p no:cacheprovider tests sizing

signoff:
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
