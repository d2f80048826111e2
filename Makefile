SHELL := /bin/bash
# PYTHON only creates the virtual environment; every Python step runs the environment's interpreter
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# the kit's PCell library writes <module>_pre.py in the temporary folder and removes it after loading,
# so two klayout runs that share that folder race (review F-21): every run gets a folder of its own
OWN_TMP = mkdir -p build/tmp/$(notdir $@) && TMPDIR=$(CURDIR)/build/tmp/$(notdir $@)

CELLS := creinvn_2 crmux2_pt_1
CELL ?= $(CELLS)

# cells that crgen places; those it routes are drawn from build/plan/routed, route-attempts records the others
PLACED := creinvn_2 crmux2_cmos_1 crmux2_tg_1 crmux2_pt_1 crfa14_1
ROUTED := creinvn_2 crmux2_pt_1
UNROUTED := $(filter-out $(ROUTED),$(PLACED))
# cases that crgen does not route within their rlimit, recorded by route-attempts beside the cells;
# WIDER_name sets the sites beyond the placement optimum that a cell or case is tried at (crgen's 4 otherwise)
UNROUTED_CASES := tg_select
WIDER_tg_select := 1
PLACED_CASES := no_sharing
ROUTED_CASES := inverter buffer facing pass_pair nand2 mirror_ab nand3 aoi21 tg_pair
RLIMIT := 200000000
CPSAT_TIME := 20
CRGEN := build/crgen/crgen

$(foreach cell,$(ROUTED),$(eval PLAN_$(cell) := build/plan/routed/$(cell).json))

TEMPLATE := template/sg13g2_row.json
CONFIG := signoff/crimux.toml

GDS := $(foreach cell,$(CELL),build/gds/$(cell).gds)
LEF := $(foreach cell,$(CELL),build/lef/$(cell).lef)
EXTRACTED := $(foreach cell,$(CELL),build/extracted/$(cell).spice)

SETUP := build/setup.done

.PHONY: all setup crgen plans route-attempts check-plans solver-table truth gds lef extract views template unit signoff test clean study-einvn
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup gds lef extract views plans

# the pinned packages go into a virtual environment under build/, so that an interpreter that
# refuses system-wide installs (PEP 668) builds the project too
setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m venv --clear $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PY) -c "import klayout.db, pytest, z3, ortools"
	@touch $@

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

# placer
CRGEN_SOURCES := gen/CMakeLists.txt $(wildcard gen/src/*.cpp gen/src/*.hpp gen/tests/*.cpp gen/tests/*.hpp gen/tests/*.cmake)

crgen: $(CRGEN)

# a cache copied from another checkout names that checkout's sources, so start afresh
$(CRGEN): $(CRGEN_SOURCES) | $(SETUP)
	@grep -qsF "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/gen" build/crgen/CMakeCache.txt || rm -rf build/crgen
	cmake -S gen -B build/crgen -DZ3_ROOT="$$($(PY) -c 'import os, z3; print(os.path.dirname(z3.__file__))')" >/dev/null
	cmake --build build/crgen -j 2
	@touch $@

plans: $(foreach cell,$(PLACED),build/plan/$(cell).json) $(foreach case,$(PLACED_CASES),build/plan/cases/$(case).json) \
       $(foreach name,$(ROUTED) $(ROUTED_CASES),build/plan/routed/$(name).json)

build/plan/%.json: cells/$$*/$$*.cdl $(TEMPLATE) $(CRGEN)
	@mkdir -p $(@D)
	$(CRGEN) --template $(TEMPLATE) --rlimit $(RLIMIT) --place-only -o $@ $<

build/plan/cases/%.json: tests/cases/%.cdl $(TEMPLATE) $(CRGEN)
	@mkdir -p $(@D)
	$(CRGEN) --template $(TEMPLATE) --rlimit $(RLIMIT) --place-only -o $@ $<

build/plan/routed/%.json: $$(firstword $$(wildcard cells/$$*/$$*.cdl tests/cases/$$*.cdl)) $(TEMPLATE) $(CRGEN)
	@mkdir -p $(@D)
	$(CRGEN) --template $(TEMPLATE) --rlimit $(RLIMIT) -o $@ $<

# routing of every placed cell that does not route, each its own job: exit 2 (no route within the
# budget) is recorded, anything else fails
ATTEMPTS := $(foreach name,$(UNROUTED) $(UNROUTED_CASES),build/route/$(name).status)

route-attempts: $(ATTEMPTS)
	@cat $^ > build/route/attempts.txt; cat build/route/attempts.txt

build/route/%.status: $(CRGEN)
	@mkdir -p $(@D); cdl=$$(ls cells/$*/$*.cdl tests/cases/$*.cdl 2>/dev/null | head -n 1); begin=$$SECONDS; \
	$(CRGEN) --template $(TEMPLATE) --rlimit $(RLIMIT) --wider $(or $(WIDER_$*),4) -o build/route/$*.json $$cdl \
	  > build/route/$*.log 2>&1; code=$$?; \
	echo "$* exit $$code in $$((SECONDS - begin)) s: $$(head -n 1 build/route/$*.log)" > $@; \
	case $$code in 0|2) ;; *) cat $@; exit 1 ;; esac

# every plan against its CDL and CP-SAT's proved optimum; a plan that crgen refused to write fails the stage,
# and the others are still checked, so that a placement fault shows in their messages too
check-plans: $(CRGEN) | $(SETUP)
	@start=$$SECONDS; status=0; \
	$(MAKE) -k plans || status=1; \
	check() { if [ -f $$1 ]; then $(PY) gen/plan_check.py --template $(TEMPLATE) --plan $$1 --cdl $$2 --time $(CPSAT_TIME) || status=1; \
	          else echo "plan check: no plan $$1"; status=1; fi; }; \
	for cell in $(PLACED); do check build/plan/$$cell.json cells/$$cell/$$cell.cdl; done; \
	for case in $(PLACED_CASES); do check build/plan/cases/$$case.json tests/cases/$$case.cdl; done; \
	for cell in $(ROUTED); do check build/plan/routed/$$cell.json cells/$$cell/$$cell.cdl; done; \
	for case in $(ROUTED_CASES); do check build/plan/routed/$$case.json tests/cases/$$case.cdl; done; \
	echo "stage check-plans: $$((SECONDS - start)) s"; exit $$status

# pre-layout truth tables at tt and ss, every output within 10 % of its rail
TRUTH_CELLS := crfa14_1 crmux2_cmos_1 crmux2_tg_1 crmux2_pt_1

truth: | $(SETUP)
	@start=$$SECONDS; status=0; \
	for cell in $(TRUTH_CELLS); do $(PY) study/adder/truth.py --cell $$cell --out build/truth || status=1; done; \
	echo "stage truth: $$((SECONDS - start)) s"; exit $$status

# widths of z3, greedy, CP-SAT and the kit, for doc/solver.md
solver-table: plans
	$(PY) study/solver/table.py --time $(CPSAT_TIME) $(PLACED)

build/gds/%.gds: $$(PLAN_$$*) $(TEMPLATE) gen/draw_cell.py | $(SETUP)
	@mkdir -p $(@D)
	$(OWN_TMP) $(KLAYOUT) -zz -r gen/draw_cell.py -rd plan=$< -rd template=$(TEMPLATE) -rd out=$@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl cells/$$*/$$*.v $(TEMPLATE) gen/write_lef.py | $(SETUP)
	@mkdir -p $(@D)
	$(PY) gen/write_lef.py --gds $< --cdl cells/$*/$*.cdl --verilog cells/$*/$*.v --template $(TEMPLATE) -o $@

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	$(OWN_TMP) $(SIGNOFF) extract $(CONFIG) $*

views: $(LEF)
	@for cell in $(CELL); do cmp -s build/lef/$$cell.lef cells/$$cell/$$cell.lef || cp -v build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

template: | $(SETUP)
	$(PY) template/extract_template.py -o $(TEMPLATE)

# tests/test_routed_drc.py draws the routed cases' plans
unit: $(SETUP) $(CRGEN) $(foreach case,$(ROUTED_CASES),build/plan/routed/$(case).json)
	@start=$$SECONDS; status=0; \
	(cd build/crgen && ctest --output-on-failure -j "$$(nproc)") || status=1; \
	$(PY) -m pytest -q tests || status=1; \
	echo "stage unit: $$((SECONDS - start)) s"; exit $$status

signoff: gds lef extract plans
	@start=$$SECONDS; $(SIGNOFF) run $(CONFIG); status=$$?; echo "stage signoff: $$((SECONDS - start)) s"; exit $$status

test: setup unit check-plans truth signoff

clean:
	rm -rf build

# creinvn_2 beside the kit's sg13g2_einvn_2, both from signoff extract
study-einvn: build/extracted/creinvn_2.spice build/extracted/sg13g2_einvn_2.spice | $(SETUP)
	$(PY) study/compare/einvn.py --deck benches/cmp_einvn_2.sp --out build/study

build/extracted/sg13g2_%.spice:
	$(OWN_TMP) $(SIGNOFF) extract $(CONFIG) sg13g2_$*
