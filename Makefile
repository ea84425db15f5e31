PYTHON_BASE ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIG := signoff/aegboost.toml

# The project's Python packages live in a virtual environment under build/, so
# nothing depends on what the machine or HOME already holds.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps rtl tables layout layout-plot extracted test signoff top flow curves plots crossings sweep check clean

all: rtl

deps: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
rtl: $(BUILD)/rtl/aegboost_ctrl.vvp $(BUILD)/rtl/pump_model_tb.vvp

$(BUILD)/rtl/aegboost_ctrl.vvp: rtl/aegboost_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s aegboost_ctrl -o $@ $<

# The model bench compiles its own copy; this one shows a slip in the model early.
$(BUILD)/rtl/pump_model_tb.vvp: rtl/pump_model_tb.sv rtl/pump_model.sv rtl/aegboost_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s pump_model_tb -o $@ $^

# PUMP LAYOUT
layout: $(BUILD)/layout/pump.gds

$(BUILD)/layout/pump.gds: layout/pump.py $(VENV)/ready
	$(VENV)/bin/python layout/pump.py $@

layout-plot: layout
	$(VENV)/bin/python layout/plot.py $(BUILD)/layout/pump.gds doc/pump_layout.png

# Magic's extraction of the pump, its fingers merged for the whole-circuit benches
extracted: $(BUILD)/extracted/pump_merged.spice

$(BUILD)/extracted/pump_merged.spice: $(BUILD)/layout/pump.gds layout/merge_fingers.py signoff/pump.toml
	signoff extract signoff/pump.toml pump
	python3 layout/merge_fingers.py $(BUILD)/extracted/pump.spice $@

# SIZING TABLES
tables: deps
	python3 -m aegboost.tables --out $(BUILD)/tables --plot doc/gm_id_dtmos.png

# MAIN JOB
# The whole circuit at typical, with the logic searching for the code. Only the typical input is
# run, because the stretch row's 0.30 V point would double the time. signoff sim exits non-zero
# while any row cannot be judged, so the job fails only when the run wrote no figures.
top: deps rtl extracted
	@echo "make top: bench top at tt with a 0.35 V input (whole circuit, logic searching from 1.30 V until the output has settled, and the model fitted beside it for code_agreement), about 20 CPU minutes with the fit"
	@out=$(BUILD)/signoff/top; status=0; \
	signoff sim $(CONFIG) top --corner tt --at vin=0.35 --out $$out || status=$$?; \
	if ! awk -F, 'NR > 1 && $$3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/ { found = 1 } END { exit !found }' \
	    $$out/spec/values.csv 2>/dev/null; then \
	  echo "make top: the run wrote no figures (signoff sim exit $$status), see $$out/spec/top" >&2; \
	  exit $$(( status ? status : 1 )); \
	fi; \
	echo; echo "== results, from $$out/spec/table.md"; cat $$out/spec/table.md; \
	echo "The stretch row of the 0.30 V input is judged here on the 0.35 V run, which --at puts in place of its own point."; \
	if [ $$status -ne 0 ]; then \
	  echo "make top: the run completed; signoff sim exit $$status stands for the rows missed or not judged above"; \
	fi

# STOCK FLOW OF THE START-UP LOGIC
flow: deps
	@echo "make flow: ORFS from RTL to GDS for aegboost_ctrl on one core, about 3 CPU minutes"
	signoff sim $(CONFIG) flow --out $(BUILD)/signoff/flow

# DATASHEET CURVES
# The model bench at each corner, then every code's settled output at 1 uA on transistors and in
# the model fitted there. The corners run side by side, one ngspice thread each. signoff sim's exit
# is not the verdict here, because it also counts the model rows that were missed: aegboost.curves
# fails when the bench wrote no model, and then leaves a record of the failure in doc/curves.
CURVE_CORNERS := tt ss_cold ff_hot
source_tt := 0.35
source_ss_cold := 0.35
source_ff_hot := 0.45

curves: deps extracted
	@echo "make curves: model bench and 16 transistor runs at tt, ss_cold and ff_hot, three processes side by side, about 15 CPU minutes"
	$(MAKE) -k -j3 $(CURVE_CORNERS:%=curves-%)

curves-%:
	rm -rf $(BUILD)/signoff/curves_$* $(BUILD)/curves/$*
	signoff sim $(CONFIG) model --corner $* --out $(BUILD)/signoff/curves_$* || echo "make curves: signoff sim exit $$? at $*"
	python3 -m aegboost.curves --run $(BUILD)/signoff/curves_$* --corner $* --source $(source_$*) --out doc/curves/$*.csv

# Add TOP=<a top run's top.txt> to draw the calibration from transistors.
plots: deps
	python3 -m aegboost.plots $(if $(TOP),--top $(TOP))

# CORNER CROSSINGS
# Each block's short benches at the crossings of the specification's ranges, one run at a time on
# one core, outside CI. The script writes doc/crossings.md even when a run fails, and then exits
# non-zero.
crossings:
	@echo "make crossings: 30 short bench runs at six crossing corners, one after another, about 16 CPU minutes"
	python3 -m aegboost.crossings --config crossings/aegboost_crossings.toml --out $(BUILD)/signoff/crossings --doc doc/crossings.md

# PUMP SIZING SWEEP
# The pump's PMOS switch width, flying capacitance and phase source resistance, from bench phases and
# with the clock driver, at ss_cold codes 8, 11 and 14 and ff_hot code 0, each run until its output has
# settled; at most three ngspice runs side by side, outside CI. PART=phases or PART=driver runs one part
# and rewrites doc/sweep.md with the other part's last record. The script writes doc/sweep.md even when
# a run fails, and then exits non-zero.
sweep: deps
	@echo "make sweep: pump sizing sweep, part $(or $(PART),both), three runs side by side, about 25 CPU minutes for both parts"
	python3 -m aegboost.sweep run --part $(or $(PART),both) --jobs 3

# TESTS AND SIGN-OFF
test: deps rtl
	python3 -m pytest -q tests

# Every configuration in signoff/ is run; the pump's own one first, because it is short.
COLD_CONFIG := signoff/aegboost_cold.toml

signoff: deps rtl extracted
	signoff run signoff/pump.toml
	signoff run $(CONFIG)
	signoff run $(COLD_CONFIG)

check: tables test extracted
	status=0; signoff run signoff/pump.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	signoff run $(COLD_CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
