# ============================================================================
# Makefile   build, simulate and sign off the MAC column
# ============================================================================

PYTHON  ?= python3
VEC     ?= vectors/seed7.txt
CORNER  ?= tt
VDD     ?=
TEMP    ?=
SLEEP   ?= 10u
BUILD   := build

MINUTES ?= 90
RUN      = $(PYTHON) -m mactools.ngrun --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) \
           --minutes $(MINUTES) --swap spice/mac_array.sp=$(abspath $(MERGED))
SEQ_VVP  = $(BUILD)/rtl/mac_sequencer.vvp
LAYOUT   = $(BUILD)/layout/mac_array.gds
BITLINE  = $(BUILD)/layout/bitline.gds
EXTRACTED = $(BUILD)/extracted/mac_array.spice
MERGED   = $(BUILD)/extracted/mac_array_merged.spice
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  = $(wildcard signoff/*.toml)
LOCKED   = $(filter %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl mac energy wake layout extract test pytest signoff generated clean

all: rtl

# ------------------------------------------------------------ Python packages
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# ------------------------------------------------------------ logic
rtl: $(SEQ_VVP)

$(SEQ_VVP): rtl/mac_sequencer.sv rtl/mac_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------ generated sources
generated:
	$(PYTHON) -m mactools.vectors --seed 7 --out vectors/seed7.txt
	$(PYTHON) -m mactools.vectors --sweep --seed 11 --out tests/cases/code_sweep.txt
	$(PYTHON) -m mactools.stimulus vectors/seed7.txt --out benches/mac_stimulus.inc
	$(PYTHON) -m mactools.stimulus tests/cases/hold_eights.txt --out benches/hold_stimulus.inc
	$(PYTHON) -m mactools.stimulus tests/cases/wake_mid.txt --hold --out benches/wake_stimulus.inc
	$(PYTHON) -m mactools.stimulus tests/cases/zero_then_full.txt --no-readout --out benches/column_stimulus.inc
	$(PYTHON) -m mactools.array_netlist --out spice/mac_array.sp
	$(PYTHON) -m mactools.memory_stimulus --out benches/memory_stimulus.inc

# ------------------------------------------------------------ column runs
mac: setup rtl $(MERGED)
	mkdir -p $(BUILD)/mac
	$(PYTHON) -m mactools.stimulus $(VEC) --out $(BUILD)/mac/stimulus.inc
	$(RUN) benches/mac.sp --dir $(BUILD)/mac/$(CORNER) \
	    --swap benches/mac_stimulus.inc=$(BUILD)/mac/stimulus.inc
	$(PYTHON) -m mactools.mac_report $(VEC) --log $(BUILD)/mac/$(CORNER)/run.log --table

energy: setup rtl $(MERGED)
	$(PYTHON) -m mactools.energy_domains split --out $(BUILD)/energy/mac_column.sp
	$(RUN) benches/mac.sp --dir $(BUILD)/energy/$(CORNER) \
	    --swap spice/mac_column.sp=$(abspath $(BUILD))/energy/mac_column.sp
	$(PYTHON) -m mactools.energy_domains report $(BUILD)/energy/$(CORNER)/run.log

wake: setup rtl $(MERGED)
	$(RUN) benches/wake.sp --dir $(BUILD)/wake/$(CORNER) --param sleep_time=$(SLEEP)

# ------------------------------------------------------------ layout and extraction
layout: $(LAYOUT) $(BITLINE)

# the drawn balance must hold as many copies as the array netlist
$(LAYOUT): layout/mac_array.tcl layout/draw.tcl mactools/array_netlist.py
	$(PYTHON) -m mactools.array_netlist --check-layout layout/mac_array.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/mac_array.tcl
	test -s $@

$(BITLINE): layout/bitline.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bitline.tcl
	test -s $@

# the picture in doc/, drawn with the Python that carries the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
doc/mac_array_layout.png: $(LAYOUT) layout/layout_png.py
	$(KLAYOUT_PYTHON) layout/layout_png.py $(LAYOUT) $@

# The column runs of this file simulate the array as drawn: its schematic
# carries no wiring, which the column-line balance is set against.
# The configuration names the merged netlist below as the array's own; an
# empty array_netlist makes signoff extract write Magic's netlist first.
$(EXTRACTED): $(LAYOUT) spice/mac_array.sp spice/mac_cell.sp signoff/mac_array.toml
	signoff extract -D array_netlist= signoff/mac_array.toml mac_array
	test -s $@

# The same netlist with identical parallel transistors (the balance copies)
# merged into one device of multiplicity m: the circuit that every column run
# and the sign-off simulate, at about 70 % of the run time.
$(MERGED): $(EXTRACTED) mactools/merge_parallel.py
	$(PYTHON) -m mactools.merge_parallel $(EXTRACTED) --out $@

# ngrun includes every block of spice/ that a deck does not, and ngspice keeps
# the first of two definitions, so the run stops if the schematic array would
# still come first.
extract: setup rtl $(MERGED)
	$(PYTHON) -m mactools.extracted $(EXTRACTED)
	$(PYTHON) -c "import sys; from mactools import ngrun; \
	    deck = ngrun.compose('benches/mac.sp', 'tt', swap={'spice/mac_array.sp': '$(MERGED)'}); \
	    sys.exit('ngrun would simulate spice/mac_array.sp, not the extracted array' if 'spice/mac_array.sp' in deck else 0)"
	$(PYTHON) -m mactools.ngrun benches/mac.sp --corner tt --dir $(BUILD)/extract/mac \
	    --swap spice/mac_array.sp=$(MERGED)
	$(PYTHON) -m mactools.mac_report vectors/seed7.txt --log $(BUILD)/extract/mac/run.log --table

# ------------------------------------------------------------ tests and sign-off
test: pytest signoff

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout $(MERGED)
	@test -n "$(filter-out $(LOCKED),$(CONFIGS))" || { echo "no configuration in signoff/"; exit 1; }
	@start=$$(date +%s); \
	for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done; \
	times > $(BUILD)/signoff.times; \
	awk -v wall=$$(( $$(date +%s) - start )) 'NR == 2 { \
	    split($$1, user, /[ms]/); split($$2, sys, /[ms]/); \
	    cpu = user[1] * 60 + user[2] + sys[1] * 60 + sys[2]; \
	    printf "sign-off run: %d s of wall time, %.1f CPU minutes\n", wall, cpu / 60 }' $(BUILD)/signoff.times

clean:
	rm -rf $(BUILD)
