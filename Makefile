# ----------------------------------------------------------------------------
# Makefile  build, benches and tests of the Torvel stage
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/torvel.toml
RTL        := rtl/stim_seq.sv rtl/stim_seq_cosim.sv
BUILD      := build

.PHONY: all rtl layout views pulse pulse-codes crossings mismatch-schematic curves tables test signoff clean

all: rtl layout

# ----------------------------------------------------------------------------
# Sequencer for d_cosim, and alone for the reset bench
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/stim_seq_cosim.vvp $(BUILD)/rtl/reset_seq.vvp

$(BUILD)/rtl/stim_seq_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s stim_seq_cosim -o $@ $(RTL)

# The sequencer alone, reset in GAP, whose outputs the reset bench replays
$(BUILD)/rtl/reset_seq.vvp: rtl/stim_seq.sv benches/reset_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s reset_seq -o $@ $^

# ----------------------------------------------------------------------------
# Drawn blocks: GDS of hbridge, lvlshift, rgc_sink, dac6 and discharge, and their views in doc/
# ----------------------------------------------------------------------------

# PYTHON_EXE must be a Python with the klayout module
layout:
	$(PYTHON_EXE) layout/core.py

views: layout
	$(PYTHON_EXE) layout/views.py

# ----------------------------------------------------------------------------
# Main job: one full-scale pulse at typical, with its plot
# ----------------------------------------------------------------------------

pulse: rtl layout
	signoff sim $(CONFIG) pulse --corner tt --out $(BUILD)/pulse
	$(PYTHON) benches/plot_pulse.py $(BUILD)/pulse doc/pulse_tt.png

# ----------------------------------------------------------------------------
# Pulse at codes 1, 32 and 63, typical
# ----------------------------------------------------------------------------

PULSE_CODES := 1 32 63

pulse-codes: $(foreach code,$(PULSE_CODES),$(BUILD)/pulse_codes/code$(code).log)
	cat $^ > $(BUILD)/pulse_codes.txt

# The rows of a full-scale pulse are missed at the lower codes, so the exit
# status of a run is not used; a run counts once it has printed its figures.
$(BUILD)/pulse_codes/code%.log: rtl layout
	mkdir -p $(@D)
	-signoff sim $(CONFIG) pulse --corner tt --at amp=$* --out $(BUILD)/pulse_codes/code$* > $@.part 2>&1
	grep -q 'peak_ma=' $@.part
	mv $@.part $@

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

# Each run is a target of its own, so make -j3 runs three at once. A run that
# fails is recorded with its log, and the target fails once all have run.
CROSSINGS        := signoff/crossings/torvel_crossings.toml
CROSSING_CORNERS := ss_cold_3v6 ff_hot_3v0 ff_rc_high ss_rc_low ss_hot ff_cold \
                    sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := codes compliance rout loop
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench)_$(corner).log))
CROSSING_PULSES  := $(foreach corner,tt_3v0 ss_cold_3v0 ff_hot_3v0,$(BUILD)/crossings/pulse1k8_$(corner).log)

crossings: $(CROSSING_RUNS) $(CROSSING_PULSES)
	cat $^ > $(BUILD)/crossings.txt
	! grep -l '^FAILED' $^

# compliance and rout are held at VDDH 3.0 V, as their rows are
$(BUILD)/crossings/%.log: $(BUILD)/rtl/stim_seq_cosim.vvp | layout
	mkdir -p $(@D)
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	at=$$(case $$bench in compliance|rout) echo "--at vdd=3.0";; esac); \
	{ signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $$at --out $(BUILD)/crossings/$* \
	  || echo "FAILED signoff sim $$bench --corner $$corner $$at"; } > $@ 2>&1

# full-scale pulse into 1.8 kOhm at VDDH 3.0 V, where SNK steps most at a handover
$(BUILD)/crossings/pulse1k8_%.log: $(BUILD)/rtl/stim_seq_cosim.vvp | layout
	mkdir -p $(@D)
	{ signoff sim $(CROSSINGS) pulse --corner $* --at rl=1800 --out $(BUILD)/crossings/pulse1k8_$* \
	  || echo "FAILED signoff sim pulse --corner $* --at rl=1800"; } > $@ 2>&1

# ----------------------------------------------------------------------------
# Mismatch of the code sweep with dac6 as a schematic, outside CI
# ----------------------------------------------------------------------------

# The same 30 samples at tt as the row fs_current_mismatch, with dac6 and
# discharge simulated from their schematics and estimated wire loads, against
# which the drawn DAC's spread is compared (design notes, section 1)
mismatch-schematic: rtl layout
	signoff sim signoff/schematic/torvel_schematic.toml codes --corner tt --samples 30 \
	  --out $(BUILD)/mismatch_schematic > $(BUILD)/mismatch_schematic.txt 2>&1 || { tail -n 20 $(BUILD)/mismatch_schematic.txt; exit 1; }
	tail -n 8 $(BUILD)/mismatch_schematic.txt

# ----------------------------------------------------------------------------
# Curves and results tables of the datasheet, outside CI
# ----------------------------------------------------------------------------

# make -j2 curves runs two benches at once, each on one core. Each run records
# the commit it was made from, which its plot names; a run is kept until make
# clean. The loop row asks for -20 C and 85 C, so its curve is held at 27 C.
CURVES        := codes load zout loop psrr supply
CURVE_RUNS    := $(foreach bench,$(CURVES),$(BUILD)/curves/$(bench).log)
CURVE_PLOTS   := $(foreach bench,$(CURVES),doc/curve_$(bench).png)
CURVE_AT_loop := --at temp=27

# The runs are named here, so make never takes them as intermediate files
# that a newer plot could skip.
curves: $(CURVE_RUNS) $(CURVE_PLOTS)

doc/curve_%.png: $(BUILD)/curves/%.log benches/curves.py
	$(PYTHON) benches/curves.py $* $(BUILD)/curves/$* $@ --run "$$(head -n 1 $<)"

$(BUILD)/curves/%.log: benches/%.sp | rtl layout
	mkdir -p $(@D)
	echo "tt, commit $$(git describe --always --dirty --abbrev=7)" > $@.part
	signoff sim $(CONFIG) $* --corner tt --samples 0 $(CURVE_AT_$*) -j 1 --out $(BUILD)/curves/$* >> $@.part 2>&1 \
	  || { tail -n 20 $@.part; exit 1; }
	mv $@.part $@

# The results tables of the datasheet and the README, from one run's values:
# make tables VALUES=build/signoff/torvel/spec/values.csv RUN="..." COMMIT=...
VALUES ?= $(BUILD)/signoff/torvel/spec/values.csv

tables:
	test -n "$(RUN)" && test -n "$(COMMIT)"
	$(PYTHON) doc/tables.py $(VALUES) --run "$(RUN)" --commit $(COMMIT) --readme README.md

# ----------------------------------------------------------------------------
# Records of the real-number model, outside CI
# ----------------------------------------------------------------------------

.PHONY: model-codes model-train

# The model takes its parameters from the model bench at typical, and each
# record its transistor reference from a bench at typical.
RECORDS    := $(BUILD)/model_records
PARAMETERS := $(RECORDS)/model/spec/model/tt/model_parameters.txt
CODES_RUN  := $(RECORDS)/codes/spec/codes/tt
PULSE_RUN  := $(RECORDS)/pulse/spec/pulse/tt

$(RECORDS)/%.log: $(BUILD)/rtl/stim_seq_cosim.vvp | layout
	mkdir -p $(@D)
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out $(RECORDS)/$* > $@.part 2>&1
	mv $@.part $@

model-codes: $(RECORDS)/model.log $(RECORDS)/codes.log
	$(PYTHON) model/records.py codes --parameters $(PARAMETERS) --codes $(CODES_RUN)/codes.dat \
	  --log $(CODES_RUN)/run.log --out $(RECORDS)/model_codes > $(RECORDS)/model_codes.txt
	cat $(RECORDS)/model_codes.txt

model-train: $(RECORDS)/model.log $(RECORDS)/pulse.log
	$(PYTHON) model/records.py train --parameters $(PARAMETERS) --pulse $(PULSE_RUN)/pulse.dat \
	  --out $(RECORDS)/model_train > $(RECORDS)/model_train.txt
	cat $(RECORDS)/model_train.txt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Sequencer's own benches and its OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: seq seq-reset flow flow-view

FLOW_RUN := $(BUILD)/flow
FLOW_PNG := $(FLOW_RUN)/reports/sky130hd/stim_seq/base/final_routing.webp.png

seq:
	mkdir -p $(BUILD)/seq
	SIGNOFF_DIR=$(BUILD)/seq bash tests/rtl/icarus_run.sh seq_tb failures,checks \
	    rtl/stim_seq.sv model/stim_core_rn.sv tests/rtl/seq_tb.sv

seq-reset:
	mkdir -p $(BUILD)/seq_reset
	SIGNOFF_DIR=$(BUILD)/seq_reset bash tests/rtl/icarus_run.sh seq_reset_tb unknown_outputs \
	    rtl/stim_seq.sv tests/rtl/seq_reset_tb.sv

flow:
	bash flow/run.sh $(FLOW_RUN)

$(FLOW_PNG): rtl/stim_seq.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/sta.tcl
	bash flow/run.sh $(FLOW_RUN)

flow-view: $(FLOW_PNG)
	$(PYTHON) flow/view.py $(FLOW_PNG) doc/flow_stim_seq.png
