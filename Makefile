PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

CELLS := $(basename $(notdir $(wildcard cells/*.dict)))
GENERATOR := tcl/build.tcl $(wildcard tcl/tamematch/*.tcl)
MAGS := $(CELLS:%=build/mag/%.mag)

.PHONY: all cells test extracted unit signoff lock clean

all: cells

cells: $(MAGS)

build/mag/%.mag: cells/%.dict $(GENERATOR)
	@mkdir -p build/log
	TAMEMATCH_DICT=$< TAMEMATCH_OUT=build $(MAGIC) tcl/build.tcl > build/log/$*.build.txt 2>&1 \
		|| { tail -n 5 build/log/$*.build.txt; exit 1; }
	@grep -q "tamematch: built $*" build/log/$*.build.txt

# TESTS
# signoff runs first, so the test count is the last line that make prints
extracted: cells
	signoff extract signoff/bgr300.toml

unit: extracted
	$(TCLSH) tests/run.tcl

signoff: cells
	signoff run signoff/bgr300.toml

test: signoff
	$(MAKE) unit

# The locked limits are copied in by hand and compared by `signoff lock`; CI never copies them.
lock:
	cp ../shared/lock/signoff/bgr300.limits.toml signoff/bgr300.limits.toml
	signoff lock

clean:
	rm -rf build
