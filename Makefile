# ---------------------------------------------------------------------------
# Makefile   netlists, benches, sign-off and tests of Kitharv
# ---------------------------------------------------------------------------
LEAVES   := rectifier rectifier_conv limiter bias por ldo
CONFIG   := signoff/harvester.toml
BENCH    ?= rect_eff
CORNER   ?= tt
# signoff sim runs side by side in the sweeps below
JOBS     ?= 2
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist schematics layout extract merged merge-check layout-png sim model datasheet crossings harvest match match-tolerance rise-slopes test clean

all: netlist

# ---- netlists --------------------------------------------------------------
# xschem runs one at a time: several started together can exit 1 with no netlist
# where HOME has no .xschem folder.
netlist: $(NETLISTS)

# The leaves are edited as sheets in xschem; only the rectifier's regular
# array is typed out, by xschem/gen_rectifier.py, committed beside its sheets.
schematics:
	cd xschem && python3 gen_rectifier.py

# The LDO's sheet places its sub-sheets (xschem/ldo_*.sch with their symbols),
# which xschem finds through the library path and netlists into ldo.spice.
build/netlist/ldo.spice: $(wildcard xschem/ldo_*.sch xschem/ldo_*.sym)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist written for $*"; exit 1; }

# ---- layout ------------------------------------------------------------------
# layout/rectifier.tcl draws the rectifier with the kit's device generators and
# writes build/layout/rectifier.mag (subcells beside it), rectifier.gds and
# wells.txt; each other drawn block writes build/layout/BLOCK/BLOCK.gds. Magic
# exits 0 even when a script stops, so the target checks that each script
# reached its end.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := limiter bias por

# It takes seconds, so it always runs: a patched copy of a script is redrawn
# whatever the files' times say.
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rectifier.tcl < /dev/null > build/layout.log 2>&1
	@grep -q "^rectifier: Magic DRC errors" build/layout.log && test -s build/layout/rectifier.gds \
		|| { tail -20 build/layout.log; echo "layout/rectifier.tcl did not finish"; rm -f build/layout/rectifier.gds; exit 1; }
	@for block in $(DRAWN); do \
		mkdir -p build/layout/$$block; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1; \
		grep -q "^$$block: Magic DRC errors" build/layout/$$block.log && test -s build/layout/$$block/$$block.gds \
			|| { tail -20 build/layout/$$block.log; echo "layout/$$block.tcl did not finish"; \
			     rm -f build/layout/$$block/$$block.gds; exit 1; }; \
	done

# build/extracted/CELL.spice: Magic's extraction of each drawn block through
# signoff (flat, the schematic's port order, a device for each finger), which
# the well wrapper's tests read. signoff extract hands back the project's own
# netlist where a configuration sets one, so it reads copies of the blocks'
# configurations without their extracted keys (build/fingers/, not committed).
FINGERS := build/fingers
extract: layout netlist
	@mkdir -p $(FINGERS)
	@for config in $(MERGED); do \
		sed '/^extracted = /d' signoff/$$config.toml > $(FINGERS)/$$config.toml; \
		signoff extract $(FINGERS)/$$config.toml || exit 1; \
	done

# build/merged/CELL.spice: that extraction with the parallel fingers of each
# device as one instance of summed width and nf, the netlist that every
# configuration simulates (the extracted keys in signoff/*.toml). A fault that
# changes a merged block's layout must build this target too, or it is judged
# on the old netlist; signoff extract writes no netlist for a layout that does
# not match its schematic, so only a fault that LVS cannot see gets this far.
MERGED := rectifier $(DRAWN)
merged: extract
	@for cell in $(MERGED); do \
		python3 -m kitharv.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# doc/BLOCK_layout.png, committed, from a Python with the klayout module
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py
	for block in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$block/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# ---- simulation ------------------------------------------------------------
sim: netlist merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one bench at every crossing corner, outside CI
CROSSINGS := ss_cold_1v9 ff_hot_1v45 ss_hot ff_cold ss_rc_low ff_rc_high
crossings: netlist merged
	@status=0; for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings/crossings.toml $(BENCH) --corner $$corner --samples 0 \
			--out build/crossings/$(BENCH)/$$corner -j 1 || status=1; \
	done; exit $$status

# the model bench at one corner: fit, settle time, sensitivity, untrimmed error
model: netlist merged
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# The datasheet's curves, committed in doc/: each bench at the corners it
# plots, then kitharv/plots.py on those run folders. ldo_loop also runs the
# crossing row's store voltages and temperatures at every corner, where some
# operating points are false (failure log); such a point is listed and the
# target goes on, since the plot takes only the phase_margin rows' points.
# At most $(JOBS) ngspice runs at once: the model bench runs one corner at a
# time, with $(JOBS) of its own runs side by side.
CURVES := build/datasheet
datasheet: netlist merged
	MODEL_WORKERS=$(JOBS) signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out $(CURVES)/model
	signoff sim $(CONFIG) limiter_dc --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(CURVES)/limiter_dc
	@signoff sim $(CONFIG) ldo_loop --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(CURVES)/ldo_loop \
		|| echo "ldo_loop: the points listed above as not measured are not plotted; the plot reads only the phase_margin rows' own points and stops if one lacks its margin"
	signoff sim $(CONFIG) cold_start --corner tt --samples 0 -j $(JOBS) --out $(CURVES)/cold_start
	python3 -m kitharv.plots efficiency $(CURVES)/model
	python3 -m kitharv.plots rect_current $(CURVES)/model
	python3 -m kitharv.plots limiter_iv $(CURVES)/limiter_dc
	python3 -m kitharv.plots ldo_loop $(CURVES)/ldo_loop
	python3 -m kitharv.plots startup $(CURVES)/cold_start

# ldo_rise at every corner and load with the store's fast rise from 1.45 V to
# 1.75 V over each of these times (10, 30, 45, 60, 75, 90 and 100 mV/us; the
# row's own run is 3 us), outside CI
RISE_TIMES ?= 30e-6,10e-6,6.6667e-6,5e-6,4e-6,3.3333e-6,3e-6
rise-slopes: netlist merged
	python3 -m kitharv.rise_slopes --times $(RISE_TIMES) -j $(JOBS)

harvest: netlist merged
	signoff run $(CONFIG)

match: netlist merged
	python3 -m kitharv.match

# rect_eff at every design corner at the series inductor's nominal value and
# both ends of its tolerance, outside CI
match-tolerance: netlist merged
	python3 -m kitharv.match --tolerance -j $(JOBS)

# ---- tests -----------------------------------------------------------------
test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# ---- the whole check, as CI runs it -----------------------------------------
# Netlists, the layouts and their merged extractions, the pytest suite, then signoff run
# on every configuration. signoff exits non-zero on SIGNOFF FAIL; the pending
# list is printed either way.
.PHONY: check
check: netlist merged test
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ---- the merge against Magic's fingers, outside CI ---------------------------
# Each drawn block's own row at every corner on the merged netlists
# (signoff/BLOCK.toml) and on Magic's finger-by-finger ones (the same
# configurations without their extracted keys, in build/fingers/); then the
# harvester's limiter rows on its own configuration, where the limiter is
# merged, and on a copy without the limiter's extracted key, finger by finger
# (build/merge-check/*.toml): limiter_loop at every corner and the two
# mismatch rows with their 16 samples. Run folders in build/merge-check/.
CHECKED := rectifier:rect_eff limiter:limiter_dc bias:bias_start por:por_ramp
merge-check: netlist merged
	@rm -rf build/merge-check
	@mkdir -p build/merge-check
	@printf 'include = "$(CONFIG)"\n' > build/merge-check/harvester_merged.toml
	@sed '\|^extracted = "build/merged/limiter.spice"|d' $(CONFIG) > build/merge-check/harvester_fingers.toml
	@grep -q '^extracted = "build/merged/limiter.spice"' $(CONFIG) \
		|| { echo "$(CONFIG) does not simulate the limiter merged"; exit 1; }
	@status=0; for pair in $(CHECKED); do \
		config=$${pair%%:*}; bench=$${pair#*:}; \
		signoff sim signoff/$$config.toml $$bench --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) \
			--out build/merge-check/merged/$$config > build/merge-check/$$config.merged.log 2>&1 || status=1; \
		signoff sim $(FINGERS)/$$config.toml $$bench --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) \
			--out build/merge-check/fingers/$$config > build/merge-check/$$config.fingers.log 2>&1 || status=1; \
	done; \
	for netlist in merged fingers; do \
		signoff sim build/merge-check/harvester_$$netlist.toml limiter_loop --corner tt,ss_cold,ff_hot --samples 0 \
			-j $(JOBS) --out build/merge-check/$$netlist/limiter_loop > build/merge-check/limiter_loop.$$netlist.log 2>&1 || status=1; \
		for bench in limiter_dc limiter_step; do \
			signoff sim build/merge-check/harvester_$$netlist.toml $$bench --corner ff_hot --samples 16 -j $(JOBS) \
				--out build/merge-check/$$netlist/$$bench > build/merge-check/$$bench.$$netlist.log 2>&1 || status=1; \
		done; \
	done; \
	python3 -m kitharv.merge_check build/merge-check || status=1; \
	exit $$status
