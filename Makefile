# --------------------------------------------------------------------------
# Makefile    netlists, layouts and tests of the 9 V boost pump
# --------------------------------------------------------------------------

PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
XSCHEMRC  := xschem/xschemrc

BUILD      := build
SCHEMATICS := pump_stage output_cap pump_core well_bias
CELLS      := pump_stage
NETLISTS   := $(SCHEMATICS:%=$(BUILD)/xschem/%.spice)
LAYOUTS    := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED  := $(CELLS:%=$(BUILD)/extracted/%.spice)
JUNCTIONS  := $(BUILD)/junctions/pump_core_junctions.spice
KIT_DIODES := $(PDK_ROOT)/$(PDK)/libs.tech/combined/continuous/models_diodes.spice
SIZING     := $(BUILD)/sizing/pump_params.json
GENERATOR  := xschem/pump_sizing.py cacboost/netlists.py cacboost/resistors.py

export PDK_ROOT PDK

.PHONY: all netlists layouts extracted sizing junctions check install tools clean

all: netlists layouts sizing junctions

# --------------------------------------------------------------------------
# Tools and kit
# --------------------------------------------------------------------------

tools:
	@for tool in xschem ngspice magic netgen klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "error: no kit at $(PDK_ROOT)/$(PDK)" >&2; exit 1; }

# --------------------------------------------------------------------------
# Schematic netlists
# --------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, and runs
# started together need the undo buffer in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym | tools
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# The core netlist holds its stage and output capacitor subcircuits
$(BUILD)/xschem/pump_core.spice: xschem/pump_stage.sch xschem/pump_stage.sym \
                                 xschem/output_cap.sch xschem/output_cap.sym

# The stage, output capacitor and core schematics are written by their
# generators from the sizing
xschem/pump_stage.sch: xschem/pump_stage.py $(GENERATOR) $(SIZING)
	$(PYTHON) xschem/pump_stage.py --sizing $(SIZING)

xschem/output_cap.sch: xschem/output_cap.py $(GENERATOR) $(SIZING)
	$(PYTHON) xschem/output_cap.py --sizing $(SIZING)

xschem/pump_core.sch xschem/pump_core.sym &: xschem/pump_core.py $(GENERATOR) $(SIZING) \
                                            xschem/pump_stage.sym xschem/output_cap.sym
	$(PYTHON) xschem/pump_core.py --sizing $(SIZING)

# The well-bias schematic is written by its generator, from the attempt it
# names as chosen
xschem/well_bias.sch xschem/well_bias.sym &: xschem/well_bias.py xschem/pump_core.py \
                                            $(GENERATOR)
	$(PYTHON) xschem/well_bias.py

# --------------------------------------------------------------------------
# Layouts
# --------------------------------------------------------------------------

layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds: $(BUILD)/xschem/%.spice layout/%.py layout/*.py cacboost/schematic.py
	@mkdir -p $(dir $@)
	PYTHONPATH=$(CURDIR) $(PYTHON) layout/$*.py --netlist $< --out $@

# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

sizing: $(SIZING)

$(BUILD)/sizing/pump_params.spice $(SIZING) &: cacboost/*.py cacboost/specification.toml \
                                               cacboost/device_figures.json
	$(PYTHON) -m cacboost size --out $(BUILD)/sizing

# --------------------------------------------------------------------------
# Well junctions
# --------------------------------------------------------------------------

# The core benches include this file; the stages are drawn alike, so the
# drawn pump_stage gives the junctions of all three
junctions: $(JUNCTIONS)

$(JUNCTIONS): $(BUILD)/gds/pump_stage.gds benches/pumpbench/junctions.py $(KIT_DIODES)
	@mkdir -p $(dir $@)
	PYTHONPATH=$(CURDIR):$(CURDIR)/benches $(PYTHON) -m pumpbench.junctions --gds $< --out $@

# --------------------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------------------

# Magic's extraction as signoff runs it, for the project's own benches
extracted: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/xschem/%.spice signoff/pump.toml
	signoff extract signoff/pump.toml $*
	@test -s $@ || { echo "error: signoff extract wrote no $@" >&2; exit 1; }

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -e ".[test]"
	@touch $@

check: install netlists layouts extracted junctions
	$(PYTHON) -m pytest tests

clean:
	rm -rf $(BUILD)
