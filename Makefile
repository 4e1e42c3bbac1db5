CELLS := bias startup rtrim integ ctrim cmc outbuf
BENCHES := osc startup supply power bias bias_loop trim model jitter ctrim integ cmc ready_tb flow
CONFIGS := $(filter-out %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
FIT_CORNERS := tt_rc_high,tt_rc_low,ss,ff,ff_r_high_c_low,ss_r_low_c_high
PYTHON ?= python3
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/ready_logic/base
READY_GATES := $(BUILD)/ready/ready_logic.spice
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlist demo check test tcsweep crossings trimfit mismatch200 mismatch_table model-records datasheet layout lef antenna layout_png flow_results $(BENCHES)

all: netlist

netlist: $(NETLISTS) $(BUILD)/layout/rosc_core.spice $(READY_GATES)

# xschem wants a writable ~/.xschem; give it one of its own so that an empty HOME works
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(BUILD)/xschem/$*.log)"; rm -f $@; exit 1; }

# rosc_core drawn by layout/rosc_core.tcl from the leaf netlists; its schematic (for LVS, and for every deck
# through spice/leaves.spice) is those leaves and spice/rosc_core.spice in one file
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := $(BUILD)/xschem/bias.spice $(BUILD)/xschem/integ.spice $(BUILD)/xschem/cmc.spice

# the ready logic: the stock ORFS flow (flow/run.sh, work folder build/flow), then its final gate netlist as SPICE
# with the kit's cell netlists

flow_results: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: rtl/ready.sv flow/config.mk flow/ready.sdc flow/run.sh
	rm -rf $(BUILD)/flow
	@mkdir -p $(BUILD)
	flow/run.sh >$(BUILD)/flow.log 2>&1 || { tail -20 $(BUILD)/flow.log; echo "the flow failed (see $(BUILD)/flow.log)"; exit 1; }
	@test -s $@ -a -s $(FLOW_RESULTS)/6_final.odb || { echo "the flow wrote no final netlist (see $(BUILD)/flow.log)"; exit 1; }

$(READY_GATES): $(FLOW_RESULTS)/6_final.v retrim/gates.py
	$(PYTHON) -m retrim.gates $< $(CELL_SPICE) $@ clk rst_n ready

# the ready logic's routed GDS with its pins on drawing metal, as the macro and the models configurations take it
$(BUILD)/layout/ready_logic.gds: $(FLOW_RESULTS)/6_final.v layout/ready_pins.py
	@mkdir -p $(BUILD)/layout
	klayout -zz -r layout/ready_pins.py -rd gds=$(FLOW_RESULTS)/6_final.gds -rd out=$@

# drawn cells: one Magic script a cell (layout/CELL.tcl, with layout/kit.tcl), run in build/layout
DRAWN := rosc_core startup outbuf ctrim rtrim retrim_clock
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)

layout: $(LAYOUTS) $(BUILD)/layout/rosc_core.spice $(BUILD)/layout/rtrim.pex.spice $(BUILD)/layout/ready_logic.gds \
  $(BUILD)/layout/retrim_clock.spice $(BUILD)/layout/wires.pex.spice

$(BUILD)/layout/%.gds: layout/%.tcl layout/kit.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1
	@if grep -q '^Error\|illegal' $(BUILD)/layout/$*.log || [ ! -s $@ ]; then grep '^Error\|illegal' $(BUILD)/layout/$*.log; echo "magic drew no $* (see $(BUILD)/layout/$*.log)"; rm -f $@; exit 1; fi

$(BUILD)/layout/rosc_core.gds: spice/rosc_core.spice $(CORE_LEAVES)

# the leaves drawn from their own schematics, which LVS takes from build/xschem
$(BUILD)/layout/startup.gds: $(BUILD)/xschem/startup.spice layout/devices.tcl
$(BUILD)/layout/outbuf.gds: $(BUILD)/xschem/outbuf.spice layout/devices.tcl
$(BUILD)/layout/ctrim.gds: $(BUILD)/xschem/ctrim.spice
$(BUILD)/layout/rtrim.gds: $(BUILD)/xschem/rtrim.spice

# Magic's flat capacitance extraction of build/layout/CELL.gds into build/layout/CELL.pex/CELL.spice
define extract_c
rm -rf $(BUILD)/layout/$(1).pex
@mkdir -p $(BUILD)/layout/$(1).pex
printf 'gds read ../$(1).gds\nload $(1)\nextract all\next2spice hierarchy off\next2spice format ngspice\next2spice cthresh 0\next2spice subcircuit top on\next2spice -o $(1).spice\nquit -noprompt\n' \
  >$(BUILD)/layout/$(1).pex/extract.tcl
cd $(BUILD)/layout/$(1).pex && magic -dnull -noconsole -rcfile $(MAGICRC) extract.tcl </dev/null >extract.log 2>&1
@grep -q '^\.subckt $(1) ' $(BUILD)/layout/$(1).pex/$(1).spice || { echo "magic extracted no $(1) (see $(BUILD)/layout/$(1).pex/extract.log)"; exit 1; }
endef

# rtrim as simulated: Magic's capacitance extraction, each res_generic_po piece with its contact heads in the model's
# r as the schematic has them (the kit's model has no heads, and no capacitance extraction carries them)
$(BUILD)/layout/rtrim.pex.spice: $(BUILD)/layout/rtrim.gds $(BUILD)/xschem/rtrim.spice retrim/heads.py
	$(call extract_c,rtrim)
	$(PYTHON) -m retrim.heads $(BUILD)/xschem/rtrim.spice $(BUILD)/layout/rtrim.pex/rtrim.spice $@

$(BUILD)/layout/rosc_core.spice: $(CORE_LEAVES) spice/rosc_core.spice
	@mkdir -p $(BUILD)/layout
	cat $(CORE_LEAVES) spice/rosc_core.spice >$@

# the macro (layout/retrim_clock.tcl): the drawn leaves and the ready logic's routed block placed, the wires cell over
# them; its schematic for LVS is every leaf's netlist, the SPICE above them and the gate netlist in one file
MACRO_LEAVES := $(BUILD)/xschem/startup.spice $(BUILD)/xschem/outbuf.spice $(BUILD)/layout/rosc_core.spice \
  $(BUILD)/xschem/ctrim.spice $(BUILD)/xschem/rtrim.spice spice/wires.spice

$(BUILD)/layout/retrim_clock.gds: $(BUILD)/layout/rosc_core.gds $(BUILD)/layout/startup.gds $(BUILD)/layout/outbuf.gds \
  $(BUILD)/layout/ctrim.gds $(BUILD)/layout/rtrim.gds $(FLOW_RESULTS)/6_final.v

$(BUILD)/layout/retrim_clock.spice: $(MACRO_LEAVES) spice/rosc.spice spice/retrim_clock.spice $(READY_GATES)
	@mkdir -p $(BUILD)/layout
	cat $(MACRO_LEAVES) spice/rosc.spice spice/retrim_clock.spice $(READY_GATES) | grep -v '^\.include' >$@

# the wires cell as the models configurations simulate it: Magic's capacitance extraction of its own GDS, which the
# macro's script writes (build/layout/wires.gds); its substrate tap refers the capacitance to the substrate to vss
$(BUILD)/layout/wires.pex.spice: $(BUILD)/layout/retrim_clock.gds
	$(call extract_c,wires)
	cp $(BUILD)/layout/wires.pex/wires.spice $@

# LEF abstracts of the drawn cells (Magic's lef write on each cell's GDS), and Magic's antenna check on each:
# extraction, then antennacheck, whose violations it counts; it fails on any violation or when the check did not run
LEFS := $(DRAWN:%=$(BUILD)/layout/%.lef)

lef: $(LEFS)

$(BUILD)/layout/%.lef: $(BUILD)/layout/%.gds
	@mkdir -p $(BUILD)/layout/$*.abstract
	rm -f $@
	printf 'gds read ../%s.gds\nload %s\nlef write ../%s.lef\nquit -noprompt\n' $* $* $* >$(BUILD)/layout/$*.abstract/lef.tcl
	cd $(BUILD)/layout/$*.abstract && magic -dnull -noconsole -rcfile $(MAGICRC) lef.tcl </dev/null >lef.log 2>&1
	@grep -q '^MACRO $*$$' $@ || { echo "magic wrote no LEF for $* (see $(BUILD)/layout/$*.abstract/lef.log)"; rm -f $@; exit 1; }

antenna: $(LAYOUTS)
	@status=0; for cell in $(DRAWN); do \
	  dir=$(BUILD)/layout/$$cell.antenna; rm -rf $$dir; mkdir -p $$dir; \
	  printf 'gds read ../%s.gds\nload %s\nselect top cell\nextract all\nfeedback clear\nantennacheck\nputs "antenna violations: [feedback count]"\nquit -noprompt\n' \
	    $$cell $$cell >$$dir/antenna.tcl; \
	  ( cd $$dir && magic -dnull -noconsole -rcfile $(MAGICRC) antenna.tcl </dev/null >antenna.log 2>&1 ); \
	  count=$$(sed -n 's/^antenna violations: \([0-9]*\)$$/\1/p' $$dir/antenna.log); \
	  if ! grep -q '^antennacheck finished' $$dir/antenna.log || [ -z "$$count" ]; then \
	    echo "$$cell: the antenna check did not run (see $$dir/antenna.log)"; status=1; \
	  elif [ $$count -ne 0 ]; then echo "$$cell: $$count antenna violations (see $$dir/antenna.log)"; status=1; \
	  else echo "$$cell: no antenna violations"; fi; \
	done; exit $$status

layout_png: $(LAYOUTS)
	for cell in $(DRAWN); do klayout -zz -r layout/png.py -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/$${cell}_layout.png; done

test:
	$(PYTHON) -m pytest -q tests

# the configurations run at once: retrim_clock on JOBS cores, the smaller ones on two each, so that the trim
# crossings use the cores that retrim_clock's last long runs leave idle; each prints its log when all are done
JOBS ?= $(shell nproc)
check: netlist layout lef antenna test
	@mkdir -p $(BUILD)/check; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=2; [ $$name = retrim_clock ] && cores=$(JOBS); \
	  ( start=$$(date +%s); signoff run -j $$cores $$config >$(BUILD)/check/$$name.log 2>&1; code=$$?; \
	    echo "$$config: signoff run on $$cores cores took $$(( $$(date +%s) - start )) s, exit $$code" \
	      | tee -a $(BUILD)/check/$$name.log; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/check/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

$(BENCHES): netlist layout
	signoff sim signoff/retrim_clock.toml $@ --corner $(CORNER) --samples 0

# the README's first command: f, duty and power at typical, and clk from supply-on (a few minutes; the startup
# bench, with ready, takes about 4 minutes a corner on three cores and runs in make check)
demo: netlist layout
	signoff sim signoff/retrim_clock.toml osc power --corner typical --samples 0
	$(PYTHON) -m retrim.plots clock $(BUILD)/signoff/retrim_clock.sim.osc+power/spec/osc/typical $(BUILD)/demo/clock.png

tcsweep: netlist layout
	$(PYTHON) -m retrim.tcsweep

# once, outside CI: the block benches at the crossing corners, recorded in doc/crossings.md
crossings: netlist layout
	$(PYTHON) -m retrim.crossings

# the trim procedure's constants, refitted to the circuit as it stands; writes retrim/constants.py
trimfit: netlist layout
	signoff sim retrim/trimfit.toml ctrim --corner $(FIT_CORNERS) --samples 0 -j 2 --out $(BUILD)/trimfit-ctrim
	signoff sim retrim/trimfit.toml trimfit --corner $(FIT_CORNERS) --samples 0 -j 2 --out $(BUILD)/trimfit
	$(PYTHON) -m retrim.fit $(BUILD)/trimfit/spec $(BUILD)/trimfit-ctrim/spec --corners $(FIT_CORNERS)

# the period model at each corner's process and passives at 1.8 V, and its long records in records/model
model-records: netlist layout
	signoff sim records/model.toml model_ends --corner typical,slow,fast --samples 0 --at vdd=1.8 -j 3 --out $(BUILD)/model-records
	$(PYTHON) -m retrim.records $(BUILD)/model-records/spec/model_ends records/model

# 200 mismatch samples of the osc bench at typical, outside CI (about 200 osc runs)
mismatch200: netlist layout
	signoff sim signoff/retrim_clock.toml osc --corner typical --samples 200 -j $(JOBS) --out $(BUILD)/mismatch200

# the mismatch contribution table by device group at typical, mid codes, outside CI (171 runs of 1 us on five cores)
mismatch_table: netlist layout
	signoff sim records/mismatch.toml mismatch_table --corner typical --samples 0 --out $(BUILD)/mismatch-table
	cat $(BUILD)/mismatch-table/spec/mismatch_table/typical/table.md

# the datasheet's table and curves from the last make check (build/signoff) and the model's records
SIGNED := $(BUILD)/signoff
SHEET_CONFIGS := signoff/retrim_clock.toml signoff/crossings.toml signoff/macro.toml \
  $(filter-out signoff/retrim_clock.toml signoff/crossings.toml signoff/macro.toml,$(CONFIGS))
datasheet:
	$(PYTHON) -m retrim.datasheet doc/datasheet.md $(foreach config,$(SHEET_CONFIGS),$(config):$(SIGNED)/$(basename $(notdir $(config))))
	$(PYTHON) -m retrim.plots startup $(SIGNED)/retrim_clock/spec/startup/typical doc/startup.png
	$(PYTHON) -m retrim.plots supply $(sort $(wildcard $(SIGNED)/retrim_clock/spec/supply/*)) doc/supply.png
	$(PYTHON) -m retrim.plots temperature records/model/f_temp.csv doc/f_temperature.png
	$(PYTHON) -m retrim.plots transfer records/model/fc_transfer.csv doc/fc_transfer.png
