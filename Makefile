PYTHON_BASE ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIG := signoff/aegboost.toml

# The project's Python packages live in a virtual environment under build/, so
# nothing depends on what the machine or HOME already holds.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps rtl tables test signoff top check clean

all: rtl

deps: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
rtl: $(BUILD)/rtl/aegboost_ctrl.vvp

$(BUILD)/rtl/aegboost_ctrl.vvp: rtl/aegboost_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s aegboost_ctrl -o $@ $<

# SIZING TABLES
tables: deps
	python3 -m aegboost.tables --out $(BUILD)/tables --plot doc/gm_id_dtmos.png

# MAIN JOB
# The whole circuit at typical, with the logic searching for the code.
top: deps rtl
	signoff sim $(CONFIG) top --corner tt

# TESTS AND SIGN-OFF
test: deps rtl
	python3 -m pytest -q tests

signoff: deps rtl
	signoff run $(CONFIG)

check: tables test
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
