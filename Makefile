# ============================================================================
# Makefile  tflna: sizing, benches, plots, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/tflna.toml
BENCHES := gain tune stab noise mm qmax power chain osc osc50 ring recover qsweep nfsweep

.PHONY: setup tables sizing main results test check signoff clean

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) sizing/sweep.py

sizing:
	$(PYTHON) sizing/first_cut.py --check

# ---------------------------------------------------------------- drawn core
.PHONY: layout extracted
layout:
	$(PYTHON) layout/core.py

# Magic's RC netlist of the core, the reduced copy that every bench of
# signoff/tflna.toml simulates (doc/core_extraction.rst), and the probe lists
# that the benches take from it. signoff/core.toml names no extracted
# netlist, so signoff extract writes Magic's own.
EXTRACTED := build/extracted

extracted: layout
	signoff extract signoff/core.toml core --out $(EXTRACTED)/log --to $(EXTRACTED)/magic
	$(PYTHON) layout/reduce.py $(EXTRACTED)/magic/core.spice $(EXTRACTED)/core_reduced.spice
	$(PYTHON) layout/probes.py $(EXTRACTED)/core_reduced.spice $(EXTRACTED)/core_probes.ctl

# ---------------------------------------------------------------- main job at tt
tt-%: extracted
	signoff sim $(CONFIG) $* --corner tt

main: $(addprefix tt-,$(BENCHES))
	$(PYTHON) scripts/plots.py

# The tables need the whole sign-off run of the corners, so they come after
# make check.
results:
	$(PYTHON) scripts/results.py

# ---------------------------------------------------------------- datasheet curves
TT_SIM := signoff sim $(CONFIG)

.PHONY: plots
plots: extracted
	$(TT_SIM) tune --corner tt
	$(TT_SIM) qsweep --corner tt
	$(TT_SIM) nfsweep --corner tt
	$(TT_SIM) osc --corner tt --at ccode=8
	$(TT_SIM) ring --corner tt --at ccode=0
	$(TT_SIM) logic --corner tt
	$(PYTHON) scripts/plots.py
	$(PYTHON) layout/plot.py

# ---------------------------------------------------------------- counter
# readout-cosim runs the whole test-mode readout once at tt, transistors with
# fcount in Icarus. A full 128-cycle window is about 7.8 us of transient,
# hours on one core. readout-cosim-short proves the deck with a 100 MHz
# refclk and a 16-cycle window.
COSIM_WINDOW ?= 128
COSIM_TREF   ?= 50n
COSIM_OUT    ?= build/cosim/window_$(COSIM_WINDOW)

.PHONY: flow readout-cosim readout-cosim-short
flow:
	$(PYTHON) flow/run.py

readout-cosim:
	mkdir -p build/cosim
	iverilog -g2012 -Pfcount_cosim.WINDOW=$(COSIM_WINDOW) -o build/cosim/fcount_cosim.vvp verif/fcount_cosim.sv rtl/fcount.sv
	signoff sim verif/cosim.toml readout_cosim -j 1 --corner tt --at window=$(COSIM_WINDOW) --at tref=$(COSIM_TREF) --out $(COSIM_OUT) > $(COSIM_OUT).txt; status=$$?; cat $(COSIM_OUT).txt; exit $$status

readout-cosim-short:
	$(MAKE) readout-cosim COSIM_WINDOW=16 COSIM_TREF=10n

# ---------------------------------------------------------------- crossings outside CI
# Both targets record runs that CI cannot afford. A missed row is a result
# here, so make carries on past it, and collect lists every record.
CROSSINGS   := fast_hot_low,slow_cold_high,fast_hot_iref22_wcs,slow_cold_iref18_bcs,ff_passive_wcs,ss_passive_bcs,sf,fs,hot_low_hbt_wcs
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

# A Q code step under a tone at f0: Q code 8 and 0 to 15 and back at three
# corners, about 9 minutes a corner on one core. The records and their table
# stay even when a row is missed, and the status is passed on afterwards.
QSTEP_OUT ?= build/crossings/qstep

.PHONY: qcode-step
qcode-step:
	mkdir -p $(dir $(QSTEP_OUT))
	signoff sim crossings/qstep.toml qstep -j 1 --corner tt,slow_cold,fast_hot --out $(QSTEP_OUT) > $(QSTEP_OUT).txt; status=$$?; cat $(QSTEP_OUT).txt; \
	$(PYTHON) -m crossings.collect $(QSTEP_OUT) > $(QSTEP_OUT).md || status=1; exit $$status

# The ringdown with the RF input open at the four locked corners, eight
# transients of up to 360 ns that CI's time cannot hold.
RING_OPEN_OUT ?= build/crossings/ring_open

.PHONY: ring-open
ring-open: extracted
	signoff sim crossings/ring_open.toml ring_open -j $(CROSS_JOBS) --corner tt,slow_cold,fast_hot,slow_hot --out $(RING_OPEN_OUT)

# Two 140 ns transients of the whole circuit at tt, about 4 minutes on one
# core, to compare with the model's intercept.
.PHONY: iip3-transistor
iip3-transistor:
	signoff sim crossings/iip3.toml iip3 --corner tt --out build/iip3

mismatch:
	-signoff sim crossings/mismatch.toml stab_code -j $(CROSS_JOBS) --corner fast_hot --samples 30 --out build/crossings/stab_q15
	-signoff sim crossings/mismatch.toml ring_source -j $(CROSS_JOBS) --corner fast_hot --samples $(RING_SAMPLES) --out build/crossings/ring_q15
	$(PYTHON) -m crossings.collect build/crossings/stab_q15 build/crossings/ring_q15

# ---------------------------------------------------------------- tests and sign-off
test: sizing
	$(PYTHON) -m pytest -q -p no:cacheprovider tests sizing

# The core's run is mostly DRC, LVS and extraction on one thread each, so it
# goes beside the long transient benches of the whole circuit.
.PHONY: signoff-core signoff-tflna
signoff:
	$(MAKE) -j2 --output-sync=target signoff-core signoff-tflna

signoff-core:
	signoff run signoff/core.toml

signoff-tflna:
	signoff run $(CONFIG)

check: test extracted signoff

clean:
	rm -rf build
