PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON  ?= python3
CONFIG  := signoff/kaptra.toml
BENCHES := channel linearity peaking noise loop shaper_loop recovery offset power startup tp_change overload window sequencer_smoke
CDET    ?= 350f
ILEAK   ?= 10p
TP      ?= 6u
CORNER  ?= tt

CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_DIR    := build/logic

.PHONY: all benches tables budget check logic layout layout-picture crossings mismatch clean python-packages

# BENCHES AT THE TYPICAL CORNER
all: benches

benches: logic layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# PYTHON PACKAGES
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# GM/ID TABLES
tables: python-packages
	$(PYTHON) scripts/gmid_tables.py --out build/tables

# ENC BUDGET
budget: python-packages
	$(PYTHON) scripts/budget.py --cdet $(CDET) --ileak $(ILEAK) --tp $(TP) --corner $(CORNER)

# KNOWN-ANSWER TESTS
check: python-packages
	$(PYTHON) -m pytest -q tests


# LOGIC
logic: $(LOGIC_DIR)/sequencer_cosim.vvp

$(LOGIC_DIR)/reset_sequencer_gates.v: rtl/reset_sequencer.sv logic/synth.tcl
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -c logic/synth.tcl

# The root is named because d_cosim runs the first top-level module it finds.
# The kit's specify blocks draw many 'sorry' notes from iverilog, kept in a log.
$(LOGIC_DIR)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv $(LOGIC_DIR)/reset_sequencer_gates.v
	iverilog -g2012 -s sequencer_cosim -o $@ $^ \
		$(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
		2> $(LOGIC_DIR)/iverilog.log || { cat $(LOGIC_DIR)/iverilog.log; exit 1; }

# LAYOUT OF THE PREAMPLIFIER CORE
layout:
	$(PYTHON) layout/preamp_core.py build/layout/preamp_core.gds

layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/preamp_core.gds doc/preamp_core_layout.png 900

# CROSSING RUNS
# Outside CI. Writes doc/crossings.md from signoff sim runs at the crossings of the ranges.
crossings: logic layout python-packages
	$(PYTHON) scripts/crossings.py

# MISMATCH RECORD
# Reads the offset and window samples of the last signoff run of signoff/kaptra.toml.
mismatch: python-packages
	$(PYTHON) scripts/mismatch.py

# CLEAN
clean:
	rm -rf build
