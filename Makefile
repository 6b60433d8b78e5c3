# rintile build, tests and sign-off

BUILD := build
MEAS_BUILD := $(BUILD)/meas
RTMEAS := $(BUILD)/bin/rtmeas
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := $(BUILD)/venv
PLOT_PYTHON := $(VENV)/bin/python

.PHONY: all deps meas test check lock vco plots loop-behavioural ring-stop clean

all: meas

# TOOLS FROM THE DISTRIBUTION
deps:
	@command -v cmake >/dev/null && command -v g++ >/dev/null || \
	  { apt-get update && apt-get install -y --no-install-recommends cmake g++ make; }
	@command -v ngspice >/dev/null || { echo "ngspice is needed (ngspice 45 with OSDI)" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "the signoff command is needed" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT must hold ihp-sg13g2" >&2; exit 1; }

# MEASUREMENTS
meas: deps
	cmake -S meas -B $(MEAS_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(MEAS_BUILD) -j4

test: meas
	ctest --test-dir $(MEAS_BUILD) --output-on-failure

# SIGN-OFF
check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# MAIN JOB
lock: meas
	signoff sim signoff/rintile.toml loop --corner tt

vco: meas
	signoff sim signoff/rintile.toml vco --corner tt

loop-behavioural: deps
	cd benches && ngspice -b loop_behavioural.sp

# PLOTS
$(PLOT_PYTHON):
	python3 -m venv $(VENV)
	$(PLOT_PYTHON) -m pip install --quiet matplotlib

plots: meas $(PLOT_PYTHON)
	signoff sim signoff/rintile.toml vco --corner tt
	signoff sim signoff/rintile.toml loop --corner tt
	$(PLOT_PYTHON) scripts/plot_tuning.py $(BUILD)/signoff/rintile.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png
	$(PLOT_PYTHON) scripts/plot_lock.py $(BUILD)/signoff/rintile.sim.loop/spec/loop/tt/lock.csv doc/plots/lock_tt.png

clean:
	rm -rf $(BUILD)
