# rhowatt: builds the cell netlists from the xschem schematics, runs the benches and the checks.
#   make              netlists every leaf cell into build/spice (xschem; works with an empty HOME), writes
#                     the mirror's sizes for its bench (scripts/mirror_sizes.py) and benches/wires.sp,
#                     the estimated wire loads (scripts/wireload.py)
#   make model        compiles the Verilog-A model (OpenVAF) into build/model/rhowatt.osdi
#   make grid         runs the channel at the typical corner and prints its grid figures
#   make blocks       runs every block bench (benches/blocks) at the three corners, outside signoff
#   make layout       draws the layouts (layout/*.py, KLayout with the kit's PCells) into build/gds
#   make rules        the kit's LU.b and wide-metal spacing rules on every drawn GDS (layout/kit_rules.py)
#   make layout-png   redraws the committed layout pictures doc/layout-CELL.png
#   make test         the tests of the project's own scripts (pytest)
#   make plots        runs grid, ac and wake at typ and draws the datasheet curves doc/plot-*.png
#   make records      the model bench at typ, then the long PWM-ripple records on its model (outside CI)
#   make thd-transient  the transistor channel's THD at 10 kHz in a transient, at each corner (outside CI)
#   make check        the test command of CI: test, rules, then `signoff run` on each configuration in
#                     signoff/, then prints signoff/pending
CELLS := rw_gm rw_i0gen rw_core rw_mirror rw_tia
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := typ slow_cold fast_hot
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
PYTHON ?= python3

.PHONY: all model netlists layout rules layout-png grid blocks test plots records thd-transient signoff check clean
all: netlists benches/wires.sp model
netlists: $(NETLISTS) build/spice/rw_mirror_sizes.inc

# The mirror's sizes as parameters for its headroom replicas (benches/blocks/rw_mirror_low.sp)
build/spice/rw_mirror_sizes.inc: build/spice/rw_mirror.spice scripts/mirror_sizes.py
	$(PYTHON) scripts/mirror_sizes.py build/spice/rw_mirror.spice $@

# Estimated wire loads; a drawn cell keeps only its wells' diodes there.
DRAWN := rw_core rw_mirror
benches/wires.sp: scripts/wireload.py $(NETLISTS) rhowatt.spice Makefile
	$(PYTHON) scripts/wireload.py $@ --drawn $(DRAWN)

# Verilog-A model; its parameters come from model/characterise.py at each corner
MODEL := build/model/rhowatt.osdi
model: $(MODEL)

$(MODEL): model/rhowatt.va
	@mkdir -p build/model
	openvaf model/rhowatt.va -o $@

LAYOUTS := rw_core rw_mirror
GDS := $(LAYOUTS:%=build/gds/%.gds)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds build/klayout
	$(KLAYOUT_ENV) klayout -zz -t -r layout/$*.py -rd out=$@

rules: layout
	$(PYTHON) layout/kit_rules.py $(GDS)

layout-png: layout
	@set -e; for c in $(LAYOUTS); do $(PYTHON) layout/plot_layout.py build/gds/$$c.gds doc/layout-$$c.png; done

build/spice/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	@mkdir -p build/spice
	scripts/netlist_cell.sh $* $@

grid: netlists benches/wires.sp
	signoff sim signoff/rhowatt.toml grid --corner typ

blocks: netlists
	@set -e; for d in $(BLOCK_DECKS); do for c in $(CORNERS); do \
	  echo "== $$d at $$c"; scripts/run_block.sh $$d $$c; done; done

test:
	$(PYTHON) -m pytest -q tests

# signoff extracts the drawn cells from build/gds, so the layouts come first
plots: netlists benches/wires.sp layout
	signoff sim signoff/rhowatt.toml grid --corner typ
	signoff sim signoff/rhowatt.toml ac --corner typ
	signoff sim signoff/rhowatt.toml wake --corner typ
	$(PYTHON) doc/plots.py

# The records reuse the model bench's own run folder: its model.inc, header and netlists.
records: netlists benches/wires.sp layout model
	signoff sim signoff/rhowatt.toml model --corner typ --out build/records/sim
	$(PYTHON) benches/records.py build/records/sim/spec/model/typ build/records

# The thd bench's run at each corner gives the netlists; its transistor decks then run in a transient.
thd-transient: netlists benches/wires.sp layout model
	@set -e; for c in $(CORNERS); do \
	  signoff sim signoff/rhowatt.toml thd --corner $$c --out build/thd-transient/sim_$$c; \
	  $(PYTHON) benches/thd_transient.py build/thd-transient/sim_$$c/spec/thd/$$c build/thd-transient/$$c; done

# Every configuration is run whole, even when an earlier one fails; the target fails if any did.
# Every configuration runs at once, each into its own log, printed in order once all have ended.
signoff: netlists benches/wires.sp layout model
	@mkdir -p build/logs; pids=""; for c in $(RUN_CONFIGS); do \
	  signoff run $$c > build/logs/$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(RUN_CONFIGS); do echo "== signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; exit $$rc

check: netlists benches/wires.sp layout model
	@rc=0; $(MAKE) --no-print-directory test || rc=1; \
	$(MAKE) --no-print-directory rules || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	echo "== signoff/pending (every figure not yet met, every part not yet built)"; cat signoff/pending; \
	exit $$rc

clean:
	rm -rf build
