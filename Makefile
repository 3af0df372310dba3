# gablogpixel build and check targets

IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

RTL      := $(wildcard rtl/*.sv)
RTL_TOPS := coefgen decim_pixel
CONFIG   := signoff/pixel.toml

.PHONY: build cosim rtl-check pytest typ corners signoff test clean

build: cosim rtl-check

# d_cosim model of the decimator for the pixel testbench
cosim: build/decim_cosim.vvp

build/decim_cosim.vvp: benches/decim_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s decim_cosim -o $@ benches/decim_cosim.sv $(RTL)

# synthesis without latches, and an Icarus compile
rtl-check:
	@mkdir -p build
	@for top in $(RTL_TOPS); do \
	  echo "yosys: $$top"; \
	  $(YOSYS) -q -l build/synth_$$top.log \
	    -p "read_slang $(RTL); synth -top $$top; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*" \
	    || exit 1; \
	done
	$(IVERILOG) -g2012 -Wall -o build/rtl_check.vvp $(RTL)

# measurement scripts
pytest:
	$(PYTHON) -m pytest -q tests

# the whole pixel at the typical corner, without the mismatch samples
typ: cosim
	$(SIGNOFF) sim $(CONFIG) pixel --corner tt --samples 0

# every bench at every corner, with the mismatch samples
corners: cosim
	$(SIGNOFF) run $(CONFIG) --only spec

# the sign-off: passes on SIGNOFF PASS or SIGNOFF OPEN, with the open rows printed
signoff: build
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@echo "---- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off verdict is not PASS or OPEN"; exit 1; }

test: build pytest signoff

clean:
	rm -rf build/decim_cosim.vvp build/rtl_check.vvp $(RTL_TOPS:%=build/synth_%.log) build/signoff.log
