# ---------------------------------------------------------------------------
# Makefile   netlists, benches, sign-off and tests of Kitharv
# ---------------------------------------------------------------------------
LEAVES   := rectifier rectifier_conv limiter bias por ldo
CONFIG   := signoff/harvester.toml
BENCH    ?= rect_eff
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist schematics layout extract layout-png sim model datasheet crossings harvest match test clean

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

# build/extracted/rectifier.spice: signoff's extraction of the drawn rectifier,
# which the well wrapper's tests read
extract: layout netlist
	signoff extract signoff/rectifier.toml

# doc/BLOCK_layout.png, committed, from a Python with the klayout module
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py
	for block in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$block/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# ---- simulation ------------------------------------------------------------
sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one bench at every crossing corner, outside CI
CROSSINGS := ss_cold_1v9 ff_hot_1v45 ss_hot ff_cold ss_rc_low ff_rc_high
crossings: netlist layout
	@status=0; for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings/crossings.toml $(BENCH) --corner $$corner --samples 0 \
			--out build/crossings/$(BENCH)/$$corner -j 1 || status=1; \
	done; exit $$status

# the model bench at one corner: fit, settle time, sensitivity, untrimmed error
model: netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# The datasheet's curves, committed in doc/: each bench at the corners it
# plots, then kitharv/plots.py on those run folders.
CURVES := build/datasheet
datasheet: netlist layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out $(CURVES)/model
	signoff sim $(CONFIG) limiter_dc --corner tt,ss_cold,ff_hot --samples 0 --out $(CURVES)/limiter_dc
	signoff sim $(CONFIG) ldo_loop --corner tt,ss_cold,ff_hot --samples 0 --out $(CURVES)/ldo_loop
	signoff sim $(CONFIG) cold_start --corner tt --samples 0 --out $(CURVES)/cold_start
	python3 -m kitharv.plots efficiency $(CURVES)/model
	python3 -m kitharv.plots rect_current $(CURVES)/model
	python3 -m kitharv.plots limiter_iv $(CURVES)/limiter_dc
	python3 -m kitharv.plots ldo_loop $(CURVES)/ldo_loop
	python3 -m kitharv.plots startup $(CURVES)/cold_start

harvest: netlist layout
	signoff run $(CONFIG)

match: netlist layout
	python3 -m kitharv.match

# ---- tests -----------------------------------------------------------------
test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# ---- the whole check, as CI runs it -----------------------------------------
# Netlists, the layout and its extraction, the pytest suite, then signoff run
# on every configuration. signoff exits non-zero on SIGNOFF FAIL; the pending
# list is printed either way.
.PHONY: check
check: netlist layout extract test
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status
