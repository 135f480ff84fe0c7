# ----------------------------------------------------------------------------
# Makefile  build, benches and tests of the Torvel stage
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/torvel.toml
RTL        := rtl/stim_seq.sv rtl/stim_seq_cosim.sv
BUILD      := build

.PHONY: all rtl layout views pulse test signoff clean

all: rtl layout

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/stim_seq_cosim.vvp

$(BUILD)/rtl/stim_seq_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s stim_seq_cosim -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Drawn core: GDS of hbridge, lvlshift and rgc_sink, and their views in doc/
# ----------------------------------------------------------------------------

# PYTHON_EXE must be a Python with the klayout module
layout:
	$(PYTHON_EXE) layout/core.py

views: layout
	$(PYTHON_EXE) layout/views.py

# ----------------------------------------------------------------------------
# Main job: one full-scale pulse at typical, with its plot
# ----------------------------------------------------------------------------

pulse: rtl
	signoff sim $(CONFIG) pulse --corner tt --out $(BUILD)/pulse
	$(PYTHON) benches/plot_pulse.py $(BUILD)/pulse doc/pulse_tt.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
