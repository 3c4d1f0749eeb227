CELLS := kragap_core kragap_bias kragap_startup kragap_ota kragap_buf kragap_buf_temp
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist layout layout-rules layout-picture extracted crossings sim test signoff mismatch-cold mismatch-300 noise drive model ratio plots clean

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

# The whole reference at typical, run as the sign-off runs its benches: VREF,
# VTEMP, the supply current and the box TC, with the extracted core. A row that
# could not be measured fails the target.
sim: netlist extracted
	@rm -rf build/sim && mkdir -p build/sim
	@status=0; signoff sim signoff/kragap.toml op idd temp --corner tt --samples 0 --out build/sim/runs \
		> build/sim/signoff.log 2>&1 || status=$$?; cat build/sim/signoff.log; \
		if [ $$status -ne 0 ] || grep -q 'not measured' build/sim/signoff.log; then \
			echo "make sim: signoff sim exited with $$status or left a row unmeasured (build/sim/signoff.log)"; exit 1; fi

# every bench at the crossings beside the sign-off corners, outside CI; the table
# goes to build/crossings/crossings.md, misses and near misses marked; a cell
# with no value fails the target
crossings: netlist extracted
	-signoff run crossings/crossings.toml > build/crossings.log 2>&1
	@mkdir -p build/crossings
	@status=0; tclsh meas/crossings.tcl build/signoff/kragap_crossing_sweep/spec crossings/crossings.toml \
		signoff/kragap.limits.toml signoff/kragap.toml > build/crossings/crossings.md || status=$$?; \
		cat build/crossings/crossings.md; exit $$status

test: netlist extracted
	tclsh tests/all.tcl

signoff: netlist extracted
	signoff run signoff/kragap.toml

clean:
	rm -rf build

# a long run's summary names its commit, start and length
RUN_START = start=$$(date +%s); commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')
RUN_NAME = at commit $$commit, started $$(date -u -d @$$start '+%Y-%m-%d %H:%M') UTC, $$(( ($$(date +%s) - start + 30) / 60 )) min

# Fixed-seed mismatch at slow_cold of a bench that writes temp.dat, seeds 1 to N, with
# the summary and samples.csv in the folder given. signoff sim may stop non-zero on a
# failed sample, so the summary runs anyway: it lists every failed seed with its reason
# and exits 1.
define mismatch
	@rm -rf build/$(1) && mkdir -p build/$(1)
	@$(RUN_START); \
	signoff sim $(3) $(4) --corner slow_cold --samples $(2) --out build/$(1)/runs > build/$(1)/signoff.log 2>&1; \
	echo "signoff sim exited with $$? after $$(( $$(date +%s) - start )) s" | tee -a build/$(1)/signoff.log; \
	tclsh meas/mismatch_summary.tcl build/$(1)/runs/spec/$(4) $(2) build/$(1) \
		"signoff sim $(3) $(4) --corner slow_cold --samples $(2) $(RUN_NAME)"
endef

# the 50 seeds of the vref_tc_mismatch row over the whole sweep, as CI runs them
mismatch-cold: netlist extracted
	$(call mismatch,mismatch_cold,50,signoff/kragap.toml,temp)

# 300 seeds at -40, 27 and 125 C only: 300 whole sweeps would take over two hours here
mismatch-300: netlist extracted
	$(call mismatch,mismatch_300,300,datasheet/datasheet.toml,temp_points)

# noise of both outputs at the three corners, outside CI; the summary also names
# the blocks that signoff simulated as schematics
NOISE_CORNERS := tt,slow_cold,fast_hot
noise: netlist extracted
	@rm -rf build/noise && mkdir -p build/noise
	@$(RUN_START); \
	signoff sim datasheet/datasheet.toml noise --corner $(NOISE_CORNERS) --out build/noise/runs > build/noise/signoff.log 2>&1; \
	echo "signoff sim exited with $$? after $$(( $$(date +%s) - start )) s" | tee -a build/noise/signoff.log; \
	views=$$(sed -n 's/^Not a sign-off\. \(.*\); runs in .*/\1/p' build/noise/signoff.log); \
	tclsh meas/noise_summary.tcl build/noise/runs/spec/noise $(NOISE_CORNERS) \
		"signoff sim datasheet/datasheet.toml noise --corner $(NOISE_CORNERS) $(RUN_NAME); $${views:-signoff named no views}" \
		> build/noise/summary.txt || { rm -f build/noise/summary.txt; exit 1; }
	@cat build/noise/summary.txt

# each follower's output current at 1 mV from its unloaded value, at the three corners,
# outside CI
drive: netlist
	@rm -rf build/drive && mkdir -p build/drive
	@$(RUN_START); \
	signoff sim datasheet/datasheet.toml drive --corner tt,slow_cold,fast_hot --out build/drive/runs > build/drive/signoff.log 2>&1; \
	status=$$?; echo "signoff sim datasheet/datasheet.toml drive $(RUN_NAME), exited with $$status" >> build/drive/signoff.log; \
	cat build/drive/signoff.log; exit $$status

# the real-number model fitted to block runs at typical and compared with the transistors
model: netlist extracted
	@rm -rf build/model && mkdir -p build/model
	signoff sim signoff/kragap.toml model --corner tt --out build/model/runs > build/model/signoff.log 2>&1 || { cat build/model/signoff.log; exit 1; }
	@cat build/model/signoff.log

# the converter's 8-bit code 256 VTEMP / VREF from the model's record, too long a sweep
# for transistors
ratio: model
	tclsh model/ratio.tcl build/model/runs/spec/model/tt/model.dat 3.3 build/ratio
