PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias rgc_input mirror trim_array comparator level_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl test cal signoff crossings clean

all: netlists rtl build/netlist/core_loop.spice

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt commented out, so it is restored here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

build/netlist/core_loop.spice: netlist/core.spice netlist/wacrssi.spice netlist/core_loop.py
	@mkdir -p build/netlist
	$(PYTHON) netlist/core_loop.py netlist/core.spice netlist/wacrssi.spice $@

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) tests/run.py
	sh benches/logic.sh
	grep -q '^failures = 0$$' build/logic/logic.log
	grep -q '^unknown_outputs = 0$$' build/logic/logic.log

cal: all
	signoff sim signoff/wacrssi.toml channel --corner tt

signoff: all
	signoff run signoff/wacrssi.toml

# each block's shortest bench at the corners where the specification's ranges cross
CROSSING_BENCHES := input_dc loop trim_step cmp_level zero startup
CROSSING_CORNERS := ss_cold,ff_low_hot,ss_bcs,ff_wcs

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	    --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
