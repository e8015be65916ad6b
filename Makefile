# ----------------------------------------------------------------------------
# Makefile : build, sign off and test the readout
# ----------------------------------------------------------------------------

PDK_ROOT         ?= /opt/pdk
PDK              ?= sky130A
CARGO            ?= cargo
PYTHON           ?= python3
CARGO_TARGET_DIR := target
FERRY            := $(CARGO_TARGET_DIR)/debug/ferry
CONFIG           := signoff/readout.toml
RINGS            := ptap_ring_w1000_h1000_r290 ptap_ring_w10000_h4000_r410

export PDK_ROOT PDK CARGO_TARGET_DIR

.PHONY: all ferry cells signoff test test-crate test-checks check-rings pending clean

all: signoff

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

ferry:
	$(CARGO) build --locked --bin ferry

cells: ferry
	$(FERRY) build --out build

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: cells
	signoff run $(CONFIG)

check-rings: cells
	@for cell in $(RINGS); do \
	    $(PYTHON) checks/ring_continuity.py build/gds/$$cell.gds $$cell || exit 1; \
	done

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test-crate:
	$(CARGO) test --locked

test-checks: cells
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: test-crate test-checks check-rings
	signoff run $(CONFIG) 2>&1 | tee build/signoff.out
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
