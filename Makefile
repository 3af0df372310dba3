# gablogpixel build and check targets

IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff
MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the Python that has KLayout's module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

RTL      := $(wildcard rtl/*.sv)
RTL_TOPS := coefgen decim_pixel pixel_logic readout_column
CONFIG   := signoff/pixel.toml
CORE     := signoff/core.toml
CONFIGS  := $(CONFIG) $(CORE) signoff/crossing.toml
OSR      ?= 1024

.PHONY: build cosim rtl-check gds layout pytest typ corners model sweep decim signoff plots test clean

build: cosim rtl-check gds

# d_cosim model of the decimator for the pixel testbench
cosim: build/decim_cosim.vvp

build/decim_cosim.vvp: benches/decim_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s decim_cosim -o $@ benches/decim_cosim.sv $(RTL)

# synthesis without latches, and an Icarus compile
rtl-check:
	@mkdir -p build; rm -rf build/signoff/pixel.sim.model
	@for top in $(RTL_TOPS); do \
	  echo "yosys: $$top"; \
	  $(YOSYS) -q -l build/synth_$$top.log \
	    -p "read_slang --top $$top $(RTL); synth -top $$top; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*" \
	    || exit 1; \
	done
	$(IVERILOG) -g2012 -Wall -o build/rtl_check.vvp $(RTL)

# the modulator core's layout, drawn by Magic into build/layout
gds: build/layout/modulator.gds

# capm.10, which neither sign-off deck checks, on every drawn cell
build/layout/modulator.gds: $(wildcard layout/*.tcl) layout/capm_rule.py
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/capm_rule.py $(foreach cell,integrator ota comparator fbsw modulator,build/layout/$(cell).gds)

# the core's DRC, LVS, extraction and its own benches
layout: gds
	$(SIGNOFF) run $(CORE)

# measurement scripts
pytest:
	$(PYTHON) -m pytest -q tests

# the whole pixel at the typical corner, without the mismatch samples
typ: cosim gds
	$(SIGNOFF) sim $(CONFIG) pixel --corner tt --samples 0

# every bench at every corner, with the mismatch samples
corners: cosim gds
	$(SIGNOFF) run $(CONFIG) --only spec

# the real-number model alone at tt, at one rate (OSR=1024 or OSR=256)
# signoff sim fails on any missed row, pending ones too, so the run's own figure decides.
model: gds
	@mkdir -p build; rm -rf build/signoff/pixel.sim.model
	-MODEL_OSR=$(OSR) $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 | tee build/model.log
	@grep -q '^psnr$(OSR)_db = ' build/signoff/pixel.sim.model/spec/model/tt/command.log || { echo "model: no peak SNR at OSR $(OSR)"; exit 1; }

# long linearity and noise records from the model at tt, kept in build/sweep
sweep: gds
	rm -rf build/sweep
	-MODEL_RECORD=sweep $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 | tee build/sweep.log
	@test -s build/sweep/dead_zones.txt || { echo "sweep: the records are incomplete"; exit 1; }

# the decimator's bench, reset test and column readout, then its OpenROAD flow
decim:
	bash tb/decim.sh
	bash flow/run.sh

# the sign-off of every configuration: passes on SIGNOFF PASS or SIGNOFF OPEN, with the open rows printed
signoff: build
	@mkdir -p build; rm -rf build/signoff/pixel.sim.model
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff.$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: sign-off verdict is not PASS or OPEN"; status=1; }; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# datasheet plots and the layout picture from the last sign-off run
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -c 'import klayout.lay' 2>/dev/null || $(PYTHON) -m pip install -q klayout
	$(PYTHON) doc/plots.py build/signoff/pixel
	$(PYTHON) doc/core_layout.py build/layout/modulator.gds doc/core_layout.png

test: build pytest signoff

clean:
	rm -rf build/decim_cosim.vvp build/rtl_check.vvp $(RTL_TOPS:%=build/synth_%.log) build/signoff.*.log build/layout
