# ARASO build, tests and benches
SHELL := /bin/bash
CELLS := sqrt_cell muldiv integrator invmirror fbmul squarer ampdet bias
SCH := $(wildcard xschem/*.sch xschem/*.sym)
CONFIG := signoff/araso.toml
CONFIGS := signoff/araso.toml signoff/integrator.toml
CORNER ?= tt
BLOCK_BENCHES := sqrt_cell_transfer muldiv_transfer squarer_transfer ampdet_gain fbmul_transfer invmirror_transfer integrator_k bias_check
export PDK := ihp-sg13g2

.PHONY: all setup netlist test signoff check oscillator blocks crossings model records trim-codes tuning-line startup-codes thd-bottom-io2 $(BLOCK_BENCHES) clean

all: netlist

# TOOLS AND PACKAGES MISSING ON A FRESH MACHINE
setup:
	bash tools/setup.sh

# XSCHEM NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(SCH)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# TESTS AND SIGN-OFF
test: setup
	bash tests/run.sh

signoff: netlist
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Every configuration runs even when the tests or another one fail, so CI
# always shows each verdict. The drawn integrator's configuration runs beside
# the oscillator's, whose last long runs leave cores idle.
check: setup netlist
	bash tests/run.sh; status=$$?; \
	signoff run signoff/integrator.toml > build/integrator.log 2>&1 & integrator=$$!; \
	signoff run signoff/araso.toml || status=1; \
	wait $$integrator || status=1; \
	cat build/integrator.log; \
	for config in araso integrator; do python3 tools/run_seconds.py build/signoff/$$config --out build/run_seconds_$$config.csv || status=1; done; \
	exit $$status

# MAIN JOB: THE OSCILLATOR AT TT WITH A PLOT OF BOTH OUTPUTS
oscillator: setup netlist
	signoff sim $(CONFIG) startup --corner tt --samples 0 --at range=1 --out build/oscillator
	python3 tools/plot_outputs.py build/oscillator/spec/startup/tt_range_1*/startup.dat doc/oscillator_tt.png

# BLOCK BENCHES, ONE CORNER AT A TIME (make sqrt_cell_transfer CORNER=ss_cold)
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# VERILOG-A MODEL AGAINST THE TRANSISTORS, ONE CORNER (make model CORNER=ff_hot)
model: netlist
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

# LONG RECORDS ON THE MODEL, OUTSIDE CI (CSV in doc/records, plots in doc)
records: trim-codes tuning-line startup-codes

trim-codes: netlist
	python3 model/records.py trim
	$(PLOT_RECORD) trim_codes.png "python3 model/records.py trim"

tuning-line: netlist
	python3 model/records.py tuning
	$(PLOT_RECORD) tuning_line.png "python3 model/records.py tuning"

startup-codes: netlist
	python3 model/records.py startup

# IO2 OF THE MISMATCH RUNS AT THE BOTTOM OF THE HIGH RANGE, AFTER A CHANGE OF K
# thd_bottom runs every sample at the IO2 that gives 50 kHz without mismatch,
# taken from thd_ends at tt and ss_cold (tb/thd_bottom_io2.spice).
thd-bottom-io2: netlist layout
	for corner in tt ss_cold; do \
	  signoff sim $(CONFIG) thd_ends --corner $$corner --samples 0 --at range=1 --out build/thd_bottom_io2/$$corner || exit 1; \
	done
	python3 tools/thd_bottom_io2.py build/thd_bottom_io2/tt/spec/thd_ends/tt_range_1.0/run.log \
	  build/thd_bottom_io2/ss_cold/spec/thd_ends/ss_cold_range_1.0/run.log

# CROSSINGS OF THE CORNERS, OUTSIDE CI (record in doc/records/crossings.txt)
crossings: netlist
	bash tools/crossings.sh

clean:
	rm -rf build

# INTEGRATOR LAYOUT
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/integrator.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/integrator.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q 'EXTBlock over' build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# LVS source: the schematic less its estimated wire loads, which the layout replaces
LVS_NETLIST := build/netlist/integrator_drawn.spice

$(LVS_NETLIST): build/netlist/integrator.spice
	grep -v ' cparasitic ' $< > $@

layout: $(LVS_NETLIST)

layout-png: $(LAYOUT_GDS)
	$${PYTHON_EXE:-python3} tools/plot_layout.py $(LAYOUT_GDS) doc/integrator_layout.png

# Every configuration that simulates the integrator reads its extracted layout.
signoff check oscillator model trim-codes tuning-line startup-codes $(BLOCK_BENCHES): layout

# DATASHEET AND ITS PLOTS
# Each plot bench runs alone on one core, in its own folder under build/ds.
DS := build/ds
PLOT_RECORD := python3 tools/plot_record.py doc/records/plots.csv
OSCILLATOR_RUN := signoff sim $(CONFIG) startup --corner tt --samples 0 --at range=1 -j 1 --out $(DS)/oscillator
THD_RUN := signoff sim $(CONFIG) thd --corner tt --samples 0 -j 1 --out $(DS)/thd
TUNING_RUN := signoff sim $(CONFIG) tuning5 --corner tt --samples 0 -j 1 --out $(DS)/t5
SUPPLY_RUN := signoff sim $(CONFIG) supply --corner tt --samples 0 -j 1 --out $(DS)/supply

.PHONY: datasheet plots plot-oscillator plot-spectrum plot-thd plot-supply plot-layout

datasheet:
	python3 tools/datasheet.py

plots: plot-oscillator plot-spectrum plot-thd plot-supply plot-layout

plot-oscillator: setup netlist layout
	$(OSCILLATOR_RUN)
	python3 tools/plot_outputs.py $(DS)/oscillator/spec/startup/tt_range_1*/startup.dat doc/oscillator_tt.png
	$(PLOT_RECORD) oscillator_tt.png "$(OSCILLATOR_RUN)"

plot-spectrum: setup netlist layout
	$(THD_RUN)
	python3 tools/plot_spectrum.py $(DS)/thd/spec/thd/tt*/thd.dat doc/spectrum_150k.png
	$(PLOT_RECORD) spectrum_150k.png "$(THD_RUN)"

plot-thd: setup netlist layout
	$(TUNING_RUN)
	python3 tools/plot_thd_io2.py $(DS)/t5/spec/tuning5/tt_range_0/post.log $(DS)/t5/spec/tuning5/tt_range_1/post.log doc/thd_io2.png
	$(PLOT_RECORD) thd_io2.png "$(TUNING_RUN)"

# The bars come from the supply rows of the sign-off values where they exist,
# and from a supply run of their own otherwise (plot_supply.py exits 3).
plot-supply: setup netlist layout
	python3 tools/plot_supply.py doc/records/araso_values.csv - doc/supply_blocks.png; status=$$?; \
	if [ $$status -eq 0 ]; then \
	  $(PLOT_RECORD) supply_blocks.png "sign-off values"; \
	elif [ $$status -eq 3 ]; then \
	  $(SUPPLY_RUN) && \
	  python3 tools/plot_supply.py doc/records/araso_values.csv $(DS)/supply/spec/supply/tt/run.log doc/supply_blocks.png && \
	  $(PLOT_RECORD) supply_blocks.png "$(SUPPLY_RUN)"; \
	else exit 1; fi

plot-layout: layout-png
	$(PLOT_RECORD) integrator_layout.png "make layout-png"
