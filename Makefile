PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all setup build test loop logic logic_synth noise_plot signoff clean

all: build

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

LOGIC_RTL := rtl/synchroniser.sv rtl/band_counter.sv rtl/reference_watchdog.sv rtl/tracking_loop.sv rtl/lacetank_logic.sv

build: setup $(BUILD)/logic/loop_cosim.vvp $(BUILD)/logic/logic_cosim.vvp

$(BUILD)/logic/loop_cosim.vvp: rtl/tracking_loop.sv benches/cosim/loop_cosim.sv benches/cosim/build.sh
	sh benches/cosim/build.sh $(BUILD)/logic

$(BUILD)/logic/logic_cosim.vvp: $(LOGIC_RTL) benches/cosim/logic_cosim.sv benches/cosim/build_logic.sh
	sh benches/cosim/build_logic.sh $(BUILD)/logic

test: build
	$(PYTHON) -m pytest -q

loop: build
	LACETANK_CORNER=$(CORNER) $(PYTHON) benches/loop.py

logic: build
	LACETANK_RUN_DIR=$(BUILD)/runs/logic $(PYTHON) benches/logic.py

# abc hangs with a long TMPDIR, so yosys gets a short one of its own
logic_synth: $(LOGIC_RTL)
	mkdir -p /tmp/lacetank_yosys $(BUILD)/logic
	TMPDIR=/tmp/lacetank_yosys yosys -q -l $(BUILD)/logic/synth.log -p "read_slang $(LOGIC_RTL) --top lacetank_logic; \
		synth -top lacetank_logic; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH*; stat"

# MODEL_LOG is the printed output of a model bench run, for example its command.log
noise_plot: setup
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(PYTHON) model/plot_noise.py $(MODEL_LOG) doc/plots/phase_noise_$(CORNER).png

signoff: build
	signoff run signoff/lacetank.toml

clean:
	rm -rf $(BUILD)
