# wendle-switch
CONFIG := signoff/tr_switch.toml
VENV := .venv
SIM := build/sim
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv layout test unit signoff mission crossings long-stress sweep pump-sweep budget calibration flow clean

all: rtl layout

venv: $(VENV)/ready

$(VENV)/ready: python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r python/requirements.txt pytest
	touch $@

rtl: build/rtl/tr_control.vvp build/rtl/mission_top.vvp

build/rtl/tr_control.vvp: rtl/tr_control.sv rtl/build.sh
	bash rtl/build.sh

build/rtl/mission_top.vvp: benches/mission_top.sv benches/mission_stimulus.sv rtl/tr_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -s mission_top -o $@ $^

# the drawn core, from the Magic scripts under layout/
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := shunt_switch trim_bank charge_pump pump_comparator

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

unit: venv
	PYTHONPATH=python python3 -m pytest -q tests

# the whole check: unit tests, then every row of the specification at every corner
test: unit signoff

# every configuration in signoff/: the whole switch, and each drawn block on its own
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl venv layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the main job: the whole switch's mission at tt, with its plots
mission: rtl venv layout
	signoff sim $(CONFIG) mission --corner tt --out $(SIM)/mission
	PYTHONPATH=python python3 benches/plot_mission.py $(SIM)/mission doc/plots

# the model's kept trim codes against the transistors' at every corner, into doc/calibration.rst
calibration: venv layout
	python3 benches/calibration.py --run build/calibration

# tr_control through the stock sky130hd flow, as the flow bench runs it
flow:
	bash flow/run.sh

# records outside CI: the shortest benches at the corner crossings, and the 18 dBm stress held
# for 1.5 us at ff_hot
crossings: rtl venv
	bash crossings/run.sh

long-stress: venv layout
	signoff sim crossings/crossings.toml long_stress --corner ff_hot --samples 0 --out build/long_stress

# a record outside CI: the rf bench at every end of the specification's ranges, into
# doc/sweep.rst (SWEEP_CORNERS, with commas, narrows it to a few corners)
SWEEP_JOBS := 6
SWEEP_CORNERS :=

sweep: venv layout
	bash sweep/run.sh rf $(SWEEP_JOBS) $(SWEEP_CORNERS)

# a record outside CI: the pump bench at the same corners and at the VREF values of its rows,
# into doc/pump_sweep.rst (PUMP_SWEEP_CORNERS narrows it as SWEEP_CORNERS does)
PUMP_SWEEP_JOBS := 6
PUMP_SWEEP_CORNERS :=
# VREF values, comma-separated; empty for every value that the rows hold the pump bench at
PUMP_SWEEP_VREFS :=

pump-sweep: venv layout
	bash sweep/run.sh pump $(PUMP_SWEEP_JOBS) "$(PUMP_SWEEP_CORNERS)" $(PUMP_SWEEP_VREFS)

# a record outside CI: each port side's shunt capacitance at the kept code against the loss
# optimum of an .ac sweep, at the four sign-off corners
budget: venv layout
	signoff sim sweep/sweep.toml port_budget --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 \
		--out build/budget

clean:
	rm -rf build
