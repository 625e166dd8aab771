# ----------------------------------------------------------------------------
# Makefile    Build, test and sign-off entry points
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
CARGO      ?= cargo
KALDO      := target/debug/kaldo
RECORD     := designs/ldo12.toml
SPEC       := designs/ldo12.spec.toml
LIMITS     := signoff/ldo12.limits.toml
CONFIG     := signoff/ldo12.toml
PENDING    := signoff/pending
PREDICTED  := build/sizing/predictions.csv
SIM_CORES  ?= 2
TABLES     := build/gmid/tables.done
CASES      := tests/cases/gmid
SOURCES    := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
SWEEPS     := $(addprefix src/gmid/,deck.rs plan.rs sweep.rs table.rs)
KIT_MODELS := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit)

export PDK_ROOT PYTHON_EXE
export OMP_NUM_THREADS = 1

.PHONY: all tables size views test guard-ring signoff predictions second-figures clean study-low-current study-ratio study-kit study-startup-offset study-mirror-cold mc cases-gmid bench-tables

# ============================================================================
# Tables, sizing and views
# ============================================================================

# The views follow the record that the sizer has just written. Faults build
# with `make views` alone, so a patched record is never sized again.
all: size
	$(MAKE) views

$(KALDO): $(SOURCES)
	$(CARGO) build --locked

# The tables follow what writes and runs their sweeps, the kit's models and
# the corners, not every rebuild of kaldo, which only has to exist.
$(TABLES): $(SWEEPS) $(KIT_MODELS) $(LIMITS) | $(KALDO)
	$(KALDO) tables --limits $(LIMITS) --out build/gmid
	touch $@

tables: $(TABLES)

size: $(TABLES) $(SPEC)
	mkdir -p build/sizing
	$(KALDO) size $(SPEC) --limits $(LIMITS) --tables build/gmid --out $(RECORD) --predictions $(PREDICTED) > build/sizing/predictions.txt; \
	    status=$$?; cat build/sizing/predictions.txt; exit $$status

views: $(KALDO) $(RECORD) klayout/pcells.py
	$(KALDO) generate $(RECORD)

# ============================================================================
# Checks
# ============================================================================

# The committed record, terminal case and small tables must match what the
# sizer, the PCell bridge and the table build write now.
test: views tables
	git diff --exit-code -- $(RECORD) || { echo "$(RECORD) differs from what kaldo size writes"; exit 1; }
	$(CARGO) test --locked
	cmp build/pcells/bgr_core.terminals.json tests/cases/pcells/bgr_core.terminals.json
	cmp build/pcells/bandgap.terminals.json tests/cases/pcells/bandgap.terminals.json
	$(KALDO) tables --grid small --corner tt --limits $(LIMITS) --out build/cases/gmid
	diff -r --exclude=run build/cases/gmid $(CASES)

# Both cells are checked even when the first fails, so a fault names each.
guard-ring: views
	status=0; \
	$(PYTHON_EXE) rules/guard_ring.py build/gds/bgr_core.gds bgr_core || status=1; \
	$(PYTHON_EXE) rules/guard_ring.py build/gds/bandgap.gds bandgap || status=1; \
	exit $$status

signoff: views
	signoff run signoff/ldo12.toml

# Each prediction at its own corner, supply, load and added capacitance, on
# the schematic; every bench takes {vdd}, {iload} and {cload}. Each line of
# runs.txt is NAME BENCH CORNER SAMPLES and the --at options, and signoff's
# output of a run is NAME.out. A run that signoff stops or that kaldo cannot
# read stops the target; a prediction without a figure stays on pending and
# fails it.
predictions: size
	$(MAKE) views
	rm -rf build/predictions
	mkdir -p build/predictions
	$(KALDO) predictions runs $(PREDICTED) > build/predictions/runs.txt
	while read -r run bench corner samples at; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --schematic --samples $$samples $$at -j $(SIM_CORES) \
	        --out build/predictions/$$run > build/predictions/$$run.out 2> build/predictions/$$run.err; \
	    echo "$$run: signoff sim $$bench --corner $$corner --samples $$samples $$at: exit $$?"; \
	done < build/predictions/runs.txt
	$(KALDO) predictions collect build/predictions/runs.txt --config $(CONFIG) --out build/predictions/simulated.csv
	$(KALDO) predictions compare $(PREDICTED) build/predictions/simulated.csv --pending $(PENDING)

# The bandgap's second figures: VREF at tt against R2 times the core's
# branch current from the ratio study, and the box coefficient against the
# box of R2/R1 VBE + R2/R0 delta VBE over the study's blocks, each within
# 1 %. A row that misses makes signoff sim exit 1, so its exit is printed
# and kaldo judges what it printed.
second-figures: study-ratio build/studies/.spiceinit
	cp studies/rppd_unit.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b rppd_unit.sp > rppd_unit.out
	rm -rf build/second-figures
	mkdir -p build/second-figures
	signoff sim $(CONFIG) bandgap_dc --corner tt --schematic --samples 0 --at vdd=2.5 -j $(SIM_CORES) \
	    --out build/second-figures/dc > build/second-figures/dc.out; \
	    echo "signoff sim bandgap_dc --corner tt --at vdd=2.5: exit $$?"
	signoff sim $(CONFIG) bandgap_temp --corner tt --schematic --samples 0 -j $(SIM_CORES) \
	    --out build/second-figures/temp > build/second-figures/temp.out; \
	    echo "signoff sim bandgap_temp --corner tt: exit $$?"
	$(KALDO) second-figures --dc build/second-figures/dc.out --temp build/second-figures/temp.out \
	    --ratio build/studies/ratio.out --rppd build/studies/rppd_unit.out --record $(RECORD)

clean:
	rm -rf build

# The Monte Carlo rows again with 100 samples, outside CI. The report
# replaces that of the last full run in build/signoff/ldo12.
mc: views
	mkdir -p build/mc
	sed -e 's/^samples   = 30$$/samples   = 100/' -e 's/over 30 mismatch samples/over 100 mismatch samples/' signoff/ldo12.toml > build/mc/ldo12.toml
	grep -q '^samples   = 100$$' build/mc/ldo12.toml
	! grep -q '^samples   = 30$$' build/mc/ldo12.toml
	signoff run build/mc/ldo12.toml --only spec

# ============================================================================
# Cases, benchmarks and studies
# ============================================================================

cases-gmid: $(KALDO)
	$(KALDO) tables --grid small --corner tt --limits $(LIMITS) --out build/cases/gmid
	for table in build/cases/gmid/*/tt.csv; do \
	    device=$$(basename $$(dirname $$table)); \
	    mkdir -p $(CASES)/$$device && cp $$table $(CASES)/$$device/; \
	done

bench-tables: $(KALDO)
	$(KALDO) tables --bench --limits $(LIMITS) --out build/bench-tables

build/studies/.spiceinit:
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $@
	echo 'set num_threads=1' >> $@

study-low-current: views build/studies/.spiceinit
	cp studies/bgr_core_low_current.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b bgr_core_low_current.sp > low_current.out
	grep -E '^(temp_c|below_1mv_ua|peak_mv|operating_ua) =' build/studies/low_current.out
	test $$(grep -cE '^operating_ua = [0-9]' build/studies/low_current.out) -eq 3

study-ratio: views build/studies/.spiceinit
	cp studies/bgr_core_ratio.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b bgr_core_ratio.sp > ratio.out
	grep -E '^(temp_c|branch_ua|vbe_v|dvbe_v|r1_over_r0) =' build/studies/ratio.out
	grep -qE '^r1_over_r0 = [0-9]' build/studies/ratio.out
	test $$(grep -cE '^dvbe_v = [0-9]' build/studies/ratio.out) -eq 35

study-kit: build/studies/.spiceinit
	cp studies/kit_mismatch.sp studies/rppd_unit.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b kit_mismatch.sp > kit_mismatch.out
	cd build/studies && PDK=ihp-sg13g2 ngspice -b rppd_unit.sp > rppd_unit.out
	grep -E '^(samples|(pmos|nmos)_(1u|20u)_sigma_mv|rppd_(unit|string)_sigma_percent) =' build/studies/kit_mismatch.out
	grep -E '^rppd_(typ|wcs|bcs)_ohm =' build/studies/rppd_unit.out
	test $$(grep -cE '^((pmos|nmos)_(1u|20u)_sigma_mv|rppd_(unit|string)_sigma_percent) = [0-9]' build/studies/kit_mismatch.out) -eq 6
	test $$(grep -cE '^rppd_(typ|wcs|bcs)_ohm = [0-9]' build/studies/rppd_unit.out) -eq 3

# The tables hold ss at 125 C only; this gives the margin that the sizer
# adds to the ff table at -40 C for the slow and cold crossing.
study-mirror-cold: build/studies/.spiceinit
	cp studies/mirror_cold.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b mirror_cold.sp > mirror_cold.out
	grep -E '^(case|current_a|mirror_vsg_v|mirror_gm_id|cascode_vdsat_v) =' build/studies/mirror_cold.out
	test $$(grep -cE '^(mirror_vsg_v|mirror_gm_id|cascode_vdsat_v) = [0-9]' build/studies/mirror_cold.out) -eq 36

# A start that hangs prints hung = 1 and is a finding, not a failure.
study-startup-offset: views build/studies/.spiceinit
	cp studies/bandgap_startup_offset.sp build/studies/
	cd build/studies && PDK=ihp-sg13g2 ngspice -b bandgap_startup_offset.sp > startup_offset.out
	grep -E '^(vref_tt_v|shift_(plus|minus)_mv|current_(a|b)_na|case|vref_v|settle_us|hung) =' build/studies/startup_offset.out
	test $$(grep -cE '^current_(a|b)_na = [0-9]' build/studies/startup_offset.out) -eq 2
	test $$(grep -cE '^(vref_v|settle_us) = -?[0-9]' build/studies/startup_offset.out) -eq 16
	test $$(grep -cE '^hung = [01]$$' build/studies/startup_offset.out) -eq 8
