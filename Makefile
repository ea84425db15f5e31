PYTHON ?= python3
BUILD := build

.PHONY: all rtl tables test signoff top clean

all: rtl

# LOGIC
rtl: $(BUILD)/rtl/aegboost_ctrl.vvp

$(BUILD)/rtl/aegboost_ctrl.vvp: rtl/aegboost_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s aegboost_ctrl -o $@ $<

# SIZING TABLES
tables:
	$(PYTHON) -m aegboost.tables --out $(BUILD)/tables --plot doc/gm_id_dtmos.png

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/aegboost.toml

clean:
	rm -rf $(BUILD)
