CELLS := bias startup rtrim integ ctrim cmc outbuf
BENCHES := osc startup supply power bias bias_loop trim jitter ctrim integ cmc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
PYTHON ?= python3
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist demo check test tcsweep mismatch200 $(BENCHES)

all: netlist

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem; give it one of its own so that an empty HOME works
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(BUILD)/xschem/$*.log)"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "$$config: signoff run took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

$(BENCHES): netlist
	signoff sim signoff/retrim_clock.toml $@ --corner $(CORNER) --samples 0

# the rows that the ready logic owes make signoff sim exit 1, so the demo goes on to its plot
demo: netlist
	-signoff sim signoff/retrim_clock.toml osc power startup --corner typical --samples 0
	$(PYTHON) -m retrim.plots startup $(BUILD)/signoff/retrim_clock.sim.osc+power+startup/spec/startup/typical $(BUILD)/demo/startup.png

tcsweep: netlist
	$(PYTHON) -m retrim.tcsweep

# 200 mismatch samples of the osc bench at typical, outside CI (about 200 osc runs)
mismatch200: netlist
	signoff sim signoff/retrim_clock.toml osc --corner typical --samples 200 --out $(BUILD)/mismatch200
