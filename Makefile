# The same defaults as .ci/run, so that make works from a clean login too
PDK_ROOT ?= /opt/pdk
RUSTUP_HOME ?= /root/.rustup
ifeq ($(origin PYTHON_EXE),undefined)
PYTHON_EXE := $(shell for candidate in /opt/eda/bin/python3 python3; do \
  $$candidate -c 'import klayout.db' >/dev/null 2>&1 && { echo $$candidate; break; }; done)
endif
export RUSTUP_HOME
export PATH := $(PATH):/root/.cargo/bin
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CARGO ?= cargo
export PDK_ROOT
# The target folder is always this tree's own, so that a copy of the project
# (signoff's fault runs) never writes into the original's binaries. The
# registry may come from outside: .ci/run sets it to the original's
# build/cargo, so that a copy, whose built files keep their times, finds its
# dependencies' sources where they were built and compiles only this crate
# again (163 s of CPU, 93 s on two cores, without LTO). With the copy's own
# registry every dependency counted as moved and was compiled again too
# (460 s of CPU with LTO). Runs in doc/budget.md, Two cores.
export CARGO_HOME ?= $(CURDIR)/build/cargo
export CARGO_TARGET_DIR := $(CURDIR)/build/target
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

CELLS := shbinv_nx1 shbtri_nx1 shdfr shodfr_bt
# signoff/shoreflop.toml and char take these
CHARACTERISED := shbinv_nx1 shbtri_nx1 shdfr shodfr_bt
# the cells with a flip-flop, whose CLK lengths make check-clock-length compares
REGISTERED := shdfr shodfr_bt
CORNERS := typ slow fast
TYP_LIB := lib/shoreflop_typ_1p20V_25C.lib
PAD_TYP_LIB := lib/shoreflop_pad_typ_1p20V_25C.lib
BIN := build/target/release/shoreflop
TIMED := scripts/timed
# KLayout 0.30.8 crashed twice (signal 11, in a free) in the deep-mode pairs
# run with eight threads; runs with three threads, or held to two cores, did
# not. run_drc.py takes the thread count from --density_thr for every table,
# not only for density.
DRC_THREADS ?= 1
DRC := $(PYTHON_EXE) $(KLAYOUT_PATH)/tech/drc/run_drc.py --no_density --density_thr=$(DRC_THREADS)
DRC_COUNT := $(PYTHON_EXE) scripts/drc_count.py
ROUTER_CELL := tests/cases/router_cell
ROUTER_CASES := tests/fixtures/router-cases
POWER_CELL := tests/cases/power_cell
RSIL_CELL := tests/cases/rsil_cell

gen_options_shbinv_nx1 := --stage inv --drive nx1
gen_options_shbtri_nx1 := --stage inv --tristate --drive nx1
gen_options_shdfr := --ff dfr --stage none
gen_options_shodfr_bt := --ff dfr --drive nx2
# The Verilog of a characterised cell carries specify delays from the committed typ
# Liberty; a cell before its first characterisation has none.
$(foreach c,$(CHARACTERISED),$(eval liberty_$(c) := $(TYP_LIB)))
liberty_shodfr_bt := $(PAD_TYP_LIB)
$(foreach c,$(CHARACTERISED),$(eval gen_options_$(c) += --liberty $(liberty_$(c))))

.PHONY: bank-probe bank-probe-check bank-probe-test budget all devices cells views gds extracted lib datasheet compare timing-bench ci-char ci-drc check-devices check-router-cell check-router-cases check-power-cell check-wide-space check-current check-clock-length check-energy sizing sizing-registered sizing-extracted test ci signoff pending clean
.DELETE_ON_ERROR:

all: cells lib

# BUILD

$(BIN): FORCE
	$(CARGO) build --locked --release --quiet

FORCE:

# The rsil test cell brings the emitter ballast cells into the access-cell checks
build/devices/variants.json: $(BIN) $(ROUTER_CELL)/router_cell.sym $(RSIL_CELL)/rsil_cell.sym
	mkdir -p build/devices
	$(BIN) variants --also $(ROUTER_CELL)/router_cell.sym --also $(RSIL_CELL)/rsil_cell.sym --out $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

build/devices/devices.json: build/devices/variants.json scripts/devices.py
	$(KLAYOUT) -zz -r scripts/devices.py -rd variants=build/devices/variants.json -rd out=build/devices

devices: build/devices/devices.json

define CELL_RULES
build/views/$(1)/$(1).sym: build/devices/devices.json $$(BIN) $$(or $$(liberty_$(1)),$(TYP_LIB))
	$$(BIN) gen $$(gen_options_$(1)) --out build/views/$(1) --devices build/devices/devices.json

build/gds/$(1).gds: build/views/$(1)/$(1).sym
	$$(BIN) route build/views/$(1) --out build/gds --devices build/devices

build/views/$(1)/$(1).lef: build/gds/$(1).gds
	$$(BIN) abstract build/views/$(1) --gds $$< --out build/views/$(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

cells: $(foreach c,$(CELLS),build/views/$(c)/$(c).lef)

gds: $(foreach c,$(CELLS),build/gds/$(c).gds)

views: cells
	for cell in $(CELLS); do \
	  mkdir -p cells/$$cell; \
	  for view in sym cdl v lef; do cp build/views/$$cell/$$cell.$$view cells/$$cell/; done; \
	done
	mkdir -p lib
	if ls build/lib/*.lib >/dev/null 2>&1; then cp build/lib/*.lib lib/; fi

# CHARACTERISATION
# Two processes a corner, side by side, on the netlists that signoff extracts:
# the registered cells with a stage form the shoreflop_pad library, whose
# searches cost more than the rest of the library together. make views copies
# the Liberty into lib/; the Verilog's specify delays come from the committed
# typ Liberty of each cell's library.

CORE_CELLS := shbinv_nx1,shbtri_nx1,shdfr
PAD_CELLS := shodfr_bt

extracted: cells
	$(SIGNOFF) extract signoff/shoreflop.toml $(CHARACTERISED)

char-%:
	$(BIN) char --corner $* --cells $(CORE_CELLS) --out build/lib/core-$*

pad-%:
	$(BIN) char --corner $* --cells $(PAD_CELLS) --out build/lib/pad-$*

lib: extracted
	$(MAKE) --no-print-directory -j6 $(foreach c,$(CORNERS),char-$(c) pad-$(c))
	cp build/lib/core-*/*.lib build/lib/pad-*/*.lib build/lib/

# DATASHEET
# char runs again on the stage cells with the clock and PRBS7 benches, into
# its own folder so that build/lib keeps the whole library. The registered
# cells' rows come from the committed Liberty, and shoreflop settle gives
# shodfr_bt its PRBS7 rate at each corner from one settled run and seven
# probes into the same folder. The metered SOA benches give every current
# limit. The stage cells' PRBS grid takes a quarter of an hour and settle
# about 20 minutes of one core a corner, so make ci leaves them out and the
# table is committed.

DATASHEET_CELLS := shbinv_nx1,shbtri_nx1
SETTLED_CELL := shodfr_bt

sheet-%:
	$(BIN) char --corner $* --cells $(DATASHEET_CELLS) --out build/datasheet --datasheet

settle-%:
	$(BIN) settle $(SETTLED_CELL) --corner $* --out build/datasheet

meter-%:
	$(BIN) current $* --rate 1 --out build/current > /dev/null

datasheet: extracted
	$(MAKE) --no-print-directory -j3 $(foreach c,$(CORNERS),sheet-$(c) settle-$(c))
	$(MAKE) --no-print-directory -j3 $(foreach c,$(CURRENT_CELLS),meter-$(c))
	$(BIN) datasheet --figures build/datasheet --routes build/gds --current build/current --out doc/datasheet.md \
	  --run "\`make datasheet\` on the tree of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')"

# COMPARISON
# Our cells beside the kit's, from the committed Liberty and LEFs and the kit's
# Liberty at typ and slow, with two kit cells simulated again at typ from the
# kit's netlist (a few seconds). make ci leaves it out.

compare: $(BIN)
	$(BIN) compare --out doc/comparison.md --runs build/compare

# TIMING BENCH
# The PRBS7 part of timing_shodfr_bt runs at the lowest maximum rate that the
# committed datasheet gives shodfr_bt; a unit test holds the committed deck to
# this target's output, so a new datasheet rate fails the tests until the
# bench is written again.

timing-bench: $(BIN)
	$(BIN) timing-bench --rate-from doc/datasheet.md --out benches/timing_shodfr_bt.sp

# OWN CHECKS
# The access cells alone and abutted in pairs, the router and power test cells
# and the drawn router cases, each through the kit's DRC deck; signoff judges the
# library cells themselves.

check-devices: build/devices/devices.json
	$(DRC) --path=build/devices/devices.gds --topcell=sf_check_alone --run_dir=build/drc/alone > build/drc_alone.log 2>&1 || true
	$(DRC_COUNT) build/drc/alone || { tail -n 20 build/drc_alone.log; exit 1; }
	$(DRC) --path=build/devices/devices.gds --topcell=sf_check_pairs --run_dir=build/drc/pairs > build/drc_pairs.log 2>&1 || true
	$(DRC_COUNT) build/drc/pairs || { tail -n 20 build/drc_pairs.log; exit 1; }

check-router-cell: build/devices/devices.json $(BIN)
	$(BIN) route $(ROUTER_CELL) --out build/gds --devices build/devices
	$(DRC) --path=build/gds/router_cell.gds --topcell=router_cell --run_dir=build/drc/router_cell > build/drc_router_cell.log 2>&1 || true
	$(DRC_COUNT) build/drc/router_cell || { tail -n 20 build/drc_router_cell.log; exit 1; }
	$(PYTHON_EXE) scripts/router_cell_features.py build/gds/router_cell.gds

# The wide-line spaces (M1.e, M1.f, Mn.e, Mn.f) of the library cells and of the access
# cells alone and in pairs, without the shielding that lets the kit's deck pass a wide
# line beside another (scripts/wide_space.py), with the values of the deck's rule table
WIDE_SPACE := $(PYTHON_EXE) scripts/wide_space.py --rules $(KLAYOUT_PATH)/tech/drc/rule_decks/sg13g2_tech_default.json

check-wide-space: build/devices/devices.json $(foreach c,$(CELLS),build/gds/$(c).gds)
	status=0; \
	$(WIDE_SPACE) --gds build/devices/devices.gds --top sf_check_alone --top sf_check_pairs || status=1; \
	for cell in $(CELLS); do $(WIDE_SPACE) --gds build/gds/$$cell.gds --top $$cell || status=1; done; \
	exit $$status

# Each drawn case is routed in a folder of its own and counted the same way. A case in
# MISSES may fail as a listed miss; a crash or an unread report never passes.
check-router-cases: build/devices/devices.json $(BIN)
	$(PYTHON_EXE) tests/router_cases.py --cases $(ROUTER_CASES) --bin $(BIN) --devices build/devices \
	  --out build/gds --work build/router-cases --runs build/drc --drc "$(DRC)" --count "$(DRC_COUNT)"

# The power test cell routes pw 480 nm wide with two cuts a via, and its route report
# must give that width on each metal and that count on each via layer.
check-power-cell: build/devices/devices.json $(BIN)
	rm -rf build/gds/power_cell.gds build/gds/power_cell.route.txt build/drc/power_cell
	$(BIN) route $(POWER_CELL) --out build/gds --devices build/devices
	$(DRC) --path=build/gds/power_cell.gds --topcell=power_cell --run_dir=build/drc/power_cell > build/drc_power_cell.log 2>&1 || true
	$(DRC_COUNT) build/drc/power_cell || { tail -n 20 build/drc_power_cell.log; exit 1; }
	for row in "pw Metal1 0.48 -" "pw Via1 - 2" "pw Metal2 0.48 -" "pw Via2 - 2" "pw Metal3 0.48 -" "pv Metal2 1.40 -" "pv Via2 - 12" "pv Metal3 1.40 -"; do \
	  grep -qx "$$row" build/gds/power_cell.route.txt || { echo "power_cell: the route report lacks '$$row'"; exit 1; }; \
	done

# Every registered cell routes CLK to the library's target length (src/gen.rs); their
# route reports must agree within twice its tolerance, 0.5 um.
check-clock-length: $(foreach c,$(REGISTERED),build/gds/$(c).gds)
	$(BIN) clock-length $(foreach c,$(REGISTERED),build/gds/$(c).route.txt)

# POWER-PATH CURRENT
# Each stage cell's SOA bench runs at the fast corner on a copy of the extracted
# cell with a 0 V meter at each terminal of the stage. Every branch of bu, bd,
# eb, the output and the stage's supply connections is held to the least
# element of its net in the route report, at the fast maximum rate that the
# committed doc/datasheet.md gives the cell.

CURRENT_CELLS := shbinv_nx1 shbtri_nx1 shodfr_bt

current-%:
	$(BIN) current $* --rate-from doc/datasheet.md --out build/current

check-current: $(BIN) $(foreach c,$(CURRENT_CELLS),build/gds/$(c).gds)
	$(SIGNOFF) extract signoff/shoreflop.toml $(CURRENT_CELLS)
	$(MAKE) --no-print-directory -k -j3 $(foreach c,$(CURRENT_CELLS),current-$(c))

# ENERGY CHECK
# The A-to-Y rise_power and fall_power of shbtri_nx1 at the slowest index slew,
# at the lightest and the rated load, simulated again on the extracted cell in a
# deck of its own (no pull on Y) and held to the committed Liberty within 5 % at
# each corner, about 16 s a corner.

ENERGY_CELL := shbtri_nx1

energy-%:
	$(BIN) energy-check $(ENERGY_CELL) --corner $*

check-energy: $(BIN) build/gds/$(ENERGY_CELL).gds
	$(SIGNOFF) extract signoff/shoreflop.toml $(ENERGY_CELL)
	$(MAKE) --no-print-directory -k -j3 $(foreach c,$(CORNERS),energy-$(c))

# COST OF ONE TRANSIENT
# One edge of the extracted shbinv_nx1 at typ and slow, for doc/budget.md

budget: cells
	$(SIGNOFF) extract signoff/shoreflop.toml shbinv_nx1
	scripts/edge_budget.sh

# SIZING STUDY
# The stage sizes in src/circuit.rs come from these runs. Each takes a few
# minutes of ngspice, so make ci leaves them out; the reports are committed.

sizing: $(BIN)
	$(BIN) size --n-width 16000 --out build/sizing/shbinv_nx1 > /dev/null
	$(BIN) size --tristate --n-width 12000 --out build/sizing/shbtri_nx1 > /dev/null
	mkdir -p doc/sizing
	cp build/sizing/shbinv_nx1/report.md doc/sizing/shbinv_nx1.md
	cp build/sizing/shbtri_nx1/report.md doc/sizing/shbtri_nx1.md

# The registered stage is balanced on its extracted layout: every candidate is
# generated, routed and extracted in its own folder (about an hour on three cores).
sizing-registered: $(BIN)
	$(BIN) size --registered --workers 3 --out build/sizing/shodfr_bt > /dev/null
	cp build/sizing/shodfr_bt/report.md doc/sizing/shodfr_bt.md

sizing-extracted: cells
	$(SIGNOFF) extract signoff/shoreflop.toml shbinv_nx1 shbtri_nx1
	$(BIN) size --extracted build/extracted/shbinv_nx1.spice --out build/sizing/shbinv_nx1_extracted > /dev/null
	$(BIN) size --tristate --extracted build/extracted/shbtri_nx1.spice --out build/sizing/shbtri_nx1_extracted > /dev/null
	cp build/sizing/shbinv_nx1_extracted/report.md doc/sizing/shbinv_nx1_extracted.md
	cp build/sizing/shbtri_nx1_extracted/report.md doc/sizing/shbtri_nx1_extracted.md

# BANK PROBE
# Eight shodfr_bt slices and an 8-bit counter through ORFS to detail route on
# the committed LEF and typ Liberty, then the check of every PAD net. Every
# output stays under build/bank-probe. make ci leaves it out.

FLOW_HOME ?= /opt/orfs/flow
BANK_PROBE_WORK := $(CURDIR)/build/bank-probe
BANK_PROBE_ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
  DESIGN_CONFIG=$(CURDIR)/bank/probe/config.mk WORK_HOME=$(BANK_PROBE_WORK) NUM_CORES=2
BANK_PROBE_RESULTS := $(BANK_PROBE_WORK)/results/ihp-sg13g2/bank_probe/base

bank-probe:
	rm -rf $(BANK_PROBE_WORK)
	$(BANK_PROBE_ORFS) route
	$(MAKE) --no-print-directory bank-probe-check

bank-probe-check:
	openroad -python -no_init -exit bank/probe/check.py \
	  --odb $(BANK_PROBE_RESULTS)/5_route.odb \
	  --metrics $(BANK_PROBE_WORK)/logs/ihp-sg13g2/bank_probe/base/5_2_route.json \
	  --drc-report $(BANK_PROBE_WORK)/reports/ihp-sg13g2/bank_probe/base/5_route_drc.rpt --slices 8

bank-probe-test:
	openroad -python -no_init -exit bank/probe/test_check.py

# TESTS

test:
	$(CARGO) test --locked --release --quiet
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) --no-print-directory bank-probe-test

signoff: cells
	$(SIGNOFF) run signoff/shoreflop.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

ci:
	$(TIMED) "unit tests" $(MAKE) --no-print-directory test
	$(TIMED) "device export" $(MAKE) --no-print-directory devices
	$(TIMED) "gen, route, abstract" $(MAKE) --no-print-directory cells
	$(TIMED) "clock length" $(MAKE) --no-print-directory check-clock-length
	$(TIMED) "energy check" $(MAKE) --no-print-directory check-energy
	$(TIMED) "characterisation and drc" $(MAKE) --no-print-directory -j2 -Otarget ci-char ci-drc
	$(TIMED) "signoff run" $(MAKE) --no-print-directory signoff
	$(TIMED) "power-path current" $(MAKE) --no-print-directory check-current

# The kit's DRC of the access cells and the router's cells runs one KLayout
# thread at a time, so it shares the machine with characterisation's
# processes rather than leave a core idle before them.
ci-char:
	$(TIMED) "characterisation" $(MAKE) --no-print-directory lib

ci-drc:
	$(TIMED) "access cell drc" $(MAKE) --no-print-directory check-devices
	$(TIMED) "wide-line space" $(MAKE) --no-print-directory check-wide-space
	$(TIMED) "router cell drc" $(MAKE) --no-print-directory check-router-cell
	$(TIMED) "router cases drc" $(MAKE) --no-print-directory check-router-cases check-power-cell

clean:
	rm -rf build/devices build/gds build/views build/drc build/signoff build/extracted build/char build/lib
