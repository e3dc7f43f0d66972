# ---------------------------------------------------------------------------
# Makefile  builds, checks and signs off the ag12t library
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PDK     ?= sky130A
CELLS   := $(foreach dir,$(wildcard cells/ag12t_*),$(if $(wildcard $(dir)/$(notdir $(dir)).tcl),$(notdir $(dir))))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
STEP    := tclsh bin/step
JOBS    ?= $(shell nproc)

.SECONDEXPANSION:
.PHONY: all gauge gauge-kit signoff test tests mag mag-update views lef pending-check \
        kit-ref sizing compare compare-decks clean

GAUGE   := tclsh bin/aglet-gauge --template template/ag12t.tcl --mag cells/*/*.mag \
           --lef lef/ag12t_site.lef cells/*/*.lef --out build/gauge/ag12t

all: views

# ---------------------------------------------------------------------------
# Gauge
# ---------------------------------------------------------------------------

gauge:
	$(GAUGE)

KIT_HD    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
GAUGE_KIT := tclsh bin/aglet-gauge --list --template template/sky130_fd_sc_hd.tcl \
             --mag $(KIT_HD)/mag/sky130_fd_sc_hd__*.mag --lef $(KIT_HD)/lef/sky130_fd_sc_hd.lef \
             --out build/gauge/sky130_fd_sc_hd

# The kit's findings are listed, not failed; an error still fails
gauge-kit:
	$(GAUGE_KIT)
	tclsh bin/gauge-kit-report --run build/gauge/sky130_fd_sc_hd --out doc/gauge-sky130_fd_sc_hd.rst \
	    --command '$(GAUGE_KIT)'

# ---------------------------------------------------------------------------
# Layout and views
# ---------------------------------------------------------------------------

mag: $(CELLS:%=build/mag/%.mag)

# Magic exits 0 after a script error, so the old output goes first
build/mag/%.mag: cells/$$*/$$*.tcl magic/frame.tcl template/ag12t.tcl | build/log
	rm -f $@
	$(MAGIC) $< > build/log/mag_$*.log 2>&1 || { tail -20 build/log/mag_$*.log; exit 1; }
	@test -s $@ || { echo "mag: $* was not written"; exit 1; }

mag-update: mag
	for cell in $(CELLS); do cp build/mag/$$cell.mag cells/$$cell/$$cell.mag; done

views: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: cells/$$*/$$*.mag magic/views.tcl | build/log
	rm -f $@ build/spice/$*.spice
	CELL=$* $(MAGIC) magic/views.tcl > build/log/views_$*.log 2>&1 || { tail -20 build/log/views_$*.log; exit 1; }
	@test -s $@ && test -s build/spice/$*.spice || { echo "views: $* has no LEF or netlist"; exit 1; }

# Copies built LEF over the committed views; CI never calls it
lef: views
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

build/log:
	mkdir -p $@

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: mag views
	signoff run signoff/ag12t.toml

pending-check:
	tclsh bin/pending-check

# Sizing against the kit's cells as extracted from their own layouts
kit-ref:
	tclsh bench/kit_ref.tcl

sizing: kit-ref
	tclsh bench/sizing.tcl --jobs $(JOBS)

compare-decks:
	tclsh bench/compare.tcl

compare: kit-ref
	signoff extract signoff/ag12t.toml ag12t_inv_1 ag12t_dlxtp_1 ag12t_dlclkp_1
	tclsh bench/sizing.tcl --compare --jobs $(JOBS)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

tests:
	tclsh tests/all.tcl

test:
	$(STEP) kit-ref        60 -- tclsh bench/kit_ref.tcl
	$(STEP) tests         120 -- tclsh tests/all.tcl
	$(STEP) mag           180 -- $(MAKE) -j$(JOBS) mag
	$(STEP) views         180 -- $(MAKE) -j$(JOBS) views
	$(STEP) gauge          60 --last "GAUGE PASS" -- $(GAUGE)
	$(STEP) gauge-kit     240 --last "from GAUGE (PASS|FINDINGS [0-9]+)" -- $(MAKE) -s --no-print-directory gauge-kit
	$(STEP) signoff      1200 --last "SIGNOFF (PASS|OPEN)" -- signoff run signoff/ag12t.toml
	$(STEP) pending-check  60 -- tclsh bin/pending-check
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
