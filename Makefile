# rintile build, tests and sign-off

SHELL := /bin/bash
BUILD := build
MEAS_BUILD := $(BUILD)/meas
RTMEAS := $(BUILD)/bin/rtmeas
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := $(BUILD)/venv
PLOT_PYTHON := $(VENV)/bin/python

.PHONY: all deps meas model test check fingers ties lock vco layout extracted layout-plots plots plots-from-run flow power-blocks ring-stop loop-steps plant loop-behavioural cpu-table clean

all: meas

# TOOLS FROM THE DISTRIBUTION
deps:
	@command -v cmake >/dev/null && command -v g++ >/dev/null && command -v verilator >/dev/null && \
	  command -v iverilog >/dev/null || \
	  { apt-get update && apt-get install -y --no-install-recommends cmake g++ make verilator iverilog; }
	@command -v ngspice >/dev/null || { echo "ngspice is needed (ngspice 45 with OSDI)" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "the signoff command is needed" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "Magic is needed for the layout" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT must hold ihp-sg13g2" >&2; exit 1; }

# MEASUREMENTS
meas: deps
	cmake -S meas -B $(MEAS_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(MEAS_BUILD) -j4

# LOOP MODEL AND LOGIC BENCH
model: meas
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j4

test: meas model
	ctest --test-dir $(MEAS_BUILD) --output-on-failure
	ctest --test-dir $(BUILD)/model --output-on-failure

# SIGN-OFF
# The configurations run side by side, each into its own log, which is printed once it ends.
check: test extracted fingers ties
	@pids=(); for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/check-$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; for config in $(CONFIGS); do \
	  wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	  cat $(BUILD)/check-$$(basename $$config .toml).log; \
	done; exit $$status

# CPU RECORD
# ngspice CPU by bench and corner, and each command's wall time, from the last sign-off runs.
cpu-table:
	python3 scripts/cpu_table.py $(foreach config,$(CONFIGS),$(BUILD)/signoff/$(basename $(notdir $(config))))

# LAYOUT
# Each script draws one block from the kit's device generators and writes its GDS in the
# current folder.
LAYOUT := $(BUILD)/layout
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT)/ring.gds $(LAYOUT)/vcobias.gds

$(LAYOUT)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null
	test -s $@

# Magic's extraction through the sign-off command, then one instance with m for each group of
# parallel fingers or legs, which the benches simulate.
extracted: layout
	rm -f $(BUILD)/extracted/ring.spice $(BUILD)/extracted/vcobias.spice
	signoff extract layout/extract.toml ring vcobias
	mkdir -p $(BUILD)/merged
	python3 scripts/merge_parallel.py $(BUILD)/extracted/ring.spice $(BUILD)/merged/ring.spice
	python3 scripts/merge_parallel.py $(BUILD)/extracted/vcobias.spice $(BUILD)/merged/vcobias.spice

# FINGER WIDTH
# Every MOSFET finger of the schematics and of both extracted netlists is held to 10 um. The
# schematics without a MOSFET are named, so a device added to one of them is still checked.
PASSIVE_CIRCUITS := circuits/lpf.sp circuits/rintile_analog.sp
fingers: extracted
	python3 tests/finger_width.py $(filter-out $(PASSIVE_CIRCUITS),$(wildcard circuits/*.sp)) \
	  $(addprefix --passive ,$(PASSIVE_CIRCUITS)) \
	  $(BUILD)/merged/ring.spice $(BUILD)/merged/vcobias.spice \
	  $(BUILD)/extracted/ring.spice $(BUILD)/extracted/vcobias.spice

# TIE REACH
# Every part of every diffusion in both drawn blocks lies within 20 um of a tie of its own well
# (the kit's LU.a and LU.b), measured part by part by KLayout's Python module.
ties: layout
	$(KLAYOUT_PYTHON) tests/tie_reach.py $(LAYOUT)/ring.gds $(LAYOUT)/vcobias.gds

# MAIN JOB
lock: meas model extracted
	signoff sim signoff/rintile.toml loop --corner tt

vco: meas extracted
	signoff sim signoff/rintile.toml vco --corner tt

# The settling run at tt, with ring, vcobias and divider behavioural and the block runs that fit them.
# The step runs' rows are not measured without the transistor loops, so signoff sim ends with an
# error and the target is judged by the lock and lock_settling rows alone.
loop-behavioural: meas model extracted
	LOOP_SETTLE_ONLY=1 signoff sim signoff/rintile.toml loop --corner tt --out $(BUILD)/signoff/loop_behavioural \
		> $(BUILD)/loop_behavioural.txt 2>&1 || true
	cat $(BUILD)/loop_behavioural.txt
	grep -q '^row lock, met' $(BUILD)/loop_behavioural.txt
	grep -q '^row lock_settling, met' $(BUILD)/loop_behavioural.txt

# PLOTS
$(PLOT_PYTHON):
	python3 -m venv $(VENV)
	$(PLOT_PYTHON) -m pip install --quiet matplotlib

plots: meas model extracted $(PLOT_PYTHON)
	signoff sim signoff/rintile.toml vco --corner tt
	signoff sim signoff/rintile.toml loop --corner tt
	signoff sim signoff/rintile.toml model --corner tt
	$(PLOT_PYTHON) scripts/plot_tuning.py $(BUILD)/signoff/rintile.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png
	$(PLOT_PYTHON) scripts/plot_lock.py $(BUILD)/signoff/rintile.sim.loop/spec/loop/tt/loop_phase.csv \
	  $(BUILD)/signoff/rintile.sim.loop/spec/loop/tt/model_phase.csv doc/plots/lock_tt.png
	$(PLOT_PYTHON) scripts/plot_phase_noise.py $(BUILD)/signoff/rintile.sim.model/spec/model/tt/phase_noise.csv \
	  doc/plots/phase_noise_tt.png

# The same plots from the tt runs of a whole sign-off run, `signoff run signoff/rintile.toml`.
PLOT_RUN ?= $(BUILD)/signoff/rintile/spec
plots-from-run: $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plot_tuning.py $(PLOT_RUN)/vco/tt/tuning.csv doc/plots/tuning_tt.png
	$(PLOT_PYTHON) scripts/plot_lock.py $(PLOT_RUN)/loop/tt/loop_phase.csv $(PLOT_RUN)/loop/tt/model_phase.csv \
	  doc/plots/lock_tt.png
	$(PLOT_PYTHON) scripts/plot_phase_noise.py $(PLOT_RUN)/model/tt/phase_noise.csv doc/plots/phase_noise_tt.png

# The drawn cells in the kit's layer colours, by KLayout's Python module.
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),python3)
layout-plots: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT)/ring.gds doc/plots/layout_ring.png 1400
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT)/vcobias.gds doc/plots/layout_vcobias.png 700

# The controller's OpenROAD flow on one thread in build/flow, and its routed layout.
flow:
	NUM_CORES=1 bash flow/run.sh
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(BUILD)/flow/results/ihp-sg13g2/rintile_ctrl/base/6_final.gds \
	  doc/plots/layout_ctrl.png 800

# Supply power of each analog block in the loop's run started in lock.
POWER_CORNER ?= tt
power-blocks: meas model extracted
	signoff sim signoff/rintile.toml loop --corner $(POWER_CORNER)
	bash benches/power_blocks.sh $(BUILD)/signoff/rintile.sim.loop/spec/loop/$(POWER_CORNER) $(BUILD)/power_blocks/$(POWER_CORNER)

# The ring-stop bench on the extracted ring and vcobias, two corners at a time. Its configuration
# adds the bench to signoff/rintile.toml from outside signoff/, which keeps it out of CI.
RING_STOP_CORNERS ?= tt ss_hot ff_cold
ring-stop: meas extracted
	signoff sim benches/ring_stop.toml ring_stop -j 2 --corner $$(echo $(RING_STOP_CORNERS) | tr ' ' ',')

# The loop's time steps at ss_hot, from the transistor runs' ngspice statistics.
loop-steps: meas model extracted
	signoff sim signoff/rintile.toml loop --corner ss_hot
	grep -H -i "timepoints\|iterations\|cpu time" $(BUILD)/signoff/rintile.sim.loop/spec/loop/ss_hot/loop_*.log

# The plant of the logic bench, from the model bench at tt.
plant: meas model extracted
	bash model/make_plant.sh

clean:
	rm -rf $(BUILD)
