PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all setup build test loop signoff clean

all: build

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

build: setup $(BUILD)/logic/loop_cosim.vvp

$(BUILD)/logic/loop_cosim.vvp: rtl/tracking_loop.sv benches/cosim/loop_cosim.sv benches/cosim/build.sh
	sh benches/cosim/build.sh $(BUILD)/logic

test: build
	$(PYTHON) -m pytest -q

loop: build
	LACETANK_CORNER=$(CORNER) $(PYTHON) benches/loop.py

signoff: build
	signoff run signoff/lacetank.toml

clean:
	rm -rf $(BUILD)
