# Unaroll: 16 Gb/s NRZ receiver slice on ASAP7.
#   make lane    the typical lane: PRBS7 through the 16 dB channel, its eye, latency and energy
#   make test    the tests: meas/ and model/ unit tests (ctest), the project's own checks, and the logic's
#                lint, reset test and unit tests
#   make datasheet  doc/datasheet.md and README.md's results, from the last sign-off run's report
#   make regs    the register block and its map, from rtl/regs.rdl
#   make model   the C++ model around the Verilated logic (model/build/unaroll_model)
#   make logic-bench  the logic's bench: the Verilated logic in closed loop with the model's lane
#   make crossed  each block's shortest bench at the crossed corners, outside CI (doc/crossed-corners.md)
# Each does its own set-up on a fresh machine (Python packages, the meas/ and model/ builds).

PYTHON  ?= python3
CORNER  ?= tt
STAMP   := build/.setup
MEAS    := meas/build/unaroll_meas
MODEL   := model/build/unaroll_model

.PHONY: all lane blocks crossed test setup meas ctest checks plots eye datasheet clean signoff
.PHONY: regs regs-build regs-check lint rtl-reset rtl-unit model model-test bench-model model-plots logic-bench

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

# the typical lane (one bench, one corner), in build/lane-$(CORNER); it trains the logic on its model first
lane: setup model
	$(PYTHON) benches/unaroll.py lane --corner $(CORNER) --dir build/lane-$(CORNER)

# every block at one corner, in build/blocks-$(CORNER)
blocks: setup
	$(PYTHON) benches/unaroll.py blocks --corner $(CORNER) --dir build/blocks-$(CORNER)

# each block's shortest bench at the corners that cross the locked ones (benches/crossed.py), in build/crossed;
# a recorded study outside CI, CROSSED_JOBS ngspice runs at a time (at most 2 on a shared machine)
CROSSED_JOBS ?= 2
crossed: $(STAMP)
	$(PYTHON) benches/crossed.py --jobs $(CROSSED_JOBS) --dir build/crossed

ctest: meas
	ctest --test-dir meas/build --output-on-failure

# the project's own checks: junction geometry on every transistor, decision-net wire loads (design review
# R7), the demux's capture edges (R2), the mux-latch's hold at tt (R1), the channel's ladder against its
# generator, the PRBS generators' properties, the datasheet generator on a hand-written sample run, the
# waveform reader on hand-made waveforms
checks: setup
	$(PYTHON) benches/junction.py
	$(PYTHON) benches/wirecheck.py
	$(PYTHON) benches/demux_edges.py
	$(PYTHON) benches/mux_hold.py --corner tt --dir build/mux_hold-tt
	$(PYTHON) benches/fit_channel.py --check
	$(PYTHON) benches/prbs.py check
	$(PYTHON) tests/test_datasheet.py
	$(PYTHON) tests/test_waveform.py

test: ctest model-test checks regs-check lint rtl-reset rtl-unit

# --- logic (rtl/) ---
RDL_TOOLS := build/.rdl-tools
REGBLOCK  := --cpuif apb4-flat --default-reset arst_n --err-if-bad-addr --err-if-bad-rw
REGS_NOTE := Generated from rtl/regs.rdl by make regs

$(RDL_TOOLS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# the register block (peakrdl-regblock) and the register map (peakrdl-markdown), in build/regs
regs-build: $(RDL_TOOLS)
	rm -rf build/regs && mkdir -p build/regs/raw
	$(PYTHON) -m peakrdl regblock rtl/regs.rdl -o build/regs/raw $(REGBLOCK)
	$(PYTHON) -m peakrdl markdown rtl/regs.rdl -o build/regs/raw/registers.md
	for f in unaroll_regs.sv unaroll_regs_pkg.sv; do \
	  { echo '// $(REGS_NOTE) (peakrdl regblock $(REGBLOCK)); do not edit.'; cat build/regs/raw/$$f; } > build/regs/$$f; \
	done
	{ echo '<!-- $(REGS_NOTE) (peakrdl markdown); do not edit. -->'; echo; echo '# Unaroll logic registers'; \
	  echo; cat build/regs/raw/registers.md; } > build/regs/registers.md

regs: regs-build
	cp build/regs/unaroll_regs.sv build/regs/unaroll_regs_pkg.sv rtl/
	cp build/regs/registers.md doc/registers.md

# the logic's sources; the register block's package first
RTL_REGS  := rtl/unaroll_regs_pkg.sv rtl/unaroll_regs.sv rtl/registers.sv
RTL_OWN   := rtl/reset_sync.sv rtl/word_capture.sv rtl/trim_search.sv rtl/lms_adapt.sv rtl/sequencer.sv \
             rtl/prbs_checker.sv rtl/unaroll_logic.sv
VERILATOR ?= verilator
IVERILOG  ?= iverilog
YOSYS     ?= yosys

# Verilator lint, every warning on; the waivers (rtl/lint.vlt) cover the generated register block only
lint:
	$(VERILATOR) --lint-only -Wall rtl/lint.vlt $(RTL_REGS) $(RTL_OWN) --top-module unaroll_logic

# Icarus 13 cannot read the generated register block's unpacked structs, so Yosys (read_slang) writes the
# block and its wrapper as plain Verilog for Icarus; the hand-written modules are simulated as written.
# Icarus notes that an always_comb reading constant bit selects is sensitive to the whole vector (a
# "sorry" that changes no result); any other message fails the build.
ICARUS_NOTE := sorry: constant selects in always_\* processes are not fully supported
define icarus
	@mkdir -p $(dir $(1))
	$(IVERILOG) -g2012 -o $(1) -s $(2) $(3) 2> $(1).log || { cat $(1).log; exit 1; }
	@! grep -v "$(ICARUS_NOTE)" $(1).log
	vvp -n $(1)
endef

build/rtl/registers.v: $(RTL_REGS)
	@mkdir -p build/rtl
	$(YOSYS) -q -p "read_slang $(RTL_REGS) --top registers; proc; opt_clean; write_verilog -noattr $@"

# reset test: no unknown output after reset, clock running and stopped
rtl-reset: build/rtl/registers.v
	$(call icarus,build/rtl-reset/reset.vvp,reset_tb,build/rtl/registers.v $(RTL_OWN) tb/reset/reset_tb.sv)

# unit tests (tb/unit)
rtl-unit: build/rtl/registers.v
	$(call icarus,build/rtl-unit/prbs.vvp,prbs_tb,rtl/prbs_checker.sv tb/unit/prbs_tb.sv)
	$(call icarus,build/rtl-unit/lms_adapt.vvp,lms_adapt_tb,rtl/lms_adapt.sv tb/unit/lms_adapt_tb.sv)
	$(call icarus,build/rtl-unit/training.vvp,training_tb,build/rtl/registers.v $(RTL_OWN) tb/unit/training_tb.sv)

# the model, with the logic Verilated from rtl/ and its register header from rtl/regs.rdl
model: setup $(RDL_TOOLS) $(MODEL)
$(MODEL): $(wildcard model/src/*) $(wildcard model/tests/*) model/CMakeLists.txt $(wildcard rtl/*.sv) rtl/regs.rdl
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

# the model's sweep over the CTLE codes on FITS, in build/model-$(CORNER), and its bathtub and training
# trace plots in doc/plots
model-plots: model
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/model-$(CORNER)
	$(MODEL) sweep $(FITS) --trace build/model-$(CORNER)/trace.txt --bathtub build/model-$(CORNER)/bathtub.txt \
	  > build/model-$(CORNER)/figures.txt
	$(PYTHON) benches/plot_model.py --bathtub build/model-$(CORNER)/bathtub.txt \
	  --trace build/model-$(CORNER)/trace.txt --label "$(CORNER), $(FITS)" \
	  --out-bathtub doc/plots/model_bathtub_$(CORNER).png --out-trace doc/plots/model_training_$(CORNER).png

# the logic bench (tb/logic): built from source with the model's libraries and the logic Verilated from
# rtl/, then run on the fit files in tests/cases; it prints one line a scenario, then failures, scenarios and
# register_cycles. A build folder configured from another copy of the project is made again.
LOGIC_BENCH := build/logic-bench
logic-bench: $(RDL_TOOLS)
	@if [ -f $(LOGIC_BENCH)/CMakeCache.txt ] && \
	  ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/tb/logic" $(LOGIC_BENCH)/CMakeCache.txt; then \
	  rm -rf $(LOGIC_BENCH); fi
	@cmake -S tb/logic -B $(LOGIC_BENCH) -DCMAKE_BUILD_TYPE=Release > /dev/null
	@cmake --build $(LOGIC_BENCH) -j2 --target logic_bench > $(LOGIC_BENCH)/build.log 2>&1 || \
	  { cat $(LOGIC_BENCH)/build.log >&2; exit 1; }
	$(LOGIC_BENCH)/logic_bench

# the committed register block and map are what rtl/regs.rdl gives
regs-check: regs-build
	diff -u rtl/unaroll_regs.sv build/regs/unaroll_regs.sv
	diff -u rtl/unaroll_regs_pkg.sv build/regs/unaroll_regs_pkg.sv
	diff -u doc/registers.md build/regs/registers.md

# plots for the docs (needs matplotlib); the eye plot reads the lane run of `make lane`
plots: setup
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/plot_channel.py

eye: setup
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/plot_lane.py build/lane-$(CORNER)/lane --out doc/plots/lane_eye_$(CORNER).png

# doc/datasheet.md and the results table of README.md, from the report of the last `signoff run`
datasheet:
	$(PYTHON) benches/datasheet.py build/signoff/unaroll

# the whole sign-off, as CI runs it
signoff: setup
	signoff run signoff/unaroll.toml

clean:
	rm -rf build meas/build model/build
