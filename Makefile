# ----------------------------------------------------------------------------
# Makefile : build, sign off and test the readout
# ----------------------------------------------------------------------------

PDK_ROOT         ?= /opt/pdk
PDK              ?= sky130A
CARGO            ?= cargo
PYTHON           ?= python3
CARGO_TARGET_DIR := target
FERRY            := $(CARGO_TARGET_DIR)/release/ferry
CONFIG           := signoff/readout.toml

export PDK_ROOT PDK CARGO_TARGET_DIR

.PHONY: all ferry cells schematics signoff test test-crate test-checks check-rings check-centroid check-bodies pending clean

all: signoff

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

ferry:
	$(CARGO) build --locked --release --bin ferry --example bench_cells

cells: ferry
	$(FERRY) build --out build

# The readout cells alone, as schematics: naming one writes all six.
schematics: ferry
	$(FERRY) build --out build column

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: cells
	signoff run $(CONFIG)

check-rings: cells
	$(PYTHON) checks/ring_continuity.py --config $(CONFIG)

check-centroid: ferry
	$(FERRY) centroid

check-bodies: cells
	$(PYTHON) checks/resistor_body.py --config $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

.PHONY: check-datasheet

check-datasheet: cells
	$(PYTHON) checks/datasheet_figures.py doc/primitives.rst --lef build/lef

# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

KIT_LIB          := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
PROBES           := gmin_fd_hold column_current_mismatch cs_previous_row

.PHONY: probes probe-kit

# The decks include build/probes/kit_SECTION.spice, so the kit's path is
# written here from PDK_ROOT and PDK on every run.
probe-kit:
	@test -f $(KIT_LIB) || { echo "error: no kit library $(KIT_LIB)"; exit 1; }
	@mkdir -p build/probes
	@for section in tt tt_mm; do \
	    echo ".lib $(KIT_LIB) $$section" > build/probes/kit_$$section.spice; \
	done

probes: probe-kit
	@cd tb/probes && for deck in $(PROBES); do \
	    start=$$(date +%s); \
	    OMP_NUM_THREADS=1 ngspice -b $$deck.sp -o ../../build/probes/$$deck.log || exit 1; \
	    echo "$$deck: $$(( $$(date +%s) - start )) s, log build/probes/$$deck.log"; \
	done

# ----------------------------------------------------------------------------
# Mirror ratio
# ----------------------------------------------------------------------------

MIRRORS          := nfet_mirror_w1000_l1000_r1x2 nfet_mirror_w1000_l1000_r1x4

.PHONY: mirror-ratio

# The extraction keeps its own log folder, because signoff empties --out
# first and the default is the sign-off's.
mirror-ratio: cells probe-kit
	signoff extract $(CONFIG) $(MIRRORS) --out build/signoff/extract --to build/extracted -j 1
	$(PYTHON) checks/mirror_ratio.py $(MIRRORS)

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

PASSIVES         := mim_u2000_r1_c1_d0 mim_u2000_r2_c2_d1 mim_u2000_r4_c4_d0 \
                    res_hpo_w690_l2000_s1 res_hpo_w1410_l5000_s1 res_hpo_w350_l10000_s4 \
                    photodiode_w1000_h1000 photodiode_w2000_h2000 photodiode_w3000_h3000

.PHONY: passives

# The extraction keeps a log folder of its own, because signoff empties
# --out first and the sign-off's and the mirrors' folders are in use.
passives: cells probe-kit
	signoff extract $(CONFIG) $(PASSIVES) --out build/signoff/extract-passives --to build/extracted -j 1
	$(PYTHON) checks/passives.py $(PASSIVES)

# ----------------------------------------------------------------------------
# gm/ID tables and sizing
# ----------------------------------------------------------------------------

GMID_JOBS        ?= 2
SIZING_JOBS      ?= 2

.PHONY: gmid size sizing-deck sizing-record check-sizing

# Regenerates every table in data/gmid. Not part of CI.
gmid: ferry
	$(FERRY) gmid --out data/gmid -j $(GMID_JOBS)

size: ferry
	@mkdir -p build/sizing
	$(FERRY) size --params build/sizing/sizing.param --json build/sizing/predicted.json --sweep

# The schematic-level deck of the sized column at every corner, and the
# sizing's predictions against it. Not part of CI. ferry size exits 1 for a
# predicted miss, which the deck still runs for, and 2 when it cannot predict.
# The last outputs are removed first, so that a failed step never leaves an
# older file behind to be compared.
sizing-deck: ferry
	@mkdir -p build/sizing
	rm -f build/sizing/sizing.param build/sizing/predicted.json build/sizing/measured.json build/sizing/measured.txt
	$(FERRY) size --params build/sizing/sizing.param --json build/sizing/predicted.json || test $$? -eq 1
	$(PYTHON) checks/sizing_deck.py run --params build/sizing/sizing.param -j $(SIZING_JOBS)
	$(PYTHON) checks/sizing_deck.py compare --measured build/sizing/measured.json --predicted build/sizing/predicted.json

# The predictions of the committed sizing against the committed deck figures,
# without ngspice.
check-sizing: ferry
	@mkdir -p build/sizing
	rm -f build/sizing/gate.json
	$(FERRY) size --json build/sizing/gate.json > build/sizing/gate.txt || test $$? -eq 1
	$(PYTHON) checks/sizing_deck.py gate --predicted build/sizing/gate.json

# Keeps the last sizing-deck run, ferry size --sweep and the search in
# runs/$(RUN), on a clean working tree. Not part of CI.
sizing-record: ferry
	@test -n "$(RUN)" || { echo "error: name the record, make sizing-record RUN=DATE-sizing-COMMIT"; exit 1; }
	$(PYTHON) doc/sizing_tables.py collect runs/$(RUN)

# ----------------------------------------------------------------------------
# Analytic noise model
# ----------------------------------------------------------------------------

MODEL_JOBS       ?= 2

.PHONY: noise-model

# The paper's output-noise model against ngspice's .noise on column and
# column_nom7, gated at tt_27 and printed at ss_85, sf_85 and ff_m40, with
# the report in build/noise_model/report.txt.
noise-model: schematics
	$(FERRY) model --out build/noise_model -j $(MODEL_JOBS)

# ----------------------------------------------------------------------------
# Column characterisation
# ----------------------------------------------------------------------------

CHARACTERISE    := ac noise transfer
VARIANTS        := ac_nom7 noise_nom7

.PHONY: check-cg characterise column-record

# The hand calculation of the conversion gain, on the last sign-off run.
check-cg:
	$(PYTHON) checks/conversion_gain.py --spec build/signoff/readout/spec

# The variant without M7 in short form and the long forms of the column's
# benches, each at every corner on the schematic, and the cds bench over
# 300 mismatch samples, in build/signoff/readout.sim.BENCH. Not part of CI.
# signoff sim exits 1 when a row is missed, so every bench runs and its exit
# status is printed; column-record then refuses a corner that printed no
# figures.
characterise: schematics
	@for bench in $(VARIANTS); do \
	    signoff sim $(CONFIG) $$bench --schematic > build/characterise.$$bench.out 2>&1; \
	    echo "$$bench: exit $$?, build/characterise.$$bench.out"; \
	done
	@for bench in $(CHARACTERISE); do \
	    signoff sim $(CONFIG) $$bench --schematic --at long=1 > build/characterise.$$bench.out 2>&1; \
	    echo "$$bench, long form: exit $$?, build/characterise.$$bench.out"; \
	done
	@signoff sim $(CONFIG) cds --schematic --samples 300 > build/characterise.cds.out 2>&1; \
	    echo "cds, 300 samples: exit $$?, build/characterise.cds.out"

# Collects the last sign-off run and characterisation into runs/$(RUN).
column-record:
	@test -n "$(RUN)" || { echo "error: name the record, make column-record RUN=DATE-COMMIT"; exit 1; }
	$(PYTHON) doc/column_tables.py collect runs/$(RUN)

# ----------------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------------

BENCH_REPETITIONS ?= 100
BENCH_CELLS       := $(CARGO_TARGET_DIR)/release/examples/bench_cells

.PHONY: bench

# Cell generation of the matrix's finger devices, ferry against Magic's
# PCells, on the first core that the caller allows. Not part of make test.
bench: ferry
	$(PYTHON) bench/cell_bench.py --ferry $(FERRY) --cells $(BENCH_CELLS) --repetitions $(BENCH_REPETITIONS)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test-crate:
	$(CARGO) test --locked

test-checks: cells
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: test-crate test-checks check-rings check-centroid check-bodies check-datasheet check-sizing noise-model mirror-ratio passives
	signoff run $(CONFIG) 2>&1 | tee build/signoff.out
	@$(MAKE) --no-print-directory check-cg
	@$(MAKE) --no-print-directory pending
	@echo "---- sign-off verdict ----"
	@tail -n 1 build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
