# =============================================================================
#  Makefile  build, simulate and test lomvco
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES   := lomvco_pair lomvco_tail lomvco_filter lomvco_bank lomvco_fine lomvco_buf \
            lomvco_prescaler lomvco_cmldiv lomvco_cml2cmos lomvco_cmosdiv
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

export PDK_ROOT PDK

.PHONY: all setup netlist vco test pytest signoff clean layout extracted model

all: netlist

# ---------------------------------------------------------------------------
#  Set-up: Python packages and the tools that the flow calls
# ---------------------------------------------------------------------------

TOOLS := ngspice xschem klayout openvaf verilator iverilog vvp yosys openroad signoff

setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------------------
#  The VCO at tt: frequency, amplitude and power
# ---------------------------------------------------------------------------

vco: setup netlist extracted
	signoff sim signoff/lomvco.toml function --corner tt

# ---------------------------------------------------------------------------
#  Tests: measurement code, then sign-off of every configuration
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: netlist layout build/netlist/lomvco_core_lvs.spice extracted model cosim
	@for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "=== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------------------
#  Crossings of the specification's ranges, outside CI
# ---------------------------------------------------------------------------

CROSSING_CONFIG  := crossings/lomvco_crossings.toml
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := gneg tailnoise startup function power tuneport chain band
CROSSING_RUNS    := build/crossings

# vdd_div 0.1 V from vdd: the chain's benches only
SUPPLY_CORNERS   := ss_hot_div_hi ff_cold_div_lo
SUPPLY_BENCHES   := chain power

.PHONY: crossings crossings-table

space := $(subst ,, )

# one corner's benches into its log, with its start and exit
define crossing_run
( log=$(CROSSING_RUNS)/$$corner.log; start=$$(date +%s); \
  echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')" > $$log; \
  signoff sim $(CROSSING_CONFIG) $(1) --corner $$corner -j 2 \
      --out $(CROSSING_RUNS)/$$corner >> $$log 2>&1; \
  echo "exit $$? after $$(( $$(date +%s) - start )) s" >> $$log )
endef

# The four crossings run side by side, two benches at a time each, and the
# two supply cases after them, so the target takes 8 cores. A failed corner
# does not stop the others, so the table shows every failure before the
# target exits non-zero.
crossings: setup netlist extracted
	@rm -rf $(CROSSING_RUNS) && mkdir -p $(CROSSING_RUNS)
	@{ echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	   git status --porcelain --untracked-files=no -- xschem spice benches layout scripts signoff crossings 2>/dev/null \
	       | sed 's/^.. /changed /'; } > $(CROSSING_RUNS)/source.txt
	@for corner in $(CROSSING_CORNERS); do \
	    $(call crossing_run,$(CROSSING_BENCHES)) & \
	done; wait
	@for corner in $(SUPPLY_CORNERS); do \
	    $(call crossing_run,$(SUPPLY_BENCHES)) & \
	done; wait
	@for corner in $(CROSSING_CORNERS) $(SUPPLY_CORNERS); do \
	    echo "=== signoff sim at $$corner"; \
	    grep '^row ' $(CROSSING_RUNS)/$$corner.log || tail -n 5 $(CROSSING_RUNS)/$$corner.log; \
	done
	@$(MAKE) --no-print-directory crossings-table

crossings-table:
	$(PYTHON) scripts/crossings_table.py --config $(CROSSING_CONFIG) --runs $(CROSSING_RUNS) \
	    --corners $(CROSSING_CORNERS) $(foreach corner,$(SUPPLY_CORNERS),$(corner)=$(subst $(space),+,$(SUPPLY_BENCHES))) \
	    --benches $(CROSSING_BENCHES) --out doc/crossings.rst

# ---------------------------------------------------------------------------
#  Band code steps while running, outside CI
# ---------------------------------------------------------------------------

RECORD_CONFIG := records/lomvco_records.toml
RECORD_RUNS   := build/records

.PHONY: codesteps

# The old run folder is removed first, so that a failed run leaves no figures
# for the record to read.
codesteps: setup netlist extracted
	@rm -rf $(RECORD_RUNS)/spec/codestep/ss_hot
	signoff sim $(RECORD_CONFIG) codestep --corner ss_hot --out $(RECORD_RUNS)
	$(PYTHON) scripts/codestep_record.py --run $(RECORD_RUNS)/spec/codestep/ss_hot \
	    --corner ss_hot --out doc/records/codesteps.rst

# ---------------------------------------------------------------------------
#  Prescaler input sensitivity, outside CI
# ---------------------------------------------------------------------------

SENSITIVITY_CORNERS := tt ss_hot ff_cold

.PHONY: sensitivity

sensitivity: setup netlist extracted
	@rm -rf $(RECORD_RUNS)/sensitivity && mkdir -p $(RECORD_RUNS)/sensitivity
	@for corner in $(SENSITIVITY_CORNERS); do \
	    signoff sim $(RECORD_CONFIG) sensitivity --corner $$corner \
	        --out $(RECORD_RUNS)/sensitivity/$$corner > $(RECORD_RUNS)/sensitivity/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/sensitivity_record.py --runs $(RECORD_RUNS)/sensitivity \
	    --corners $(SENSITIVITY_CORNERS) --out doc/records/sensitivity.rst

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist $*.sch
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

# ---------------------------------------------------------------------------
#  Verilog-A model
# ---------------------------------------------------------------------------

model: build/model/lomvco.osdi

build/model/lomvco.osdi: model/lomvco.va
	@mkdir -p build/model
	openvaf $< -o $@

# The model's long records: tuning curves and band selection at every corner,
# from the parameters that the model bench fitted in the last signoff run of
# signoff/lomvco.toml. RUN names that run in the records.
RUN ?=

.PHONY: records

records: model
	@test -n "$(RUN)" || { echo "name the signoff run: make records RUN='...'"; exit 1; }
	$(PYTHON) scripts/model_records.py --runs build/signoff/lomvco --run-name "$(RUN)" \
	    --limits signoff/lomvco.limits.toml --work build/records/model --out doc/records \
	    --csv build/records/model/tuning.csv

# ---------------------------------------------------------------------------
#  Calibration search for d_cosim, and its record
# ---------------------------------------------------------------------------

COSIM   := build/cal/lomvco_cal_cosim.so
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: cosim calibration flow

cosim: $(COSIM)

# vlnggen exits 0 even when Verilator fails, so the old library is removed
# first and the new one checked for. Its compiler flags are Verilator's own
# (-Os -fpic), with no -march option.
$(COSIM): benches/cal/lomvco_cal_cosim.v rtl/lomvco_cal.sv
	@mkdir -p build/cal
	rm -rf $@ build/cal/lomvco_cal_cosim_obj_dir
	cd build/cal && ngspice -b $(VLNGGEN) -- --top-module lomvco_cal_cosim --build-jobs 2 \
	    $(CURDIR)/benches/cal/lomvco_cal_cosim.v $(CURDIR)/rtl/lomvco_cal.sv > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen made no $@; see build/cal/vlnggen.log"; exit 1; }

# The search hardened by the kit's stock OpenROAD flow into build/flow; the
# bench calflow runs the same script afresh and reads its timing.
flow:
	rm -rf build/flow
	bash flow/lomvco_cal.sh

# The search around the model at every corner, every 10 MHz from 4.7 to
# 5.8 GHz, from the parameters fitted in the last signoff run.
calibration: model cosim
	@test -n "$(RUN)" || { echo "name the signoff run: make calibration RUN='...'"; exit 1; }
	$(PYTHON) scripts/calibration_record.py --runs build/signoff/lomvco --run-name "$(RUN)" \
	    --limits signoff/lomvco.limits.toml --work build/records/calibration \
	    --out doc/records/calibration.rst

# ---------------------------------------------------------------------------
#  Core layout and its LVS netlist
# ---------------------------------------------------------------------------

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_LEAVES  := $(patsubst %,build/netlist/%.spice,lomvco_pair lomvco_tail lomvco_filter lomvco_bank)

layout: build/gds/lomvco_core.gds

# The kit's LU.b judges a whole N+ Activ shape, which passes when one end of it
# is near a tie; ties.py holds every part of it to the 20 um.
build/gds/lomvco_core.gds: layout/lomvco_core.py lomvco_meas/ties.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/lomvco_core.py -rd gds=$@
	$(PYTHON) -m lomvco_meas.ties $@ --cell lomvco_core || { rm -f $@; exit 1; }

build/netlist/lomvco_core_lvs.spice: $(CORE_LEAVES) spice/lomvco_core.spice
	cat $^ > $@

# The simulated core: Magic's extraction with each device's fingers merged into
# the kit's multi-finger form (one instance with ng), as the schematic gives it.
# Finger by finger the kit's model counts its per-device fringe capacitance once
# a finger, which raised the pair's gate capacitance by about half. The match
# names interchangeable bank plates without their instance prefix, and the
# rename gives them the flattened schematic name that the benches probe.
extracted: build/extracted/lomvco_core_merged.spice

# signoff extract checks a configuration's own extracted netlist against the
# layout, so Magic's extraction is made through a copy of the core's
# configuration without its [[cell]] entry, which names the merged netlist.
build/extracted/lomvco_core_merged.spice: build/gds/lomvco_core.gds build/netlist/lomvco_core_lvs.spice \
                                          scripts/merge_fingers.py lomvco_meas/netlist.py signoff/lomvco_core.toml
	@mkdir -p build/extracted
	sed '/^\[\[cell\]\]/,/^extracted/d' signoff/lomvco_core.toml > build/extract_core.toml
	@! grep -q '^extracted' build/extract_core.toml || { echo "extract_core.toml still names an extraction"; exit 1; }
	signoff extract build/extract_core.toml lomvco_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/lomvco_core.spice $@ \
	    --rename 'plate_([pn][0-9])' 'xbank_plate_\1'

doc/img/lomvco_core_layout.png: build/gds/lomvco_core.gds layout/lomvco_core_png.py
	@mkdir -p doc/img
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/lomvco_core_png.py -rd gds=$< -rd png=$@

# ---------------------------------------------------------------------------
#  Datasheet plots: sign-off run, model tuning records, code steps
# ---------------------------------------------------------------------------

# RUN names the sign-off run and RECORDS the record runs, as the plots print
# them (for example RUN='CI run of commit abc1234').
RECORDS ?=

.PHONY: plots

plots:
	@test -n "$(RUN)" -a -n "$(RECORDS)" || { echo "name the runs: make plots RUN='...' RECORDS='...'"; exit 1; }
	$(PYTHON) doc/plots.py --run build/signoff/lomvco --tuning build/records/model/tuning.csv \
	    --records build/records --run-name "$(RUN)" --records-name "$(RECORDS)" --out doc/img

clean:
	rm -rf build
