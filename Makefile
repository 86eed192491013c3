# ---------------------------------------------------------------------------
# Makefile  build of the tolrail views
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Tools and kit
# ---------------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
NGSPICE     ?= ngspice
VLNGGEN     ?= vlnggen
YOSYS       ?= yosys
OPENROAD    ?= openroad
TCLSH       ?= tclsh
SIGNOFF     ?= signoff
MAGIC       ?= magic
PYTHON      ?= $(or $(PYTHON_EXE),python3)

STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
FLOW_HOME   ?= /opt/orfs/flow
FLOW_CORES  ?= 3

# ---------------------------------------------------------------------------
# Sources and outputs
# ---------------------------------------------------------------------------

LOGIC_RTL   := rtl/tolrail_logic.sv rtl/tolrail_clock_gate.sv
COSIM_RTL   := rtl/tolrail_logic_cosim.sv $(LOGIC_RTL)

BUILD       := build
COSIM_DIR   := $(BUILD)/cosim
LOGIC_DIR   := $(BUILD)/logic

COSIM_LIB   := $(COSIM_DIR)/tolrail_logic_cosim.so
LOGIC_JSON  := $(LOGIC_DIR)/tolrail_logic.json
LOGIC_NET   := $(LOGIC_DIR)/tolrail_logic.spice
LOGIC_GATES := $(LOGIC_DIR)/tolrail_logic.v

FLOW_SRC    := flow/config.mk flow/tolrail_logic.sdc flow/post_cts.tcl \
               flow/make_tracks.tcl flow/fastroute.tcl
FLOW_DIR    := $(BUILD)/flow
FLOW_OUT    := $(FLOW_DIR)/results/ihp-sg13g2/tolrail_logic/base
FLOW_FINAL  := $(FLOW_OUT)/6_final.odb

# Gate netlist of the logic benches, the flow's final netlist by default
LOGIC_NETLIST ?= $(LOGIC_GATES)

LAYOUT_DIR  := $(BUILD)/layout
LAYOUT_SRC  := $(wildcard layout/tolrail_*.tcl) layout/gds_layers.py
CORE_GDS    := $(LAYOUT_DIR)/tolrail_core.gds

# Stops the recipe when a tool is not on PATH
require = @command -v $(1) >/dev/null 2>&1 || { echo "error: $(1) not found" >&2; exit 1; }

.DELETE_ON_ERROR:
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim logic logic_bench flow layout extract rules sim test unit signoff crossings plots clean

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

all: cosim logic

cosim: $(COSIM_LIB)

logic: $(LOGIC_NET) $(LOGIC_GATES)

# vlnggen calls verilator from PATH and always exits with status 0, so the
# library itself is the only sign of success. It names its output after the
# first *.v argument, which gives .so for *.sv sources.
$(COSIM_LIB): $(COSIM_RTL)
	$(call require,$(NGSPICE))
	$(call require,verilator)
	mkdir -p $(COSIM_DIR)
	rm -f $(COSIM_DIR)/.so $@
	cd $(COSIM_DIR) && $(NGSPICE) $(VLNGGEN) -- -Wall --top-module tolrail_logic_cosim \
		$(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { tail -n 20 $(COSIM_DIR)/vlnggen.log >&2; \
		echo "error: vlnggen built no library, see $(COSIM_DIR)/vlnggen.log" >&2; exit 1; }
	mv $(COSIM_DIR)/.so $@

# ---------------------------------------------------------------------------
# Logic flow
# ---------------------------------------------------------------------------

flow: $(FLOW_FINAL)

# Yosys reads a gate netlist against the Liberty and finds one clock gate
GATE_CHECK  = read_liberty -lib $(LIBERTY); read_verilog
ONE_GATE    = hierarchy -check -top tolrail_logic; select -assert-none t:$$*; \
              select -assert-count 1 t:sg13g2_lgcp_1

# The stock flow does not track its configuration, so every change starts a
# clean run. abc makes its scratch folder under TMPDIR, which must exist. The
# synthesised netlist must keep the one explicit clock gate, because
# sg13g2_lgcp_1 is dont_use for the flow.
$(FLOW_FINAL): $(LOGIC_RTL) $(FLOW_SRC)
	$(call require,$(OPENROAD))
	$(call require,$(YOSYS))
	rm -rf $(FLOW_DIR)
	mkdir -p $(FLOW_DIR)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(abspath $(FLOW_DIR)) NUM_CORES=$(FLOW_CORES) > $(FLOW_DIR)/flow.log 2>&1 \
		|| { tail -n 30 $(FLOW_DIR)/flow.log >&2; \
		echo "error: the flow stopped, see $(FLOW_DIR)/flow.log" >&2; exit 1; }
	$(YOSYS) -q -p '$(GATE_CHECK) $(FLOW_OUT)/1_2_yosys.v; $(ONE_GATE)'
	@test -f $@ || { echo "error: the flow wrote no $@" >&2; exit 1; }

$(FLOW_OUT)/6_final.v: $(FLOW_FINAL)
	@test -f $@ || { echo "error: the flow wrote no $@" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Transistor view of the logic
# ---------------------------------------------------------------------------

# The final netlist holds no fill cells, since OpenROAD writes no physical-only
# cell to Verilog, and the kit's fill subcircuits have no devices anyway
$(LOGIC_JSON): $(FLOW_OUT)/6_final.v $(LIBERTY)
	$(call require,$(YOSYS))
	mkdir -p $(LOGIC_DIR)
	$(YOSYS) -q -l $(LOGIC_DIR)/netlist.log -p '$(GATE_CHECK) $<; $(ONE_GATE); write_json $@'

$(LOGIC_NET): $(LOGIC_JSON) flow/spice_netlist.tcl $(CELLS_SPICE)
	$(call require,$(TCLSH))
	$(TCLSH) flow/spice_netlist.tcl tolrail_logic $(LOGIC_JSON) $(CELLS_SPICE) $@ \
		"CLK PD COMP DONE" VDDL VSS

# Gate netlist for the logic testbenches
$(LOGIC_GATES): $(FLOW_OUT)/6_final.v
	mkdir -p $(LOGIC_DIR)
	cp $< $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(CORE_GDS)

# Magic writes the core with its blocks as subcells, then the rhigh layers
# that it leaves out are added to the core's GDS
$(CORE_GDS): $(LAYOUT_SRC)
	$(call require,$(MAGIC))
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		layout/tolrail_core.tcl > $(LAYOUT_DIR)/magic.log 2>&1 < /dev/null
	@test -f $(LAYOUT_DIR)/tolrail_core_magic.gds || { tail -n 20 $(LAYOUT_DIR)/magic.log >&2; \
		echo "error: Magic wrote no GDS, see $(LAYOUT_DIR)/magic.log" >&2; exit 1; }
	$(PYTHON) layout/gds_layers.py $(LAYOUT_DIR)/tolrail_core_magic.gds $@

extract: $(CORE_GDS)
	$(call require,$(SIGNOFF))
	$(SIGNOFF) extract signoff/tolrail_core.toml tolrail_core

rules: $(CORE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS) tolrail_core

# ---------------------------------------------------------------------------
# Simulation and tests
# ---------------------------------------------------------------------------

# The whole chain at typical, with the figures that the post script prints
sim: all
	$(call require,$(SIGNOFF))
	$(SIGNOFF) sim signoff/tolrail.toml chain --corner typ --samples 0

# Both logic benches on the RTL and on the gate netlist
logic_bench: $(LOGIC_NETLIST)
	$(call require,$(TCLSH))
	PDK_ROOT=$(PDK_ROOT) LOGIC_NETLIST=$(LOGIC_NETLIST) $(TCLSH) tools/logic.tcl

unit:
	$(call require,$(TCLSH))
	$(TCLSH) tests/all.tcl
	$(PYTHON) tests/rules_test.py

# Every configuration, whole; a failed one stops make after all have run
signoff: all layout
	$(call require,$(SIGNOFF))
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit rules signoff

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------

# Each bench runs its corners one after another, because signoff sim keeps
# one run folder a bench; the benches run side by side under make -j. A
# missed row makes signoff sim exit non-zero, which the log records.
CROSS_DIR     := $(BUILD)/crossings
CROSS_CORNERS := ss_hot ff_cold ff_hot_low ff_wcs ss_bcs
CROSS_BENCHES := startup schmitt headroom chatter trip ramp delay wake supply

crossings: $(addprefix $(CROSS_DIR)/,$(addsuffix .log,$(CROSS_BENCHES) chain))
	$(TCLSH) tools/crossings.tcl $(CROSS_DIR) "$$(git describe --always --dirty)" > doc/crossings.rst

$(CROSS_DIR)/chain.log: CROSS_CORNERS := ss_hot ff_cold
$(CROSS_DIR)/%.log: all layout
	mkdir -p $(CROSS_DIR)
	rm -f $@.part
	for corner in $(CROSS_CORNERS); do \
		echo "== $* $$corner" >> $@.part; \
		$(SIGNOFF) sim benches/crossings.toml $* --corner $$corner --samples 0 >> $@.part 2>&1 \
			|| echo "signoff sim exited with $$?" >> $@.part; \
	done
	mv $@.part $@

# ---------------------------------------------------------------------------
# Datasheet plots, outside CI
# ---------------------------------------------------------------------------

# The benches run at typical with signoff sim; the mismatch histogram reads
# the trip samples of the last whole sign-off run (make signoff). tools/plots.py
# needs matplotlib, which nothing else uses.
PLOT_PYTHON ?= python3
PLOT_BENCHES := trip delay wake

plots: all layout
	$(call require,$(SIGNOFF))
	for bench in $(PLOT_BENCHES); do \
		$(SIGNOFF) sim signoff/tolrail.toml $$bench --corner typ --samples 0 || exit 1; \
	done
	$(SIGNOFF) sim benches/plots.toml current --corner typ --samples 0
	$(PLOT_PYTHON) tools/plots.py $(BUILD)/signoff $(BUILD)/signoff/tolrail/spec/trip doc

# signoff keeps its runs under build/signoff, so clean leaves them alone
clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(LAYOUT_DIR) $(FLOW_DIR) $(BUILD)/flow_bench
