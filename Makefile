# ----------------------------------------------------------------------------
# Makefile    Build, test and sign-off entry points
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
CARGO      ?= cargo
KALDO      := target/debug/kaldo
RECORD     := designs/ldo12.toml
SOURCES    := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

export PDK_ROOT PYTHON_EXE
export OMP_NUM_THREADS = 1

.PHONY: all views test guard-ring signoff clean study-low-current

# ============================================================================
# Views
# ============================================================================

all: views

$(KALDO): $(SOURCES)
	$(CARGO) build --locked

views: $(KALDO) $(RECORD) klayout/pcells.py
	$(KALDO) generate $(RECORD)

# ============================================================================
# Checks
# ============================================================================

# The committed terminal case must match what the PCell bridge writes now.
test: views
	$(CARGO) test --locked
	cmp build/pcells/bgr_core.terminals.json tests/cases/pcells/bgr_core.terminals.json

guard-ring: views
	$(PYTHON_EXE) rules/guard_ring.py build/gds/bgr_core.gds bgr_core

signoff: views
	signoff run signoff/ldo12.toml

clean:
	rm -rf build

# ============================================================================
# Studies
# ============================================================================

study-low-current: views
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/
	cp studies/bgr_core_low_current.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b bgr_core_low_current.sp | grep -E '^(temp_c|below_1mv_ua|peak_mv|operating_ua) ='
