# Jolk build

VENV ?= .venv
PYTHON := $(VENV)/bin/python
JOLK := $(PYTHON) -m jolk
BUILD := build

CELLS ?= dfrtp_4 dlclkp_2 sdfxtp_2 edfxtp_1 dlxtn_1 sdlclkp_1
CORNERS ?= tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80
ALL_CORNERS := tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 ff_n40C_1v95 ff_025C_1v95 ff_125C_1v95 \
	ss_n40C_1v60 ss_025C_1v60 ss_125C_1v60

# Leakage tables at every process, for the kit gates; the macro, capacitance and devices where Liberty is written
process = $(firstword $(subst _, ,$(1)))
PROCESSES ?= tt ff ss
LIB_PROCESSES := $(sort $(foreach corner,$(CORNERS),$(call process,$(corner))))

# Points that the kit ships: gated at every process built, printed at 100 C
KIT_GATED := $(foreach process,$(PROCESSES),$(filter $(process)_%,tt_025C_1v80 ff_n40C_1v95 ss_n40C_1v60))
GATED := $(filter $(KIT_GATED),$(CORNERS))
REPORTED := $(foreach process,$(PROCESSES),$(filter $(process)_%,tt_100C_1v80 ff_100C_1v95 ss_100C_1v60))

# The register bank macro, characterised after its two cells, and two of its playback states for OpenSTA.
# Set MACRO= to leave the macro out.
MACRO := jolk_regbank8
BANK_CELLS := dlclkp_2 dfrtp_4
MIXED_STATES := held_idle mixed_enabled
MIXED := $(if $(MACRO),$(filter tt_025C_1v80 tt_125C_1v80,$(CORNERS)))

LIBS := $(CORNERS:%=$(BUILD)/lib/jolk__%.lib)
TABLES := $(foreach process,$(PROCESSES),$(CELLS:%=$(BUILD)/leakage/$(process)/%.csv))
BANK_TABLES := $(if $(MACRO),$(foreach process,$(LIB_PROCESSES),$(BUILD)/leakage/$(process)/$(MACRO).csv))
DEVICE_TABLES := $(foreach process,$(LIB_PROCESSES),$(CELLS:%=$(BUILD)/devices/$(process)/%.csv))
LEAKAGE_SOURCES := jolk/leakage.py jolk/ngspice.py jolk/states.py templates/prepare.sp.j2 templates/leakage.sp.j2
DEVICE_SOURCES := jolk/devices.py jolk/rank.py jolk/leakage.py templates/devices.sp.j2
LIBERTY_SOURCES := jolk/liberty.py jolk/kitlib.py jolk/states.py jolk/capacitance.py templates/cell.lib.j2

.PHONY: all libs tables check-when corners report map sta-power montecarlo release sample test clean
.DELETE_ON_ERROR:

# Keep the netlists and capacitance tables that make would treat as intermediate
.SECONDARY:

all: libs report check-when corners map $(if $(MACRO),sta-power montecarlo $(BUILD)/layout/lvs.txt)

libs: $(LIBS)

tables: $(TABLES) $(BANK_TABLES)

# Python environment
$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Flat netlists
$(BUILD)/netlist/%.sp: jolk/netlist.py | $(PYTHON)
	$(JOLK) netlist --out $(BUILD)/netlist $*

# Leakage loop, one ngspice session per cell and process corner
define process_rules
$(BUILD)/leakage/$(1)/%.csv: $(BUILD)/netlist/%.sp $(LEAKAGE_SOURCES)
	$(JOLK) characterise $$* --corner $(1) --build $(BUILD)
endef
$(foreach process,$(PROCESSES),$(eval $(call process_rules,$(process))))

# Bank netlist and its measurement variant
$(BUILD)/netlist/$(MACRO).sp $(BUILD)/netlist/$(MACRO)_meter.sp $(BUILD)/netlist/$(MACRO)_mc.sp &: jolk/bank.py jolk/netlist.py | $(PYTHON)
	$(JOLK) bank-netlist --out $(BUILD)/netlist

# Layout, extraction and LVS of the bank
LAYOUT := $(BUILD)/layout
LAYOUT_SOURCES := jolk/layout.py jolk/bank.py
EXTRACTED_NETLISTS := $(BUILD)/netlist/$(MACRO)_extracted.sp $(BUILD)/netlist/$(MACRO)_extracted_meter.sp

.PHONY: layout
layout: $(LAYOUT)/lvs.txt

$(LAYOUT)/$(MACRO).v: $(LAYOUT_SOURCES) | $(PYTHON)
	$(JOLK) bank-verilog --out $@

# OpenROAD, Magic and netgen each run with one thread in a run folder of their own
$(LAYOUT)/$(MACRO).def $(LAYOUT)/$(MACRO).lef &: $(LAYOUT)/$(MACRO).v layout/place_route.tcl $(LAYOUT_SOURCES)
	$(JOLK) layout --verilog $< --out $(LAYOUT) --run-dir $(BUILD)/run/layout.place_route

$(EXTRACTED_NETLISTS) $(LAYOUT)/cells.txt &: $(LAYOUT)/$(MACRO).def layout/extract.tcl $(LAYOUT_SOURCES) jolk/netlist.py
	$(JOLK) extract --def $< --out $(BUILD)/netlist --run-dir $(BUILD)/run/layout.extract --report $(LAYOUT)/cells.txt

$(LAYOUT)/lvs.txt: $(BUILD)/netlist/$(MACRO)_extracted.sp $(BUILD)/netlist/$(MACRO).sp \
		layout/lvs_setup.tcl $(LAYOUT_SOURCES) jolk/netlist.py
	$(JOLK) lvs --extracted $< --schematic $(BUILD)/netlist/$(MACRO).sp --out $(LAYOUT) --run-dir $(BUILD)/run/layout.lvs

# Bank loop, one ngspice session per process corner, with nodesets from its cells' tables
define bank_rules
$(BUILD)/leakage/$(1)/$(MACRO).csv $(BUILD)/leakage/$(1)/$(MACRO).instances.csv &: $(BUILD)/netlist/$(MACRO)_meter.sp $(BANK_CELLS:%=$(BUILD)/leakage/$(1)/%.csv) jolk/bank.py \
		templates/held.sp.j2 $(LEAKAGE_SOURCES)
	$(JOLK) bank --corner $(1) --build $(BUILD)
endef
$(foreach process,$(PROCESSES),$(eval $(call bank_rules,$(process))))

# Extracted bank: its two cells prepared for their nodesets, and its loop, once the LVS is clean
EXTRACTED := $(MACRO)_extracted
EXTRACTED_BUILD := $(BUILD)/extracted
EXTRACTED_TABLES := $(if $(MACRO),$(foreach process,$(LIB_PROCESSES),$(BUILD)/leakage/$(process)/$(EXTRACTED).csv))

$(BANK_CELLS:%=$(EXTRACTED_BUILD)/netlist/%.sp) &: $(BUILD)/netlist/$(EXTRACTED).sp jolk/bank.py jolk/netlist.py
	$(JOLK) extracted-cells $< --out $(EXTRACTED_BUILD)/netlist

define extracted_rules
$(EXTRACTED_BUILD)/prepare/$(1)/%.json: $(EXTRACTED_BUILD)/netlist/%.sp $(LEAKAGE_SOURCES)
	$(JOLK) prepare $$* --corner $(1) --build $(EXTRACTED_BUILD) --extracted

$(BUILD)/leakage/$(1)/$(EXTRACTED).csv $(BUILD)/leakage/$(1)/$(EXTRACTED).instances.csv &: \
		$(BUILD)/netlist/$(EXTRACTED)_meter.sp $(LAYOUT)/lvs.txt $(BANK_CELLS:%=$(EXTRACTED_BUILD)/prepare/$(1)/%.json) \
		jolk/bank.py templates/held.sp.j2 $(LEAKAGE_SOURCES)
	$(JOLK) bank --corner $(1) --build $(BUILD) --bank extracted
endef
$(foreach process,$(PROCESSES),$(eval $(call extracted_rules,$(process))))

# Input pin capacitance, one ngspice session per cell and process corner, from the preparation's nodesets
define capacitance_rules
$(BUILD)/capacitance/$(1)/%.csv: $(BUILD)/netlist/%.sp $(BUILD)/leakage/$(1)/%.csv jolk/capacitance.py jolk/ngspice.py \
		templates/capacitance.sp.j2
	$(JOLK) capacitance $$* --corner $(1) --build $(BUILD)
endef
$(foreach process,$(PROCESSES),$(eval $(call capacitance_rules,$(process))))

# Device currents of the lowest and highest states
$(BUILD)/devices/%.csv: $(BUILD)/leakage/%.csv $(DEVICE_SOURCES)
	$(JOLK) devices $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --build $(BUILD)

# Liberty fragments and merged libraries
define corner_rules
$(BUILD)/lib/$(1)/header.lib: jolk/kitlib.py | $(PYTHON)
	$(JOLK) header --corner $(1) --out $$@

$(BUILD)/lib/$(1)/%.lib: $(BUILD)/leakage/$(call process,$(1))/%.csv $(BUILD)/capacitance/$(call process,$(1))/%.csv $(LIBERTY_SOURCES) $(if $(filter $(1),$(GATED)),$(BUILD)/report/kit_$(1).json)
	$(JOLK) fragment $$* --corner $(1) --table $$< --capacitance $(BUILD)/capacitance/$(call process,$(1))/$$*.csv --out $$@ --report-dir $(BUILD)/report

$(BUILD)/lib/$(1)/$(MACRO).lib: $(BUILD)/leakage/$(call process,$(1))/$(MACRO).csv $(BANK_CELLS:%=$(BUILD)/capacitance/$(call process,$(1))/%.csv) $(LIBERTY_SOURCES) jolk/bank.py
	$(JOLK) bank-fragment --corner $(1) --table $$< --gate-capacitance $(BUILD)/capacitance/$(call process,$(1))/dlclkp_2.csv \
		--bit-capacitance $(BUILD)/capacitance/$(call process,$(1))/dfrtp_4.csv --out $$@

$(BUILD)/lib/jolk__$(1).lib: $(BUILD)/lib/$(1)/header.lib $(CELLS:%=$(BUILD)/lib/$(1)/%.lib) $(if $(MACRO),$(BUILD)/lib/$(1)/$(MACRO).lib)
	cat $$^ > $$@.tmp
	echo "}" >> $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# Kit comparison; at ff_n40C_1v95 and ss_n40C_1v60 the cells left out must be those that the pending list names
$(BUILD)/report/kit_%.json: $(TABLES) jolk/compare.py jolk/coverage.py signoff/pending
	$(JOLK) compare --corner $* $(filter $(BUILD)/leakage/$(call process,$*)/%,$(TABLES)) --out-dir $(BUILD)/report \
		--pending signoff/pending

# Plain cells for the kit report only, in a build folder of their own so that no library rule reads their tables
PLAIN_CELLS := inv_1 nand2_1 buf_1
PLAIN_BUILD := $(BUILD)/plain
PLAIN_TABLES := $(foreach process,$(PROCESSES),$(PLAIN_CELLS:%=$(PLAIN_BUILD)/leakage/$(process)/%.csv))

$(PLAIN_BUILD)/netlist/%.sp: jolk/netlist.py | $(PYTHON)
	$(JOLK) netlist --out $(PLAIN_BUILD)/netlist $*

define plain_rules
$(PLAIN_BUILD)/leakage/$(1)/%.csv: $(PLAIN_BUILD)/netlist/%.sp $(LEAKAGE_SOURCES)
	$(JOLK) characterise $$* --corner $(1) --build $(PLAIN_BUILD)
endef
$(foreach process,$(PROCESSES),$(eval $(call plain_rules,$(process))))

# Device currents of every state at the temperature of each gated point, for the causes of the kit's misses
CAUSE_DEVICES := $(foreach point,$(KIT_GATED),\
	$(CELLS:%=$(BUILD)/devices/$(call process,$(point))/%.$(word 2,$(subst _, ,$(point))).csv))
$(BUILD)/devices/tt/%.025C.csv: $(BUILD)/leakage/tt/%.csv $(DEVICE_SOURCES)
	$(JOLK) devices $* --corner tt --temp 25 --build $(BUILD)

$(BUILD)/devices/ff/%.n40C.csv: $(BUILD)/leakage/ff/%.csv $(DEVICE_SOURCES)
	$(JOLK) devices $* --corner ff --temp -40 --build $(BUILD)

$(BUILD)/devices/ss/%.n40C.csv: $(BUILD)/leakage/ss/%.csv $(DEVICE_SOURCES)
	$(JOLK) devices $* --corner ss --temp -40 --build $(BUILD)

$(BUILD)/report/kit_causes.md: $(KIT_GATED:%=$(BUILD)/report/kit_%.json) $(TABLES) $(PLAIN_TABLES) $(CAUSE_DEVICES) \
		jolk/causes.py jolk/kitlib.py jolk/compare.py
	$(JOLK) causes --build $(BUILD) --plain-build $(PLAIN_BUILD) $(KIT_GATED:%=--point %) --out $@

check-when: $(LIBS) $(TABLES) $(BANK_TABLES)
	$(JOLK) check-when $(LIBS) --table $(TABLES) $(BANK_TABLES)

corners: $(LIBS)
	$(JOLK) corners --config signoff/jolk.toml --config signoff/jolk_corners.toml --pending signoff/pending --built $(CORNERS)

report: $(BUILD)/report/leakage.md $(KIT_GATED:%=$(BUILD)/report/kit_%.json) $(REPORTED:%=$(BUILD)/report/kit_%.json) \
	$(BUILD)/report/kit_causes.md

$(BUILD)/report/leakage.md: $(TABLES) $(BANK_TABLES) $(EXTRACTED_TABLES) $(DEVICE_TABLES) $(MIXED:%=$(BUILD)/report/opensta_mixed_%.csv) \
		jolk/report.py jolk/rank.py jolk/devices.py jolk/bank.py
	$(JOLK) report $(BANK_TABLES) $(EXTRACTED_TABLES) $(TABLES) --devices $(DEVICE_TABLES) \
		--opensta $(MIXED:%=$(BUILD)/report/opensta_mixed_%.csv) \
		$(if $(BANK_TABLES),--instances $(BANK_TABLES:%.csv=%.instances.csv) $(EXTRACTED_TABLES:%.csv=%.instances.csv)) --out $@

# Yosys mapping: flops where the kit comparison keeps them written, the latch at 25 C
FLOP_DESIGNS := reg_reset reg_enable reg_scan
MAPPED := $(foreach corner,$(filter tt_n40C_1v80 tt_125C_1v80,$(CORNERS)),$(FLOP_DESIGNS:%=$(BUILD)/map/$(corner)/%.txt)) \
	$(if $(filter tt_025C_1v80,$(CORNERS)),$(BUILD)/map/tt_025C_1v80/latch_low.txt)

map: $(MAPPED)

$(BUILD)/map/%.txt: $(LIBS) jolk/mapping.py synth/map.ys
	mkdir -p $(@D)
	$(PYTHON) -m jolk.mapping tests/cases/synth/$(notdir $*).v --top $(notdir $*) \
		--liberty $(BUILD)/lib/jolk__$(patsubst %/,%,$(dir $*)).lib --out $(BUILD)/run/map.$(subst /,.,$*) > $@.tmp; \
		status=$$?; cat $@.tmp; [ $$status -eq 0 ] && mv $@.tmp $@

# OpenSTA leakage of the macro parked in two states at 25 C, against the Liberty
sta-power: $(BUILD)/lib/jolk__tt_025C_1v80.lib jolk/sta.py sta/sleep_power.tcl
	$(PYTHON) -m jolk.sta --liberty $< --state 'CLK&EN&M0&RESET_B&!D&Q' --state 'CLK&EN&M0&RESET_B&D&!Q' \
		--out $(BUILD)/run/sta

# OpenSTA leakage of the macro in two states with mixed data, which no when group matches
$(BUILD)/report/opensta_mixed_%.csv: $(BUILD)/lib/jolk__%.lib $(BUILD)/leakage/tt/$(MACRO).instances.csv jolk/sta.py sta/sleep_power.tcl tests/cases/playback/states.csv
	$(PYTHON) -m jolk.sta --liberty $< $(MIXED_STATES:%=--mixed %) --instances $(BUILD)/leakage/tt/$(MACRO).instances.csv \
		--csv $@ --out $(BUILD)/run/sta.$*

# Monte Carlo of the macro, one ngspice session a worker over a contiguous range of samples: tt in every build, ff
# and ss where CORNERS writes their libraries (a release). The kit's mc section runs one sample, which has no
# statistics, unless a release asks for more.
MC_SAMPLES ?= 100
MC_KIT_SAMPLES ?= 1
MC_CHUNK ?= 25
MC_PROCESSES := $(filter ff ss,$(LIB_PROCESSES))
MC_VARIANTS ?= tt tt_kitmc $(MC_PROCESSES)
MC_STATISTICS ?= tt $(MC_PROCESSES)
MC_SOURCES := jolk/montecarlo.py jolk/bank.py jolk/kit.py jolk/leakage.py jolk/ngspice.py jolk/states.py \
	templates/held.sp.j2

mc_samples = $(if $(filter tt_kitmc,$(1)),$(MC_KIT_SAMPLES),$(MC_SAMPLES))
mc_parts = $(foreach first,$(shell seq 0 $(MC_CHUNK) $$(($(call mc_samples,$(1)) - 1))),\
	$(BUILD)/mc/parts/$(1).$(first).$(shell n=$$(($(call mc_samples,$(1)) - $(first))); echo $$((n < $(MC_CHUNK) ? n : $(MC_CHUNK)))).csv)
part = $(word $(2),$(subst ., ,$(1)))

$(BUILD)/mc/models/sky130_montecarlo.lib.spice: jolk/montecarlo.py jolk/kit.py | $(PYTHON)
	$(JOLK) mc-models --out $(@D)

# Every op starts from the first point's nodesets, composed from the cells' preparation tables at the variant's process
define mc_rules
$(BUILD)/mc/parts/$(1).%.csv: $(BUILD)/mc/models/sky130_montecarlo.lib.spice $(BUILD)/netlist/$(MACRO)_mc.sp \
		$(BANK_CELLS:%=$(BUILD)/leakage/$(2)/%.csv) $(MC_SOURCES)
	$(JOLK) mc-run --variant $(1) --first $$(call part,$$*,1) --count $$(call part,$$*,2) --build $(BUILD) --out $$@

$(BUILD)/mc/$(1).csv $(BUILD)/mc/$(1)_draws.csv &: $(call mc_parts,$(1)) jolk/montecarlo.py
	$(JOLK) mc-merge $$(filter $(BUILD)/mc/parts/%,$$^) --variant $(1) --out $(BUILD)/mc/$(1).csv \
		--draws $(BUILD)/mc/$(1)_draws.csv

$(BUILD)/mc/$(1)_statistics.csv: $(BUILD)/mc/$(1).csv jolk/mcreport.py jolk/statistics.py jolk/montecarlo.py
	$(JOLK) mc-statistics $$< --variant $(1) --out $$@
endef
$(foreach variant,tt tt_die tt_mismatch tt_kitmc,$(eval $(call mc_rules,$(variant),tt)))
$(foreach process,ff ss,$(eval $(call mc_rules,$(process),$(process))))

$(BUILD)/report/montecarlo.md: $(MC_STATISTICS:%=$(BUILD)/mc/%_statistics.csv) $(MC_VARIANTS:%=$(BUILD)/mc/%.csv) \
		$(BANK_CELLS:%=$(BUILD)/devices/tt/%.csv) jolk/mcreport.py jolk/report.py jolk/rank.py jolk/statistics.py
	$(JOLK) mc-report --statistics $(MC_STATISTICS:%=$(BUILD)/mc/%_statistics.csv) --raw $(MC_VARIANTS:%=$(BUILD)/mc/%.csv) \
		--devices $(BANK_CELLS:%=$(BUILD)/devices/tt/%.csv) --out $@

montecarlo: $(BUILD)/report/montecarlo.md

# Release: Liberty at all nine corners, every Monte Carlo draw at full count (tt, ff and ss), U recomputed for each,
# and both sign-offs with the release bars.
# The merged samples and statistics are removed and the statistics named as goals, because make does not remake a missing
# secondary file whose dependents are up to date, and the count of the kit's mc samples changes here.
RELEASE_VARIANTS := tt tt_die tt_mismatch tt_kitmc ff ss

release:
	rm -f $(RELEASE_VARIANTS:%=$(BUILD)/mc/%.csv) $(RELEASE_VARIANTS:%=$(BUILD)/mc/%_statistics.csv)
	$(MAKE) CORNERS="$(ALL_CORNERS)" MC_VARIANTS="$(RELEASE_VARIANTS)" MC_STATISTICS="$(RELEASE_VARIANTS)" \
		MC_KIT_SAMPLES=$(MC_SAMPLES) $(RELEASE_VARIANTS:%=$(BUILD)/mc/%_statistics.csv) all
	for variant in $(RELEASE_VARIANTS); do \
		$(PYTHON) scripts/recompute_u.py --limit $(BUILD)/mc/$$variant.csv $(BUILD)/mc/$${variant}_statistics.csv || exit 1; \
	done
	signoff run signoff/jolk.toml --release
	signoff run signoff/jolk_corners.toml --release

# Committed Liberty samples; run after a change that moves them
sample:
	$(MAKE) CORNERS="tt_025C_1v80 tt_125C_1v80 ff_125C_1v95" libs
	cp $(BUILD)/lib/jolk__tt_025C_1v80.lib $(BUILD)/lib/jolk__tt_125C_1v80.lib $(BUILD)/lib/jolk__ff_125C_1v95.lib lib/

test: | $(PYTHON)
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf $(BUILD)
