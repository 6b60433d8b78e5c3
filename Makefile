# rintile build, tests and sign-off

BUILD := build
MEAS_BUILD := $(BUILD)/meas
RTMEAS := $(BUILD)/bin/rtmeas
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := $(BUILD)/venv
PLOT_PYTHON := $(VENV)/bin/python

.PHONY: all deps meas model test check lock vco plots loop-steps plant loop-behavioural clean

all: meas

# TOOLS FROM THE DISTRIBUTION
deps:
	@command -v cmake >/dev/null && command -v g++ >/dev/null && command -v verilator >/dev/null && \
	  command -v iverilog >/dev/null || \
	  { apt-get update && apt-get install -y --no-install-recommends cmake g++ make verilator iverilog; }
	@command -v ngspice >/dev/null || { echo "ngspice is needed (ngspice 45 with OSDI)" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "the signoff command is needed" >&2; exit 1; }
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
check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# MAIN JOB
lock: meas model
	signoff sim signoff/rintile.toml loop --corner tt

vco: meas
	signoff sim signoff/rintile.toml vco --corner tt

loop-behavioural: deps
	cd benches && ngspice -b loop_behavioural.sp

# PLOTS
$(PLOT_PYTHON):
	python3 -m venv $(VENV)
	$(PLOT_PYTHON) -m pip install --quiet matplotlib

plots: meas model $(PLOT_PYTHON)
	signoff sim signoff/rintile.toml vco --corner tt
	signoff sim signoff/rintile.toml loop --corner tt
	signoff sim signoff/rintile.toml model --corner tt
	$(PLOT_PYTHON) scripts/plot_tuning.py $(BUILD)/signoff/rintile.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png
	$(PLOT_PYTHON) scripts/plot_lock.py $(BUILD)/signoff/rintile.sim.loop/spec/loop/tt/loop_phase.csv \
	  $(BUILD)/signoff/rintile.sim.loop/spec/loop/tt/model_phase.csv doc/plots/lock_tt.png
	$(PLOT_PYTHON) scripts/plot_phase_noise.py $(BUILD)/signoff/rintile.sim.model/spec/model/tt/phase_noise.csv \
	  doc/plots/phase_noise_tt.png

# The loop's time steps at ss_hot, from the transistor runs' ngspice statistics.
loop-steps: meas model
	signoff sim signoff/rintile.toml loop --corner ss_hot
	grep -H -i "timepoints\|iterations\|cpu time" $(BUILD)/signoff/rintile.sim.loop/spec/loop/ss_hot/loop_*.log

# The plant of the logic bench, from the model bench at tt.
plant: meas model
	bash model/make_plant.sh

clean:
	rm -rf $(BUILD)
