# pdboost
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/boost.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sim test unit signoff lock review layout plot model datasheet clean

# converter at one corner: Vout, efficiency and clock at 2 uA
sim:
	$(SIGNOFF) sim $(CONFIG) steady --corner $(CORNER)

# drawn core
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic prints "Cell pump_core couldn't be read" when the script opens its new cell.
layout:
	rm -f build/layout/pump_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl > build/layout/magic.log 2>&1
	test -s build/layout/pump_core.gds

plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/pump_core.gds -rd png=doc/pump_core_layout.png

# what CI runs
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# Configurations run in chains at once, each chain on its own share of the processors: with every configuration
# on every processor, 18 runs shared eight processors and each took more processor time than with eight at once
# (design notes, Run time). Shares are in eighths of the processors and follow each chain's simulated time;
# light.toml's three long runs need one each, so they add up to ten. start.toml's seven start-ups follow
# core.toml on the same share. A configuration in no chain fails.
PROCESSORS ?= $(shell nproc)
CHAINS := boost:4 regulated:3 light,core,start:3

signoff:
	mkdir -p build
	listed=""; for chain in $(CHAINS); do listed="$$listed $$(echo $${chain%:*} | tr , ' ')"; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo " $$listed " | grep -q " $$name " || { echo "signoff: $$config is in no chain of the Makefile" >&2; exit 1; }; \
	done; \
	pids=""; for chain in $(CHAINS); do \
		jobs=$$(( $${chain#*:} * $(PROCESSORS) / 8 )); [ $$jobs -ge 1 ] || jobs=1; \
		( status=0; for name in $$(echo $${chain%:*} | tr , ' '); do \
			$(SIGNOFF) run signoff/$$name.toml -j $$jobs > build/$$name.signoff.log 2>&1 || status=1; \
		done; exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# design-review runs outside CI (dead time at the input extremes, aux-pump start at slow_cold)
review:
	$(SIGNOFF) sim $(CONFIG) steady --corner fast_hot --at vdd=0.50
	$(SIGNOFF) sim $(CONFIG) steady --corner slow_cold --at vdd=0.30
	$(SIGNOFF) sim benches/blocks/blocks.toml aux_loop --corner slow_cold --at vdd=0.30

# block benches at the crossings of the input, process and passive ranges, and the converter at the
# slowest clock's crossing on the drawn core, outside CI
CROSSINGS := ss_res_high_cap_low ff_hot_low_input ss_cold_high_input ss_res_low_cap_low ff_res_high_cap_high
CROSSING_BENCHES := clock_chain lift_shift pump_core_steady start_path

.PHONY: crossings
crossings: layout
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim benches/blocks/crossings.toml $$bench --corner $$corner --schematic \
			--out build/crossings/$$bench/$$corner; \
	done; done
	$(SIGNOFF) sim benches/blocks/crossings.toml steady --corner ss_res_high_cap_low \
		--out build/crossings/steady/ss_res_high_cap_low

# behavioural model parameters at each corner, outside CI: block runs at Vin 0.40 and 0.30 V, and the
# regulated mode's at 0.40 V
MODEL_CORNERS := tt slow_cold fast_hot

model: layout
	for corner in $(MODEL_CORNERS); do for vin in 0.4 0.3; do \
		bench=model_start; [ $$vin = 0.4 ] && bench=model_regulated; \
		$(SIGNOFF) sim benches/model/model.toml $$bench --corner $$corner --at vdd=$$vin \
			--out build/model/$${corner}_$$vin > build/model_$${corner}_$$vin.log 2>&1 & \
	done; done; wait
	cat build/model_*.log

# datasheet curves and tables, outside CI: transistor runs at tt beside the model's curves
LIGHT_POINTS := 0.6_0.25u 0.6_0.5u 1.22_1u 1.22_2u 2.43_2u 2.43_4u

datasheet: model plot
	$(SIGNOFF) sim $(CONFIG) steady full_light --corner tt --out build/datasheet/boost > build/datasheet_boost.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) cold_start --corner tt --at vdd=0.30 --samples 0 --out build/datasheet/cold > build/datasheet_cold.log 2>&1 & \
	for point in $(LIGHT_POINTS); do \
		$(SIGNOFF) sim benches/model/model.toml light --corner tt --at irradiance=$${point%_*} --at load=$${point#*_} \
			--out build/datasheet/light_$$point > build/datasheet_light_$$point.log 2>&1 & \
	done; wait
	cat build/datasheet_*.log
	$(PYTHON) -m model.datasheet build doc

clean:
	rm -rf build
