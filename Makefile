# make sample   the CI sample: INVx1 and XNOR2xp5 at four corners
# make lib      the whole R library at nine corners
# make con-sweep  FAx1's delays to SN against the CON load at the nine corners
# make test     the unit tests
# make report   error histograms by arc class of the last droop_r sign-off, into reports/droop_r.md
# make check-carry   FAx1's CON to SN tables of the whole library against fresh ngspice runs, after make lib
# make check-sample  ECSM playback and report_dcalc on the sample, after make sample
# make check-lib     ECSM playback, report_dcalc, FAx1's sum through its carry, the timed paths and SDF on the whole library, after make lib
# make checks-report the sections of the own checks into reports/checks_r.md, after make check-sample check-lib
# make paths-report  the timed-path sections of the sample, the whole library and the kit's tables into reports/paths_r.md
# make kit-library   the kit's own tables of the catalogue cells at its three nominal corners, into build/kitlib
# make capacitance-study  report_dcalc of the nine-cell netlist with each pin capacitance definition, after make lib
# make psij          the jitter model of the INVx1 to INVx8 chain against ngspice at tt_700mv_25c, and at zero frequency
# make psij-zero     the jitter model at zero frequency against ngspice runs with each rail shifted, as CI runs it
# make psij-study    the step study of the jitter reference transients at tt_700mv_25c, ss_560mv_100c and ff_770mv_0c
# make psij-budget   the jitter model against 1,000-bit transients at ten amplitudes, for the speed-up budget
# make psij-corners  the jitter chain at the eight other corners
# make psij-report   reports/psij.md from the results above
# RUN prefixes every characterisation job, e.g. make -j200 lib RUN="srun -n1 -c1"

FLAVOUR ?= R
VENV ?= build/venv
PYTHON ?= $(VENV)/bin/python
UVDROP ?= $(VENV)/bin/uvdrop
RUN ?=

SAMPLE_CELLS := INVx1 XNOR2xp5
SAMPLE_CORNERS := tt_700mv_25c tt_630mv_25c ss_560mv_100c ff_770mv_0c
LIB_CELLS := INVx1 INVx2 INVx4 INVx8 BUFx4f AOI221xp5 XNOR2xp5 MAJx2 FAx1
LIB_CORNERS := tt_700mv_25c tt_665mv_25c tt_630mv_25c ss_630mv_100c ss_595mv_100c ss_560mv_100c ff_770mv_0c ff_735mv_0c ff_700mv_0c

SAMPLE_FRAGMENT := build/cells/R/tt_630mv_25c/INVx1.lib
SAMPLE_COMMITTED := libs/samples/INVx1_ASAP7_75t_R_tt_630mv_25c.lib

KIT_STAMP := build/kit/$(FLAVOUR)/stamp
CHARACTERISE_SOURCES := $(shell find uvdrop -name '*.py') $(wildcard decks/*.sp) cells.toml
LIBERTY_SOURCES := uvdrop/liberty.py uvdrop/window.py uvdrop/fanout.py uvdrop/grid.py uvdrop/measure.py uvdrop/arcs.py uvdrop/results.py
CON_SWEEP_JOBS ?= 3
CON_SWEEP_PINS := $(foreach corner,$(LIB_CORNERS),$(addprefix build/arcs/$(FLAVOUR)/$(corner)/INVx1/,pins.json A-Y.json chain.json))

# the set of jobs: the sample unless the goal is lib or con-sweep, whose INVx1 pin results come from
# the rules of the whole library
ifneq ($(filter lib con-sweep,$(MAKECMDGOALS)),)
ifneq ($(and $(filter con-sweep,$(MAKECMDGOALS)),$(filter all sample samples,$(MAKECMDGOALS))),)
$(error make con-sweep uses the job rules of the whole library; run make sample on its own)
endif
JOB_SET := lib
JOB_CELLS := $(LIB_CELLS)
JOB_CORNERS := $(LIB_CORNERS)
LIB_ROOT := build/lib
else
JOB_SET := sample
JOB_CELLS := $(SAMPLE_CELLS)
JOB_CORNERS := $(SAMPLE_CORNERS)
LIB_ROOT := build/sample/lib
endif
JOBS_MK := build/make/$(JOB_SET).mk
BUILD_LOCK := build/make/build.lock

.PHONY: all sample lib con-sweep test venv samples clean-run locked report sample-report check-carry \
	check-sample check-lib checks-report $(foreach set,sample lib,$(foreach check,ecsm dcalc map sdf,check-$(check)-$(set))) \
	check-through-lib check-paths-sample check-paths-fanout check-paths-tree check-paths-lib check-paths-kit paths-report capacitance-study \
	psij psij-zero psij-study psij-budget psij-corners psij-report
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

$(KIT_STAMP): cells.toml uvdrop/kit.py uvdrop/cells.py uvdrop/corners.py | $(VENV)/stamp
	$(UVDROP) kit --flavour $(FLAVOUR)
	touch $@

$(JOBS_MK): cells.toml uvdrop/make.py uvdrop/arcs.py $(KIT_STAMP)
	$(UVDROP) jobs --flavour $(FLAVOUR) $(addprefix --cell ,$(JOB_CELLS)) $(addprefix --corner ,$(JOB_CORNERS)) --out $@ --library-root $(LIB_ROOT)

# A build holds one lock for the clone while an inner make reads its job rules and builds,
# because the sample and the whole library share their arc results and fragments. A second
# make stops here. One that passed this check in the same instant waits in flock for the first
# and then finds its targets up to date.
ifneq ($(filter test venv clean-run report sample-report kit-library checks-report check-% capacitance-study capacitance-study/% psij psij-%,$(MAKECMDGOALS)),)
else ifeq ($(BUILD_LOCKED),)
ifneq ($(shell mkdir -p build/make && flock --nonblock $(BUILD_LOCK) true || echo held),)
$(error another make is building in this clone ($(BUILD_LOCK) is held); wait for it to finish)
endif
$(or $(MAKECMDGOALS),all): locked ; @:

locked:
	@flock $(BUILD_LOCK) $(MAKE) --no-print-directory BUILD_LOCKED=1 $(MAKECMDGOALS)
else
include $(JOBS_MK)

all: sample

# the job results first, longest first, so that -j starts the slow arcs early
sample lib: $(JOB_RESULTS) $(LIBRARIES)

samples: $(SAMPLE_FRAGMENT)
	cp $(SAMPLE_FRAGMENT) $(SAMPLE_COMMITTED)

# CON_SWEEP_JOBS worker processes, each running one ngspice at a time
con-sweep: $(CON_SWEEP_PINS)
	$(UVDROP) con-sweep --flavour $(FLAVOUR) $(addprefix --corner ,$(LIB_CORNERS)) --jobs $(CON_SWEEP_JOBS)
endif

test: $(VENV)/stamp
	$(PYTHON) -m pytest -q

# The words that name a sign-off run in its report. The commit is the one checked out when the
# report is written, so write it at the commit that the libraries were built and signed off at.
report_run = `signoff run signoff/$(1).toml`, report.json of $(shell date -u -r build/signoff/$(1)/report.json '+%Y-%m-%d %H:%M UTC' 2>/dev/null), commit $(shell git rev-parse --short HEAD)

report: $(VENV)/stamp
	$(UVDROP) report --signoff build/signoff/droop_r --jobs build/make/lib.txt --run '$(call report_run,droop_r)' \
		--figures build/reports/droop_r --out reports/droop_r.md --title "Whole R library"

sample-report: $(VENV)/stamp
	$(UVDROP) report --signoff build/signoff/sample --jobs build/make/sample.txt --run '$(call report_run,sample)' \
		--figures build/reports/sample --out build/reports/sample.md

# The jitter targets run the package of this folder with python -m, as signoff/psij.toml does.
PSIJ_CORNER := tt_700mv_25c
PSIJ_STUDY_CORNERS := tt_700mv_25c ss_560mv_100c ff_770mv_0c
PSIJ := $(PYTHON) -m uvdrop psij

psij: $(KIT_STAMP)
	$(PSIJ) chain --corner $(PSIJ_CORNER)
	$(MAKE) psij-zero

psij-zero: $(KIT_STAMP)
	$(PSIJ) zero --corner $(PSIJ_CORNER)

psij-study: $(KIT_STAMP)
	$(foreach corner,$(PSIJ_STUDY_CORNERS),$(PSIJ) study --corner $(corner) &&) true

psij-budget: $(KIT_STAMP)
	$(PSIJ) chain --corner $(PSIJ_CORNER) --bits 1000 --out build/psij/$(PSIJ_CORNER)/budget.json

PSIJ_OTHER_CORNERS := $(filter-out $(PSIJ_CORNER),$(LIB_CORNERS))

psij-corners: $(KIT_STAMP)
	$(foreach corner,$(PSIJ_OTHER_CORNERS),$(PSIJ) chain --corner $(corner) --out build/psij/corners/$(corner).json &&) true

psij-report: $(VENV)/stamp
	$(PSIJ) report $(foreach corner,$(PSIJ_OTHER_CORNERS),--corner-result build/psij/corners/$(corner).json) \
		$(foreach corner,$(PSIJ_STUDY_CORNERS),--study build/psij/step_study_$(corner).json)

# reads the libraries that make lib merged, and takes no build lock
check-carry: $(VENV)/stamp
	$(UVDROP) check carry --flavour $(FLAVOUR) $(addprefix --corner ,$(LIB_CORNERS)) --library-root build/lib

# The own checks read the libraries that make sample or make lib merged, and take no build lock. One
# job a corner removes that corner's result and writes it again, and a miss there does not stop make.
# The last step reads the result of every corner, writes the section and fails on a missing result
# or a miss.
SAMPLE_LIBRARIES := build/sample/lib
LIB_LIBRARIES := build/lib
SAMPLE_NETLIST := tests/cases/dcalc_sample.v
LIB_NETLIST := tests/cases/dcalc_cells.v
SAMPLE_WORDS := the sample
LIB_WORDS := the whole library
ECSM_HEADING := ECSM playback
DCALC_HEADING := report_dcalc
THROUGH_HEADING := FAx1's sum through its carry
MAP_HEADING := Mapping onto the library
SDF_HEADING := SDF written and read back
MAP_DESIGN := tests/cases/parity_tree.v
# ABC maps the parity tree onto no written library, so the sample's timed design is the same tree
# written out as XNOR2xp5 and INVx1 instances
SAMPLE_TIMED := tests/cases/parity_tree_gates.v
# an INVx1 chain whose every net carries lightly loaded receivers, timed on the sample libraries
FANOUT_LIBRARIES := $(SAMPLE_LIBRARIES)
FANOUT_CORNERS := $(SAMPLE_CORNERS)
FANOUT_TIMED := tests/cases/fo4_chain.v
FANOUT_WORDS := the sample's FO4 chain
# the same chain with every off-path receiver switching a fanout of four
TREE_LIBRARIES := $(SAMPLE_LIBRARIES)
TREE_CORNERS := $(SAMPLE_CORNERS)
TREE_TIMED := tests/cases/fo4_tree.v
TREE_WORDS := the sample's FO4 tree
LIB_TIMED := tests/cases/paths_cells.v
ecsm_options = --library-root $($(1)_LIBRARIES)
dcalc_options = --library-root $($(1)_LIBRARIES) --netlist $($(1)_NETLIST)
through_options = --library-root $($(1)_LIBRARIES)
map_options = --library-root $($(1)_LIBRARIES) --design $(MAP_DESIGN)
sdf_options = --library-root $($(1)_LIBRARIES) --netlist $($(1)_TIMED)
paths_options = --library-root $($(1)_LIBRARIES) --netlist $($(1)_TIMED)
PATHS_HEADING := Timed paths
# the kit's own tables at its nominal corners, beside the whole library and never gated
KIT_LIBRARIES := build/kitlib
KIT_CORNERS := tt_700mv_25c ss_630mv_100c ff_770mv_0c
KIT_TIMED := $(LIB_TIMED)
KIT_WORDS := the kit's own tables

# The mapping check stays out of these two: Yosys 0.69's ABC maps onto none of the libraries (see
# signoff/pending), and its targets check-map-sample and check-map-lib run it on its own.
check-sample: check-ecsm-sample check-dcalc-sample check-paths-sample check-paths-fanout check-paths-tree check-sdf-sample
check-lib: check-ecsm-lib check-dcalc-lib check-through-lib check-paths-lib check-sdf-lib

define check_rules
check-$(1)-$(2): $$(addprefix check-$(1)-$(2)/,$$($(3)_CORNERS))
	$$(UVDROP) check section $(1) $$(addprefix --corner ,$$($(3)_CORNERS)) --results build/checks/$(2)/$(1) \
		--section build/checks/$(2)/$(1).md --heading "$$($(4)_HEADING) on $$($(3)_WORDS)"

check-$(1)-$(2)/%: | $$(VENV)/stamp
	rm -f build/checks/$(2)/$(1)/$$*.json
	-$$(UVDROP) check $(1) --flavour $$(FLAVOUR) $$(call $(1)_options,$(3)) --corner $$* --out build/checks/$(2)/$(1)
endef

$(eval $(call check_rules,ecsm,sample,SAMPLE,ECSM))
$(eval $(call check_rules,dcalc,sample,SAMPLE,DCALC))
$(eval $(call check_rules,ecsm,lib,LIB,ECSM))
$(eval $(call check_rules,dcalc,lib,LIB,DCALC))
$(eval $(call check_rules,through,lib,LIB,THROUGH))
$(eval $(call check_rules,map,sample,SAMPLE,MAP))
$(eval $(call check_rules,sdf,sample,SAMPLE,SDF))
$(eval $(call check_rules,map,lib,LIB,MAP))
$(eval $(call check_rules,sdf,lib,LIB,SDF))
$(eval $(call check_rules,paths,sample,SAMPLE,PATHS))
$(eval $(call check_rules,paths,fanout,FANOUT,PATHS))
$(eval $(call check_rules,paths,tree,TREE,PATHS))
$(eval $(call check_rules,paths,lib,LIB,PATHS))
$(eval $(call check_rules,paths,kit,KIT,PATHS))

# CHECKS_RUN names the runs of the sections: their commands, the commits of the checks and of the
# libraries, and the dates
checks-report: $(VENV)/stamp
	$(UVDROP) check report --title "Checks of the whole R library" --run '$(CHECKS_RUN)' \
		$(foreach set,sample lib,$(foreach check,ecsm dcalc,--section build/checks/$(set)/$(check).md)) \
		--section build/checks/lib/through.md $(foreach set,sample lib,--section build/checks/$(set)/sdf.md) --out reports/checks_r.md

# PATHS_RUN names the runs of the timed-path sections in the same way
paths-report: $(VENV)/stamp
	$(UVDROP) check report --title "Timed paths of the whole R library" --run '$(PATHS_RUN)' \
		$(foreach set,sample fanout tree lib kit,--section build/checks/$(set)/paths.md) --out reports/paths_r.md

# The kit's own tables of the catalogue cells, for comparison in the timed-path check only. The
# merge reads the kit, not the build, and takes no build lock.
.PHONY: kit-library
kit-library: $(VENV)/stamp
	$(UVDROP) kit-library --flavour $(FLAVOUR) $(addprefix --corner ,$(KIT_CORNERS)) --out build/kitlib

# only the run folders that no running job holds
clean-run: | $(VENV)/stamp
	$(UVDROP) clean-run

# The written libraries of the whole build again, with each definition of the single pin capacitance, under
# build/study/capacitance/DEFINITION/, and on each the report_dcalc check of the nine-cell netlist and the
# timed paths of the whole library's design and the FO4 chain and tree. One job a definition and corner; the last step
# compares them and writes the section.
CAPACITANCE_ROOT := build/study/capacitance
CAPACITANCE_DEFINITIONS := swing trip mean window matched
CAPACITANCE_CORNERS := tt_700mv_25c ss_560mv_100c ff_770mv_0c

CAPACITANCE_TIMED := $(LIB_TIMED) $(FANOUT_TIMED) $(TREE_TIMED)
# the cells that the catalogue writes at a corner, less its omissions
written_cells = $(shell $(PYTHON) -c "from uvdrop.cells import Catalogue; print(*(cell.name for cell in Catalogue('cells.toml').written_cells('$(1)')))")

capacitance-study: $(foreach definition,$(CAPACITANCE_DEFINITIONS),$(addprefix capacitance-study/$(definition)/,$(CAPACITANCE_CORNERS)))
	$(UVDROP) check capacitance --results $(CAPACITANCE_ROOT) $(addprefix --corner ,$(CAPACITANCE_CORNERS)) \
		$(foreach design,$(CAPACITANCE_TIMED),--design $(basename $(notdir $(design)))) --section $(CAPACITANCE_ROOT)/capacitance.md

# the first definition's run of a corner fills the cache with the netlist's transient, which is the same for all
$(foreach corner,$(CAPACITANCE_CORNERS),$(foreach definition,$(wordlist 2,$(words $(CAPACITANCE_DEFINITIONS)),$(CAPACITANCE_DEFINITIONS)),\
	$(eval capacitance-study/$(definition)/$(corner): capacitance-study/$(firstword $(CAPACITANCE_DEFINITIONS))/$(corner))))

capacitance-study/%: | $(VENV)/stamp
	$(eval study_definition := $(firstword $(subst /, ,$*)))
	$(eval study_corner := $(lastword $(subst /, ,$*)))
	$(foreach cell,$(call written_cells,$(study_corner)),$(UVDROP) liberty --flavour $(FLAVOUR) --corner $(study_corner) --cell $(cell) \
		--capacitance $(study_definition) --out $(CAPACITANCE_ROOT)/$(study_definition)/cells &&) true
	$(UVDROP) merge --flavour $(FLAVOUR) --corner $(study_corner) --cells $(CAPACITANCE_ROOT)/$(study_definition)/cells \
		--out $(CAPACITANCE_ROOT)/$(study_definition)/lib
	rm -f $(CAPACITANCE_ROOT)/$(study_definition)/dcalc/$(study_corner).json
	-$(UVDROP) check dcalc --flavour $(FLAVOUR) --library-root $(CAPACITANCE_ROOT)/$(study_definition)/lib \
		--netlist $(LIB_NETLIST) --corner $(study_corner) --out $(CAPACITANCE_ROOT)/$(study_definition)/dcalc
	$(foreach design,$(CAPACITANCE_TIMED),rm -f $(CAPACITANCE_ROOT)/$(study_definition)/paths/$(basename $(notdir $(design)))/$(study_corner).json; \
		$(UVDROP) check paths --flavour $(FLAVOUR) --library-root $(CAPACITANCE_ROOT)/$(study_definition)/lib --netlist $(design) \
		--corner $(study_corner) --out $(CAPACITANCE_ROOT)/$(study_definition)/paths/$(basename $(notdir $(design))) || true;)
