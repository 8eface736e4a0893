# Unaroll: 16 Gb/s NRZ receiver slice on ASAP7.
#   make lane    the typical lane: PRBS7 through the 16 dB channel, its eye, latency and energy
#   make test    the tests: meas/ and model/ unit tests (ctest) and the project's own checks
#   make model   the C++ model around the Verilated logic (model/build/unaroll_model)
# Each does its own set-up on a fresh machine (Python packages, the meas/ and model/ builds).

PYTHON  ?= python3
CORNER  ?= tt
STAMP   := build/.setup
MEAS    := meas/build/unaroll_meas
MODEL   := model/build/unaroll_model

.PHONY: all lane blocks test setup meas ctest checks plots eye datasheet clean signoff model model-test bench-model

all: test

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@touch $@

setup: $(STAMP) meas

meas: $(MEAS)
$(MEAS): $(wildcard meas/src/*) $(wildcard meas/tests/*) meas/CMakeLists.txt
	cmake -S meas -B meas/build -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build meas/build -j2
	@touch $@

# the typical lane (one bench, one corner), in build/lane-$(CORNER)
lane: setup
	$(PYTHON) benches/unaroll.py lane --corner $(CORNER) --dir build/lane-$(CORNER)

# every block at one corner, in build/blocks-$(CORNER)
blocks: setup
	$(PYTHON) benches/unaroll.py blocks --corner $(CORNER) --dir build/blocks-$(CORNER)

ctest: meas
	ctest --test-dir meas/build --output-on-failure

# the model, with the logic Verilated from rtl/ and its register header from rtl/regs.rdl
model: setup $(MODEL)
$(MODEL): $(wildcard model/src/*) $(wildcard model/tests/*) model/CMakeLists.txt $(wildcard rtl/*.sv) rtl/regs.rdl
	$(PYTHON) -c "import peakrdl_cheader" 2>/dev/null || $(PYTHON) -m pip install --quiet peakrdl-cheader
	cmake -S model -B model/build -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build model/build -j2
	@touch $@

model-test: model
	ctest --test-dir model/build --output-on-failure

# model bits per CPU-second with the logic, against the transistor lane's CPU-seconds per bit. LANE_RUN is a
# lane run folder at tt holding time.txt (GNU time -v of the run) and the corner's fit file FITS.
LANE_RUN ?= build/lane-tt
FITS     ?= $(LANE_RUN)/fits.txt
bench-model: model
	$(MODEL) bench $(FITS) --lane-run $(LANE_RUN)

# the project's own checks: junction geometry on every transistor, decision-net wire loads (design review
# R7), the channel's ladder against its generator, the PRBS generators' properties
checks: setup
	$(PYTHON) benches/junction.py
	$(PYTHON) benches/wirecheck.py
	$(PYTHON) benches/fit_channel.py --check
	$(PYTHON) benches/prbs.py check

test: ctest model-test checks

# plots for the docs (needs matplotlib); the eye plot reads the lane run of `make lane`
plots: setup
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/plot_channel.py

eye: setup
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/plot_lane.py build/lane-$(CORNER)/lane --out doc/plots/eye_$(CORNER).png

# the results tables of README.md and doc/datasheet.md, from the last `signoff run`
datasheet:
	$(PYTHON) benches/datasheet.py build/signoff/unaroll

# the whole sign-off, as CI runs it
signoff: setup
	signoff run signoff/unaroll.toml

clean:
	rm -rf build meas/build model/build
