# HIPQ: quadrature receive-clock PLL, SKY130, 1.8 V.
#   make cells   netlist every xschem leaf cell into build/cells/
#   make lock    the main job: build the cells and the drawn ring, then run the loop bench
#                (the split loop) at typical and print its figures
#   make loop-full  the whole transistor loop at tt, ss_hot and ff_cold (outside CI;
#                make -j3 runs the corners at once), into build/loop-full/CORNER
#   make test    the project's tests, then `signoff run` on each configuration
#   make datasheet  write doc/datasheet.md from the signoff run in build/ (after make test)
#   make plots   redraw the committed plots in doc/plots/ from fresh runs
#   make synth   synthesise the logic (rtl/) to sky130_fd_sc_hd with Yosys
#   make reset-test, make seq-test   the logic's reset test and unit bench
#   make layout  draw the ring's layout in Magic (layout/hipq_ring.tcl) into build/layout/
#   make flow    the logic through the kit's stock OpenROAD flow (flow/) into build/flow,
#                its routed layout timed at slow and fast and its power at typical
#   make flow-png  redraw doc/plots/logic_layout.png from build/flow (after make flow)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := hipq_bias hipq_pfd hipq_cp hipq_lf hipq_ring hipq_qbuf hipq_div
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# cores for pytest's workers and for signoff/hipq.toml's benches
JOBS ?= $(shell nproc)

.PHONY: all deps cells lock test pytest signoff datasheet plots clean synth reset-test seq-test layout loop-full flow flow-png
all: cells

cells: $(NETLISTS)

# xschem wants a ~/.xschem; give it one of its own so that an empty HOME serves.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	$(PYTHON) scripts/check_netlist.py $@ $*

# The drawn ring: Magic runs the layout script and writes the GDS. Magic exits 0
# even when the script stops on an error, so the script's last line is checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/hipq_ring.gds
build/layout/hipq_ring.gds: layout/hipq_ring.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hipq_ring.tcl </dev/null >build/layout/hipq_ring.log 2>&1
	@grep -q '^devices placed:' build/layout/hipq_ring.log || { cat build/layout/hipq_ring.log; rm -f $@; exit 1; }

RTL_SV := $(wildcard rtl/*.sv)
synth: build/rtl/hipq_ctrl.syn.v
build/rtl/hipq_ctrl.syn.v: $(RTL_SV) rtl/synth.tcl rtl/check_synth_log.py
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/rtl/synth.log || { rm -f $@; exit 1; }
	$(PYTHON) rtl/check_synth_log.py build/rtl/synth.log build/rtl/hipq_ctrl.stat || { rm -f $@; exit 1; }

reset-test:
	$(PYTHON) benches/reset/run.py

# The flow bench (benches/flow.py) outside signoff: the stock flow on one
# thread into build/flow, then its figures. FLOW_HOME names the flow scripts.
flow:
	$(PYTHON) benches/flow.py

# KLayout's Python module draws the routed logic from the flow's GDS.
PYTHON_EXE ?= python3
flow-png:
	$(PYTHON_EXE) scripts/layout_png.py logic

seq-test:
	$(PYTHON) rtl/tb/run.py

# signoff/hipq.toml simulates the ring as extracted from build/layout/hipq_ring.gds
lock: deps cells layout
	signoff sim signoff/hipq.toml loop --corner tt

# The whole transistor loop, a corner a run; each corner's log and wall time
# go to build/loop-full/CORNER.log.
LOOP_FULL := $(addprefix loop-full-,tt ss_hot ff_cold)
.PHONY: $(LOOP_FULL)
loop-full: $(LOOP_FULL)
$(LOOP_FULL): loop-full-%: deps cells layout
	@mkdir -p build/loop-full
	@t0=$$(date +%s); \
	signoff sim signoff/hipq.toml loop_full --corner $* --out build/loop-full/$* \
	  >build/loop-full/$*.log 2>&1; rc=$$?; \
	echo "loop_full at $*: exit $$rc after $$(( $$(date +%s) - t0 )) s" >>build/loop-full/$*.log; \
	tail -n 30 build/loop-full/$*.log; exit $$rc

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	@t0=$$(date +%s); $(PYTHON) -m pytest -q -n $(JOBS) --dist worksteal tests || exit 1; \
	  echo "== pytest took $$(( $$(date +%s) - t0 )) s"

# Every configuration at once: hipq.toml on all the cores, each other one (the
# drawn ring's, a few minutes of one core) on one beside it, so that its time
# hides under hipq.toml's instead of adding to it. hipq.toml runs three
# benches more than there are cores: signoff starts its benches in the
# locked rows' order (the loop, flow, jitter and model benches first), and
# the ring bench at its three corners, the spec phase's longest path, then
# starts with them instead of waiting for three of them to end
# (doc/failures/ci-past-45-minutes-ring-drift.md). Each run's report goes to
# build/signoff-NAME.log and is printed whole when the run ends, in order.
# build/signoff-run.txt records the commit, the machine and each
# configuration's time and exit for the datasheet.
RUN_RECORD := build/signoff-run.txt
signoff: cells layout
	@mkdir -p build; $(PYTHON) scripts/run_record.py start $(RUN_RECORD) --jobs $(JOBS) || exit 1; pids=""; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); j=1; [ $$n = hipq ] && j=$$(( $(JOBS) + 3 )); \
	  ( t0=$$(date +%s); signoff run $$c -j $$j >build/signoff-$$n.log 2>&1; rc=$$?; s=$$(( $$(date +%s) - t0 )); \
	    echo "== $$c took $$s s (exit $$rc)" >>build/signoff-$$n.log; \
	    $(PYTHON) scripts/run_record.py config $(RUN_RECORD) $$c $$s $$rc; exit $$rc ) & \
	  pids="$$pids $$!"; \
	done; \
	fail=0; set -- $$pids; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); wait $$1 || fail=1; shift; \
	  echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	done; \
	exit $$fail

test: deps cells synth pytest signoff
	@echo "== signoff/pending"; cat signoff/pending

datasheet:
	$(PYTHON) scripts/datasheet.py --out doc/datasheet.md

plots: deps cells
	signoff sim signoff/hipq.toml ring --corner tt
	signoff sim signoff/hipq.toml loop --corner tt
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
