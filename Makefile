# ============================================================================
# Makefile  tflna: sizing, benches, plots, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/tflna.toml
BENCHES := gain tune stab noise mm qmax power chain osc osc50 ring recover qsweep

.PHONY: setup tables sizing main results test check signoff clean

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) sizing/sweep.py

sizing:
	$(PYTHON) sizing/first_cut.py --check

# ---------------------------------------------------------------- drawn core
.PHONY: layout
layout:
	$(PYTHON) layout/core.py

# ---------------------------------------------------------------- main job at tt
tt-%:
	signoff sim $(CONFIG) $* --corner tt

main: $(addprefix tt-,$(BENCHES))
	$(PYTHON) scripts/plots.py

# The table needs the whole sign-off run of the corners, so it comes after
# make check.
results:
	$(PYTHON) scripts/results.py

# ---------------------------------------------------------------- crossings outside CI
# Both targets record runs that CI cannot afford. A missed row is a result
# here, so make carries on past it, and collect lists every record.
CROSSINGS   := fast_hot_low,slow_cold_high,fast_hot_iref22_wcs,slow_cold_iref18_bcs,ff_passive_wcs,ss_passive_bcs,sf,fs
CROSS_JOBS  ?= 2
CROSS_SIM   := signoff sim crossings/crossings.toml -j $(CROSS_JOBS)
ALL_CCODES  := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
RING_SAMPLES ?= 30

.PHONY: crossings mismatch
crossings:
	-$(CROSS_SIM) gain tune noise --corner $(CROSSINGS) --out build/crossings/signal
	-$(CROSS_SIM) noise --corner tt,fast_hot,tt_hbt_wcs,fast_hot_hbt_wcs --out build/crossings/noise_hbt
	-$(CROSS_SIM) readout --corner $(CROSSINGS),slow_cold_mim_bcs --out build/crossings/readout
	-$(CROSS_SIM) osc --corner $(CROSSINGS) --at ccode=0,15 --out build/crossings/osc
	-$(CROSS_SIM) osc --corner fast_hot,slow_cold,tt --at ccode=0,15,8 --at rsource=1e-3 --out build/crossings/osc_shorted
	-$(CROSS_SIM) osc --corner fast_hot --at ccode=$(ALL_CCODES) --out build/crossings/osc_fast_hot
	$(PYTHON) -m crossings.collect build/crossings

mismatch:
	-signoff sim crossings/mismatch.toml stab_code -j $(CROSS_JOBS) --corner fast_hot --samples 30 --out build/crossings/stab_q15
	-signoff sim crossings/mismatch.toml ring_source -j $(CROSS_JOBS) --corner fast_hot --samples $(RING_SAMPLES) --out build/crossings/ring_q15
	$(PYTHON) -m crossings.collect build/crossings/stab_q15 build/crossings/ring_q15

# ---------------------------------------------------------------- tests and sign-off
test: sizing
	$(PYTHON) -m pytest -q -p no:cacheprovider tests sizing

signoff:
	signoff run signoff/core.toml
	signoff run $(CONFIG)

check: test layout signoff

clean:
	rm -rf build
