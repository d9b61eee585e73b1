# =============================================================================
# Makefile
# Tables, benches and sign-off for the Jasrez modulator
# =============================================================================

B      ?= int1
SPEED  ?= fast
CORNER ?= tt
CONFIG := signoff/jasrez.toml

# Drawn blocks; each alone, then the whole modulator
DRAWN   := int1 int2 comparator
CONFIGS := $(DRAWN:%=signoff/%.toml) signoff/jasrez.toml

speed_fast := 1
speed_slow := 0
SPEED_PIN  := $(speed_$(SPEED))

# input in full-scale units for the benches that take one
vin_dc       := 0.3
vin_overload := 1.2
VIN          ?= $(vin_$(B))
AT           := --at speed=$(SPEED_PIN) $(if $(VIN),--at vin=$(VIN))

.PHONY: tables bench test crossings drive sine signoff model layout merge-check flow flow-png datasheet check-speed decimator taps

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
tables:
	python3 tools/gmid_tables.py --out build/tables

bench: check-speed build/rtl/jasrez_decimator.so
	signoff sim $(CONFIG) $(B) --corner $(CORNER) $(AT)

check-speed:
	@test -n "$(SPEED_PIN)" || { echo "SPEED must be fast or slow"; exit 2; }

# -----------------------------------------------------------------------------
# Verification
# -----------------------------------------------------------------------------
test: $(DRAWN:%=build/layout/%_merged.spice) build/rtl/jasrez_decimator.so
	@echo "signoff/pending, the open items:"; cat signoff/pending
	python3 -m pytest -q tests
	for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

# Decimation filter against its bit-true reference, with the reset test
decimator:
	signoff sim $(CONFIG) decimator --corner tt --out build/decimator

# The dc bench's decimator, built once a checkout by ngspice's vlnggen script
# with Verilator. vlnggen exits 0 when a step fails and names the library of
# .sv sources ".so", so the recipe checks the library, then renames it. gcc 12
# miscompiles under -march=native on some hosts, so the caller's compiler
# flags are dropped and the compile lines checked; MAKEFLAGS is cleared so
# that Verilator's make prints them.
RTL_SOURCES     := $(wildcard rtl/*.sv)
RTL_INCLUDES    := $(wildcard rtl/*.svh)
VERILATED       := build/rtl/verilator
DECIMATOR_PORTS := VL_DATA(8,clk,0,0) VL_DATA(8,rst_n,0,0) VL_DATA(8,bit_in,0,0) VL_DATA(8,valid,0,0) VL_DATA(16,data,15,0)

build/rtl/jasrez_decimator.so: $(RTL_SOURCES) $(RTL_INCLUDES)
	rm -rf $(VERILATED) $@
	mkdir -p $(VERILATED)
	cd $(VERILATED) && env -u CXXFLAGS -u CPPFLAGS -u OPT MAKEFLAGS= \
	  ngspice -- vlnggen -I$(CURDIR)/rtl --top-module jasrez_decimator \
	  $(addprefix $(CURDIR)/,$(RTL_SOURCES)) < /dev/null > build.log 2>&1
	@test -f $(VERILATED)/.so || { cat $(VERILATED)/build.log; echo "decimator library not built"; exit 1; }
	@grep -q -e "-c -o Vlng__ALL.o" $(VERILATED)/build.log && ! grep -q -e "-march=native" $(VERILATED)/build.log \
	  || { echo "decimator library: no compile line in $(VERILATED)/build.log, or -march=native"; exit 1; }
	@test "$$(grep -h VL_DATA $(VERILATED)/_obj_dir/inputs.h $(VERILATED)/_obj_dir/outputs.h | paste -sd' ')" \
	  = "$(DECIMATOR_PORTS)" || { echo "decimator ports out of the order of the vectors in benches/dc.sp"; exit 1; }
	mv $(VERILATED)/.so $@

# Half-band taps and the generated files that carry them
taps:
	python3 tools/halfband_taps.py

# Each block's shortest bench at the crossings of the ranges, once, outside CI
crossings:
	signoff sim benches/crossings.toml int1 ota1 ota2 comparator clockgen detector \
	  --corner ff_low_supply,ss_low_passives,ff_high_passives --at speed=0,1 \
	  -j 6 --out build/crossings

# Drive figures of the blocks that the int1 bench replaces with sources
drive:
	signoff sim benches/drive.toml int1_drive --corner tt,ss,ff --at speed=0,1 \
	  --at temp=-40,85 -j 6 --out build/drive

# Long sine records on the whole modulator, outside CI: a tone near a third of
# the band and one near a ninth (third harmonic in band, below the shaped
# noise), 4096 cycles after the lead-in, beside the ideal loop's records of
# the same length
sine: check-speed
	signoff sim benches/sine.toml sine --corner $(CORNER) --at speed=$(SPEED_PIN) \
	  --at tone=21,7 --at record=4096 --at phase=0.7 -j 2 --out build/sine/$(CORNER)_$(SPEED)
	for tone in 21 7; do \
	  run=$$(echo build/sine/$(CORNER)_$(SPEED)/spec/sine/*_tone_$$tone.0); \
	  record=$$(sed -n 's/^sndr_db = //p' $$run/post.log); \
	  python3 model/study.py --ideal --netlist $$run/cells.spice \
	    --states 200 --length 4096 --tone $$tone --record-sndr $$record || exit 1; \
	  python3 model/study.py --fitted $$run/cycles.txt --netlist $$run/cells.spice \
	    --states 1000 --length 4096 --tone $$tone --record-sndr $$record || exit 1; \
	done

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
build/layout/int1.gds: layout/int1.py layout/draw.py layout/array_table.py layout/int1_schematic.py layout/int1_array.txt cells/ota1.spice cells/int1_network.spice
	python3 layout/int1_schematic.py
	python3 layout/int1.py

build/layout/int2.gds: layout/int2.py layout/draw.py layout/array_table.py layout/int2_schematic.py layout/int2_array.txt cells/ota2.spice cells/int2_network.spice
	python3 layout/int2_schematic.py
	python3 layout/int2.py

build/layout/comparator.gds: layout/comparator.py layout/draw.py cells/comparator.spice
	python3 layout/comparator.py

# Magic's netlist has a device a finger; the simulated one merges parallel
# fingers with m and mult, which keep both the current and the mismatch.
build/layout/%_merged.spice: build/layout/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $* -D $*_netlist=
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

layout: $(DRAWN:%=build/layout/%_merged.spice)
	for block in $(DRAWN); do $${PYTHON_EXE:-python3} layout/picture.py $$block || exit 1; done

# Operating points and the settling step of the merged netlist against Magic's
merge-check: build/layout/int1_merged.spice
	python3 layout/merge_check.py
	for netlist in build/layout/int1_merged.spice build/extracted/int1.spice; do \
	  signoff sim signoff/int1.toml int1 --corner ss --at speed=1 --at temp=85 \
	    -D int1_netlist=$$netlist --out build/merge_check/$$(basename $$netlist .spice) \
	    | grep -E "settle_ns|step_v" || exit 1; \
	done

# Decimation filter through the stock OpenROAD flow on one thread, then its picture
flow:
	python3 flow/flow.py
	$(MAKE) flow-png

flow-png:
	$${PYTHON_EXE:-python3} flow/layout_png.py

# -----------------------------------------------------------------------------
# Model and datasheet
# -----------------------------------------------------------------------------
# Block characterisation and the model at one corner and speed, as in CI, then
# single records over 50 start states from the same block figures
MODEL_RUN = build/model/spec/model/$(CORNER)_speed_$(SPEED_PIN).0

model: check-speed
	signoff sim $(CONFIG) model --corner $(CORNER) --at speed=$(SPEED_PIN) --out build/model
	python3 model/study.py --params $(MODEL_RUN)/params.json --netlist $(MODEL_RUN)/cells.spice \
	  --states 50 > build/model/study_$(CORNER)_$(SPEED).txt
	cat build/model/study_$(CORNER)_$(SPEED).txt

# Plots and tables from the last sign-off run (.ci/run or make test)
datasheet:
	python3 doc/datasheet.py
