PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias rgc_input mirror trim_array comparator level_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LEAVES := rgc_input mirror trim_array
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

.PHONY: all netlists rtl layout extract picture test cal signoff crossings plots tables clean
.SECONDARY:

all: netlists rtl build/netlist/core_loop.spice layout extract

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

# the three core leaves and the core cell, sized from the leaf netlists
layout: build/layout/core.mag

build/layout/core.mag: layout/core.tcl netlist/core.spice $(NETLISTS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -n 20 build/layout/magic.log; exit 1; }

# magic's finger-by-finger extraction of each leaf, folded back to one instance per schematic device
extract: $(LEAVES:%=build/folded/%.spice)

build/extract/%.spice: build/layout/core.mag layout/extract.toml
	@mkdir -p build/extract
	signoff extract layout/extract.toml $* --to build/extract > build/extract/$*.log 2>&1 \
	    || { cat build/extract/$*.log; exit 1; }

build/folded/%.spice: build/extract/%.spice build/xschem/%.spice layout/fold.py
	@mkdir -p build/folded
	$(PYTHON) layout/fold.py $< build/xschem/$*.spice -o $@

# the committed picture of the core in doc/, remade by hand after a layout change
picture: build/layout/core.mag
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) tests/run.py
	$(PYTHON) layout/latchup.py build/layout/core.gds
	sh benches/logic.sh
	grep -q '^failures = 0$$' build/logic/logic.log
	grep -q '^unknown_outputs = 0$$' build/logic/logic.log

# the whole channel calibrated by its own search at three corners, then the model swept with the codes found
cal: all
	$(PYTHON) cal/calibrate.py

signoff: all
	signoff run signoff/wacrssi.toml

# each block's shortest bench at the corners where the specification's ranges cross
CROSSING_BENCHES := input_dc loop trim_step cmp_level zero startup
CROSSING_CORNERS := ss_cold,ff_low_hot,fs_low_hot,ss_bcs,ff_wcs

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	    --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# the datasheet's plots, drawn in a virtual environment of their own so that nothing lands in the system
VENV := build/venv

$(VENV)/installed: doc/requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r doc/requirements.txt
	touch $@

plots: all $(VENV)/installed
	$(VENV)/bin/python doc/plots.py

# the datasheet's tables from a sign-off run folder, for example make tables RUN=build/signoff/wacrssi NAME=CI
tables:
	@test -n "$(RUN)" || { echo "usage: make tables RUN=path/to/build/signoff/wacrssi [NAME=run name]"; exit 1; }
	$(PYTHON) doc/tables.py $(RUN) $(if $(NAME),--name "$(NAME)")

clean:
	rm -rf build
