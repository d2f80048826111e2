SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := creinvn_2
CELL ?= $(CELLS)

# plans written directly, until crgen writes them
PLAN_creinvn_2 := tests/cases/creinvn_2.plan.json

TEMPLATE := template/sg13g2_row.json
CONFIG := signoff/crimux.toml

GDS := $(foreach cell,$(CELL),build/gds/$(cell).gds)
LEF := $(foreach cell,$(CELL),build/lef/$(cell).lef)
EXTRACTED := $(foreach cell,$(CELL),build/extracted/$(cell).spice)

SETUP := build/setup.done

.PHONY: all setup gds lef extract views template unit signoff test clean study-einvn
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup gds lef extract views

# the pinned packages go into the interpreter that runs the scripts and tests
setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	$(PYTHON) -c "import klayout.db, pytest"
	@touch $@

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

build/gds/%.gds: $$(PLAN_$$*) $(TEMPLATE) gen/draw_cell.py | $(SETUP)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r gen/draw_cell.py -rd plan=$< -rd template=$(TEMPLATE) -rd out=$@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl cells/$$*/$$*.v $(TEMPLATE) gen/write_lef.py | $(SETUP)
	@mkdir -p $(@D)
	$(PYTHON) gen/write_lef.py --gds $< --cdl cells/$*/$*.cdl --verilog cells/$*/$*.v --template $(TEMPLATE) -o $@

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	$(SIGNOFF) extract $(CONFIG) $*

views: $(LEF)
	@for cell in $(CELL); do cmp -s build/lef/$$cell.lef cells/$$cell/$$cell.lef || cp -v build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

template:
	$(PYTHON) template/extract_template.py -o $(TEMPLATE)

unit: $(SETUP)
	@start=$$SECONDS; $(PYTHON) -m pytest -q tests; status=$$?; echo "stage unit: $$((SECONDS - start)) s"; exit $$status

signoff: gds lef extract
	@start=$$SECONDS; $(SIGNOFF) run $(CONFIG); status=$$?; echo "stage signoff: $$((SECONDS - start)) s"; exit $$status

test: setup unit signoff

clean:
	rm -rf build

# creinvn_2 beside the kit's sg13g2_einvn_2, both from signoff extract
study-einvn: build/extracted/creinvn_2.spice build/extracted/sg13g2_einvn_2.spice
	$(PYTHON) study/compare/einvn.py --deck benches/cmp_einvn_2.sp --out build/study

build/extracted/sg13g2_%.spice:
	$(SIGNOFF) extract $(CONFIG) sg13g2_$*
