PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON  ?= python3
CONFIG  := signoff/kaptra.toml
BENCHES := channel linearity peaking noise loop shaper_loop recovery offset power startup tp_change overload window sequencer_smoke model logic flow
CDET    ?= 350f
ILEAK   ?= 10p
TP      ?= 6u
CORNER  ?= tt

CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_DIR    := build/logic

.PHONY: all benches tables budget check cosim logic flow model datasheet layout layout-picture crossings mismatch clean python-packages

# BENCHES AT THE TYPICAL CORNER
all: benches

benches: cosim layout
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


# SEQUENCER FOR THE CHANNEL BENCHES
cosim: $(LOGIC_DIR)/sequencer_cosim.vvp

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
crossings: cosim layout python-packages
	$(PYTHON) scripts/crossings.py

# MISMATCH RECORD
# Reads the offset and window samples of the last signoff run of signoff/kaptra.toml.
mismatch: python-packages
	$(PYTHON) scripts/mismatch.py

# CHANNEL MODEL RECORDS
# Outside CI. Fits the model at tt through its bench, then records ENC against the noise bench and the
# budget, ENC against detector capacitance, the 64-charge sweep at 2 us and the pulse shapes.
model: layout python-packages
	signoff sim $(CONFIG) model --corner tt --out build/model
	$(PYTHON) scripts/model_record.py build/model/spec/model/tt

# SEQUENCER TESTBENCH
# Self-checking Icarus bench on the RTL and on the gate-level netlist. Prints failures and checks.
logic:
	bash logic/run_bench.sh

# SEQUENCER PLACE AND ROUTE
# The kit's stock OpenROAD flow at 10 MHz. Prints violations, slack, area and power.
flow:
	bash flow/run.sh

# DATASHEET
# Reads the last signoff run of signoff/kaptra.toml and the layout.
datasheet: python-packages layout
	$(PYTHON) scripts/datasheet.py

# CLEAN
clean:
	rm -rf build
