# Neptrim: build the trim block's cells from source and sign them off.
#   make                 SKY130 cells built, netlisted and signed off (signoff run)
#   make test            the tests (pytest); -rxX prints each listed miss (an expected
#                        failure) with its reason
#   make all KIT=sky130  the same as make, for one kit
#   make check-arrays    the array check on the built cells: guard rings and dummies
#   make lvs-klayout     SG13G2 cells against their schematics, the kit's KLayout LVS deck
#   make crossings KIT=sky130 BENCH=comp   a bench at the crossings of the ranges, once
#   make cost KIT=sky130 the Newton iterations of every bench run of the last signoff run
KIT ?= sky130
PYTHON ?= python3
CELLS_sky130 := cs_unit cs_array inv nand2 nor2 bias cdac ladder fdac comp trim
CELLS_sg13g2 := cs_unit cs_array inv nand2 nor2 bias cdac ladder fdac comp trim
CELLS := $(CELLS_$(KIT))

GDS_DIR := build/gds/$(KIT)
NET_DIR := build/netlists/$(KIT)
GDS := $(foreach c,$(CELLS),$(GDS_DIR)/$(c).gds)
NETLISTS := $(foreach c,$(CELLS),$(NET_DIR)/$(c).spice)
# the benches' decks, netlisted from their xschem testbenches (signoff runs them)
BENCHES := dac_coarse_tb dac_fine_tb comp_tb sar_tb supply_tb settle_tb
BENCH_DIR := build/benches/$(KIT)
DECKS := $(foreach b,$(BENCHES),$(BENCH_DIR)/$(b).spice)

.PHONY: default all layouts netlists signoff check-arrays test sizing standin-timing clean lvs-klayout crossings cost
default: all
all: layouts netlists signoff

# the SAR's two Icarus images of verilog/sar.v: the product's, READY_CLOCKS = 256 (2.56 ms at
# 100 kHz; DR-7), and the sar bench's, READY_CLOCKS = 4, which d_cosim runs inside ngspice
# (the bench releases reset with supply and bias settled; architecture section 5)
SAR_IMAGES := build/verilog/sar build/verilog/sar_bench

layouts: $(GDS)
netlists: $(NETLISTS) $(DECKS) $(SAR_IMAGES)

build/verilog/sar: verilog/sar.v
	mkdir -p build/verilog
	iverilog -g2005 -Wall -Psar.READY_CLOCKS=256 -o $@ verilog/sar.v

build/verilog/sar_bench: verilog/sar.v
	mkdir -p build/verilog
	iverilog -g2005 -Wall -Psar.READY_CLOCKS=4 -o $@ verilog/sar.v

# the layout and the library's own netlist of each cell
$(GDS_DIR)/%.gds: neptrim/*.py neptrim/prims/*.py neptrim/kits/$(KIT).toml designs/trim/sizing_$(KIT).toml
	$(PYTHON) -m neptrim build --kit $(KIT) --cell $* --out $(GDS_DIR)

# the schematic that signoff's LVS compares: xschem, netlisted from source
# (every schematic of the kit: a cell of cells netlists its parts' schematics too)
$(NET_DIR)/%.spice: xschem/$(KIT)/*.sch xschem/$(KIT)/*.sym scripts/netlist_xschem.sh
	bash scripts/netlist_xschem.sh $* $(NET_DIR) $(KIT)

$(BENCH_DIR)/%.spice: xschem/$(KIT)/%.sch xschem/$(KIT)/*.sym scripts/netlist_xschem.sh
	bash scripts/netlist_xschem.sh $* $(BENCH_DIR) $(KIT)

signoff: layouts netlists
	signoff run signoff/trim_$(KIT).toml

# the array check (neptrim/check/arrays.py) on every built cell of $(KIT): each current-source
# array has a closed guard ring and a dummy on every side; designs/trim/arrays_$(KIT).toml
# says how many arrays each cell holds
check-arrays: layouts
	$(PYTHON) -m neptrim check arrays --kit $(KIT) --config designs/trim/arrays_$(KIT).toml $(GDS_DIR)/*.gds

# SG13G2: the kit's own KLayout LVS deck on each cell, its layout against its xschem
# netlist; the deck's verdict decides, one run folder per cell in build/lvs_klayout/.
# The cells that place the ladder are compared flat: in the deck's deep mode the ladder,
# which matches on its own, does not pair as a circuit inside fdac or trim (chains of
# equal series fingers; "Fine DAC: measured", section "Simulating it")
LVS_FLAT := fdac trim
lvs-klayout:
	$(MAKE) layouts netlists KIT=sg13g2
	$(PYTHON) scripts/lvs_klayout.py $(filter-out $(LVS_FLAT),$(CELLS_sg13g2))
	$(PYTHON) scripts/lvs_klayout.py --mode flat $(LVS_FLAT)

test:
	$(PYTHON) -m pytest -q -rxX tests

# the run cost of the last signoff run of $(KIT) (neptrim/cost.py): per stage and bench the
# runs, Newton iterations, steppings, and the runs over the budgets of architecture section 5
# (designs/trim/run_budget.toml)
cost:
	$(PYTHON) -m neptrim cost build/signoff/trim_$(KIT)

# Outside CI: one bench at the crossings of the specification's ranges (ss at -40 C and
# 3.6 V, ff at 85 C and 3.0 V, the kit's sf and fs at 27 C and 3.3 V) on the extracted
# cells; run folders in build/crossings/KIT/BENCH/ ("Comparator: drawn, extracted and
# measured", section "Crossings of the specification's ranges")
BENCH ?= comp
crossings: layouts netlists
	bash scripts/crossings.sh $(KIT) $(BENCH)

# the operating points that the sizing table quotes: cs_unit, and the bias and the fine
# ladder at each corner of the specification (process:temperature in C:vdd in V)
# (SG13G2's PSP models load through the kit's .spiceinit, copied into the run folder)
sizing: $(GDS_DIR)/ladder.gds
	mkdir -p build/sizing/$(KIT)
	cp benches/sizing/cs_unit_$(KIT).spice build/sizing/$(KIT)/
	if [ $(KIT) = sg13g2 ]; then cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/$(KIT)/; fi
	cd build/sizing/$(KIT) && PDK=ihp-sg13g2 ngspice -b cs_unit_$(KIT).spice | grep -E '^[a-z_]+ = '
	for c in tt:27:3.3 ss:-40:3.0 ff:85:3.6; do \
	  set -- $$(echo $$c | tr : ' '); echo "corner = $$1 $$2 C $$3 V"; \
	  sed -e "s/CORNER/$$1/" -e "s/TEMP/$$2/" -e "s/VDD/$$3/" benches/sizing/bias_$(KIT).spice \
	    > build/sizing/$(KIT)/bias_$$1.spice; \
	  (cd build/sizing/$(KIT) && PDK=ihp-sg13g2 ngspice -b bias_$$1.spice | grep -E '^[a-z_0-9]+ = '); \
	  sed -e "s/CORNER/$$1/" -e "s/TEMP/$$2/" -e "s/VDD/$$3/" benches/sizing/ladder_$(KIT).spice \
	    > build/sizing/$(KIT)/ladder_$$1.spice; \
	  (cd build/sizing/$(KIT) && PDK=ihp-sg13g2 ngspice -b ladder_$$1.spice | grep -E '^[a-z_0-9]+ = '); \
	done

# DR-2: one ngspice run of a 300-MOS stand-in of the top, and of the model load alone
# ("Budgets: CI time, run time and area", section "CI time budget: SKY130 ngspice
# stand-in (DR-2)")
standin-timing:
	$(PYTHON) benches/standin/make_standin.py build/standin/standin.spice
	$(PYTHON) benches/standin/make_standin.py build/standin/load_only.spice --load-only
	cd build/standin && /usr/bin/time -f "standin_seconds = %e" ngspice -b standin.spice > standin.log
	cd build/standin && /usr/bin/time -f "load_only_seconds = %e" ngspice -b load_only.spice > load_only.log

clean:
	rm -rf build
