# =============================================================================
#  Makefile  build, simulate and test lomvco
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES   := lomvco_pair lomvco_tail lomvco_filter lomvco_bank lomvco_fine lomvco_buf
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

export PDK_ROOT PDK

.PHONY: all setup netlist vco test pytest signoff clean

all: netlist

# ---------------------------------------------------------------------------
#  Set-up: Python packages and the tools that the flow calls
# ---------------------------------------------------------------------------

TOOLS := ngspice xschem signoff

setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------------------
#  The VCO at tt: frequency, amplitude and power
# ---------------------------------------------------------------------------

vco: setup netlist
	signoff sim signoff/lomvco.toml function --corner tt

# ---------------------------------------------------------------------------
#  Tests: measurement code, then sign-off of every configuration
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "=== signoff/pending"
	@cat signoff/pending

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist $*.sch
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

clean:
	rm -rf build
