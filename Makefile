CELLS := kragap_core kragap_bias kragap_startup kragap_ota kragap_buf kragap_buf_temp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
NETLISTS := $(CELLS:%=build/netlist/%.spice)
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist layout layout-rules layout-picture extracted crossings sim test signoff mismatch-cold plots clean

all: netlist

netlist: $(NETLISTS)

# xschem can exit non-zero on a good netlist, so the output file is checked instead
build/netlist/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(abspath $(@D)) $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ 2>/dev/null || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }
	@grep -qi '^\.ends' $@ || { echo "netlist of $* is cut short"; rm -f $@; exit 1; }
	@echo "netlist $@"

# the drawn core; Magic leaves the resistor marks out, so fixup.py adds them
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/kragap_core.gds

build/layout/kragap_core.gds: layout/kragap_core.tcl layout/fixup.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kragap_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "Magic wrote no $@ (see build/layout/magic.log)"; exit 1; }
	$(PYTHON_EXE) layout/fixup.py $@

# signoff's extraction of the core, then selft=0 on every npn13G2 as the schematic has it
extracted: build/extracted/kragap_core_selft.spice

build/extracted/kragap_core_selft.spice: build/layout/kragap_core.gds build/netlist/kragap_core.spice layout/selft.tcl
	signoff extract signoff/kragap_core.toml kragap_core -D extraction=
	tclsh layout/selft.tcl build/extracted/kragap_core.spice $@

# the layout picture of the datasheet and README, committed
layout-picture: build/layout/kragap_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/kragap_core_layout.png

# The datasheet plots, committed, from the benches' tables of a signoff run (make
# signoff) and the mismatch and ratio tables. They need matplotlib from Debian's
# python3-matplotlib, so they run on /usr/bin/python3 and not on $(PYTHON_EXE).
PLOTS_RUN ?= build/signoff/kragap/spec
plots:
	@/usr/bin/python3 -c 'import matplotlib' 2> /dev/null || { echo "make plots needs Debian's python3-matplotlib for /usr/bin/python3"; exit 1; }
	/usr/bin/python3 doc/plots.py $(PLOTS_RUN) --mismatch build/mismatch_300/samples.csv \
		--ratio build/ratio/ratio.dat --out doc/plots

# LU.b and the wide-metal spacing, measured by the project's own script
layout-rules: build/layout/kragap_core.gds
	$(PYTHON_EXE) layout/layout_rules.py $< kragap_core

# the whole reference at typical: VREF, VTEMP, supply current and box TC
sim: netlist
	@for bench in op idd temp; do \
		rm -rf build/sim/$$bench && mkdir -p build/sim/$$bench && cp $(SPICEINIT) build/sim/$$bench/ && \
		(cd build/sim/$$bench && ngspice -b $(CURDIR)/benches/$$bench.sp > run.log 2>&1) || \
			{ echo "ngspice failed on $$bench (build/sim/$$bench/run.log)"; exit 1; }; \
		(cd build/sim/$$bench && tclsh $(CURDIR)/meas/post.tcl $$bench) || exit 1; \
	done

# every bench at the crossings beside the sign-off corners, outside CI; the table
# goes to build/crossings/crossings.md, misses and near misses marked
crossings: netlist extracted
	-signoff run crossings/crossings.toml > build/crossings.log 2>&1
	@mkdir -p build/crossings
	tclsh meas/crossings.tcl build/signoff/kragap_crossing_sweep/spec signoff/kragap.limits.toml signoff/kragap.toml \
		| tee build/crossings/crossings.md

test: netlist extracted
	tclsh tests/all.tcl

signoff: netlist extracted
	signoff run signoff/kragap.toml

clean:
	rm -rf build

# the 50 fixed seeds of the vref_tc_mismatch row, at slow and 2.7 V over -40 to 125 C
mismatch-cold: netlist extracted
	signoff sim signoff/kragap.toml temp --corner slow_cold > build/mismatch_cold.log 2>&1
	@mkdir -p build/mismatch_cold
	tclsh meas/mismatch_cold.tcl build/signoff/kragap.sim.temp/spec/temp 50 | tee build/mismatch_cold/summary.txt
