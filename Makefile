# Jolk build

VENV ?= .venv
PYTHON := $(VENV)/bin/python
JOLK := $(PYTHON) -m jolk
BUILD := build

CELLS ?= dfrtp_4 dlclkp_2
PROCESSES ?= tt
CORNERS ?= tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80

# Points that the kit ships: gated where Liberty is written, printed at 100 C
GATED := $(filter tt_025C_1v80 ff_n40C_1v95 ss_n40C_1v60,$(CORNERS))
REPORTED := $(foreach process,$(PROCESSES),$(filter $(process)_%,tt_100C_1v80 ff_100C_1v95 ss_100C_1v60))

process = $(firstword $(subst _, ,$(1)))
LIBS := $(CORNERS:%=$(BUILD)/lib/jolk__%.lib)
TABLES := $(foreach process,$(PROCESSES),$(CELLS:%=$(BUILD)/leakage/$(process)/%.csv))
LEAKAGE_SOURCES := jolk/leakage.py jolk/ngspice.py jolk/states.py templates/prepare.sp.j2 templates/leakage.sp.j2
LIBERTY_SOURCES := jolk/liberty.py jolk/kitlib.py jolk/states.py templates/cell.lib.j2

.PHONY: all libs tables check-when corners report sample test clean
.DELETE_ON_ERROR:

all: libs report check-when corners

libs: $(LIBS)

tables: $(TABLES)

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

# Liberty fragments and merged libraries
define corner_rules
$(BUILD)/lib/$(1)/header.lib: jolk/kitlib.py | $(PYTHON)
	$(JOLK) header --corner $(1) --out $$@

$(BUILD)/lib/$(1)/%.lib: $(BUILD)/leakage/$(call process,$(1))/%.csv $(LIBERTY_SOURCES) $(if $(filter $(1),$(GATED)),$(BUILD)/report/kit_$(1).json)
	$(JOLK) fragment $$* --corner $(1) --table $$< --out $$@ --report-dir $(BUILD)/report

$(BUILD)/lib/jolk__$(1).lib: $(BUILD)/lib/$(1)/header.lib $(CELLS:%=$(BUILD)/lib/$(1)/%.lib)
	cat $$^ > $$@.tmp
	echo "}" >> $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# Kit comparison
$(BUILD)/report/kit_%.json: $(TABLES) jolk/compare.py
	$(JOLK) compare --corner $* $(filter $(BUILD)/leakage/$(call process,$*)/%,$(TABLES)) --out-dir $(BUILD)/report

check-when: $(LIBS) $(TABLES)
	$(JOLK) check-when $(LIBS) --table $(TABLES)

corners: $(LIBS)
	$(JOLK) corners --config signoff/jolk.toml --pending signoff/pending

report: $(BUILD)/report/leakage.md $(REPORTED:%=$(BUILD)/report/kit_%.json)

$(BUILD)/report/leakage.md: $(TABLES) jolk/report.py
	$(JOLK) report $(TABLES) --out $@

# Committed Liberty sample; run after a change that moves it
sample: $(BUILD)/lib/jolk__tt_025C_1v80.lib
	cp $< lib/jolk__tt_025C_1v80.lib

test: | $(PYTHON)
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf $(BUILD)
