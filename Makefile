PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh
PYTHON ?= /usr/bin/python3
SAMPLES ?= 40
RUNS ?= 300
JOBS ?= $(shell nproc)

CELLS := $(basename $(notdir $(wildcard cells/*.dict)))
GENERATOR := tcl/build.tcl $(wildcard tcl/tamematch/*.tcl)
MAGS := $(CELLS:%=build/mag/%.mag)

# Capacitors, the trim tree and stacks match nothing, so the checker holds them to their ring alone
RING_ONLY := $(basename $(notdir $(shell grep -lE '^(device cap_mim_m3_1|primitive (trim_tree|stack))' cells/*.dict)))
CHECKED := $(foreach cell,$(CELLS),$(if $(filter $(cell),$(RING_ONLY)),$(cell):ring,$(cell)))

.PHONY: all cells layout test extracted wiring independent model unit signoff check sigma mc release_samples datasheet datasheet_check sweeps crossings lock clean

all: layout

cells: $(MAGS)

layout: build/mag/bgr300.mag

build/mag/%.mag: cells/%.dict $(GENERATOR)
	@mkdir -p build/log
	TAMEMATCH_DICT=$< TAMEMATCH_OUT=build $(MAGIC) tcl/build.tcl > build/log/$*.build.txt 2>&1 \
		|| { tail -n 5 build/log/$*.build.txt; exit 1; }
	@grep -q "tamematch: built $*" build/log/$*.build.txt

# BGR300
build/mag/bgr300.mag: $(MAGS) bgr/layout.tcl bgr/assemble.tcl bgr/floorplan.txt bgr/bgr300.spice
	@mkdir -p build/log
	$(MAGIC) bgr/layout.tcl > build/log/bgr300.layout.txt 2>&1 || { grep 'bgr300 layout' build/log/bgr300.layout.txt; exit 1; }
	@grep 'bgr300 layout: .* legs' build/log/bgr300.layout.txt

# TESTS
# signoff runs first, so the test count is the last line that make prints
extracted: build/extracted/bgr300.spice

build/extracted/bgr300.spice: build/mag/bgr300.mag
	signoff extract signoff/bgr300.toml

# The report is written before vref's settle budget is judged, and a missed budget exits 1
wiring: extracted
	$(TCLSH) benches/wiring.tcl build/extracted/bgr300.spice build/wiring/report.txt

# Each test file runs in an interpreter of its own, as it would alone
unit: extracted
	$(TCLSH) tests/run.tcl

signoff: layout
	signoff run signoff/bgr300.toml

# Invariants that signoff does not check: centroid, dummies on every edge, closed and tied rings
check: cells
	@mkdir -p build/log
	@CHECK_CELLS="$(CHECKED)" CHECK_MAG=build/mag $(MAGIC) tcl/check/check.tcl > build/log/check.txt 2>&1; \
		status=$$?; \
		grep -E '^(pass|FAIL|n/a|check:)' build/log/check.txt; \
		grep -q '^check: ' build/log/check.txt || { tail -n 5 build/log/check.txt; exit 1; }; \
		exit $$status

# The independent benches at tt_27 and at the worst TC corner of the last signoff run, through
# signoff sim, against the trim and tc benches of that run
independent:
	$(TCLSH) benches/crosscheck.tcl build/signoff/bgr300 build/independent $(JOBS)

# The Verilog model against the trimdnl bench's table at tt_27 of the last signoff run
model:
	$(TCLSH) benches/model.tcl build/signoff/bgr300 build/model

# The datasheet's committed specification table against the last signoff run
datasheet_check:
	$(PYTHON) benches/datasheet.py check build/signoff/bgr300 doc/figures/spec_table.rst

test: signoff
	$(MAKE) check
	$(MAKE) wiring
	$(MAKE) independent
	$(MAKE) model
	$(MAKE) datasheet_check
	$(MAKE) unit

# STUDIES
# Each group's share of the untrimmed sigma, one ngspice run a core
sigma: cells
	SIGMA_SAMPLES=$(SAMPLES) $(TCLSH) benches/sigma.tcl

# The untrimmed and trimmed rows on RUNS samples of the extracted netlist. signoff sim exits 1
# whenever a row is missed, so the report stands on values.csv and the samples' own logs, which
# must hold every sample.
RUN = make mc RUNS=$(RUNS) at commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)

mc: layout
	rm -rf build/mc
	@mkdir -p build/mc
	{ signoff sim signoff/bgr300.toml trim --corner tt_27 --samples $(RUNS) -j $(JOBS) --out build/mc/signoff; \
		echo "signoff sim exit status $$?"; } 2>&1 | tee build/mc/sim.txt
	$(TCLSH) benches/mc.tcl build/mc/signoff/spec $(RUNS) "$(RUN)" build/mc
	$(PYTHON) benches/histogram.py build/mc/untrimmed.csv build/mc/untrimmed.png "$(RUN)" > build/mc/histogram.txt

# The release bench on the 20 locked samples at tt and ss -40 C on both supplies, outside CI, since
# it costs about as much as the whole start-up bench. It fails when any sample releases outside 50
# to 90 % of the running Q1 current. signoff sim exits 1 whenever a row is missed, so the report
# stands on the samples' own logs, which must hold every sample.
RELEASE_RUN = make release_samples at commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)

release_samples: layout
	rm -rf build/release_samples
	@mkdir -p build/release_samples
	{ signoff sim signoff/bgr300.toml release --corner tt_m40,ss_m40 --samples 20 --at vdd=3.0,3.6 -j $(JOBS) \
		--out build/release_samples/signoff; echo "signoff sim exit status $$?"; } 2>&1 | tee build/release_samples/sim.txt
	$(TCLSH) benches/release_samples.tcl build/release_samples/signoff/spec/release 20 "$(RELEASE_RUN)" build/release_samples

# The datasheet's plots and specification table from the last signoff run and the last make mc
# run, written into doc/figures
datasheet:
	$(PYTHON) benches/datasheet.py build/signoff/bgr300 "signoff run at commit $(shell git describe --always --dirty)" \
		build/mc/untrimmed.csv build/mc/report.txt doc/figures

# FULL SWEEPS
# The benches at every corner over the whole supply range and, for the start-up, ramps from 1 us
# to 1 ms, outside CI. signoff sim exits 1 whenever a row is missed, so each bench's run stands on
# its values.csv, which must exist.
SUPPLIES := 3.0,3.1,3.2,3.3,3.4,3.5,3.6
RAMPS := 1u,3u,10u,30u,100u,300u,1m

sweeps: cells
	rm -rf build/sweeps
	@mkdir -p build/sweeps
	@for run in "dc --at vdd=$(SUPPLIES)" "tc --at vdd=$(SUPPLIES)" "loop --at vdd=$(SUPPLIES)" \
			"startup --at vdd=3.0,3.3,3.6 --at ramp=$(RAMPS)"; do \
		set -- $$run; bench=$$1; shift; \
		{ signoff sim signoff/bgr300.toml $$bench --schematic "$$@" -j $(JOBS) --out build/sweeps/$$bench; \
			echo "signoff sim exit status $$?"; } > build/sweeps/$$bench.txt 2>&1; \
		test -s build/sweeps/$$bench/spec/values.csv || { tail -n 5 build/sweeps/$$bench.txt; exit 1; }; \
	done

# CROSSINGS
# The start-up bench on the fast ramp, and the dc and trim benches, once at each crossing of the
# ranges, outside CI. The dc bench never reads {ramp}, so the start-up bench runs on its own.
CROSSINGS := ss_m40 ff_125 sf_m40 sf_125 fs_m40 fs_125 ff_rc_high_m40 ff_rc_high_27 ff_rc_high_125 \
	ss_rc_low_m40 ss_rc_low_27 ss_rc_low_125

crossings: layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for run in "dc dc trim" "startup startup --at ramp=1u"; do \
			set -- $$run; part=$$1; shift; \
			{ signoff sim signoff/crossings.toml "$$@" --corner $$corner --samples 0 --at vdd=3.0,3.6 \
				-j $(JOBS) --out build/crossings/$$corner/$$part; \
				echo "signoff sim exit status $$?"; } > build/crossings/$$corner.$$part.txt 2>&1; \
			test -s build/crossings/$$corner/$$part/spec/values.csv \
				|| { tail -n 5 build/crossings/$$corner.$$part.txt; exit 1; }; \
		done; \
	done
	$(TCLSH) benches/crossings.tcl build/crossings "$(CROSSINGS)" > build/crossings/table.rst
	@echo "crossings: table in build/crossings/table.rst"

# The locked limits are copied in by hand and compared by `signoff lock`; CI never copies them.
lock:
	cp ../shared/lock/signoff/bgr300.limits.toml ../shared/lock/signoff/otp6.limits.toml \
		../shared/lock/signoff/elt.limits.toml signoff/
	signoff lock

clean:
	rm -rf build
