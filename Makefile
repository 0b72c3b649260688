CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/libhush.toml
BENCHES := func thd openloop loop cmloop cmstep settle psrr noise startup overload sampler g2toggle pdcurrent wakeup g2sweep ensweep
DEVICE_BENCHES := op devices
PYTHON ?= python3

.PHONY: all setup sim check test signoff gmid layout crossings mismatch pgb datasheet clean

all: sim

# PYTHON PACKAGES
# installed once per machine; ngspice, the PDK and signoff come with the machine
setup: build/setup.done

build/setup.done:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk
	@mkdir -p build && touch $@

# EVERY BENCH AT TT
# The device benches probe devices by name, which the extracted core renumbers, so they run
# on the schematic.
sim: setup layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	@for bench in $(DEVICE_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --schematic || exit 1; done

# PYTEST, SIGN-OFF, OPEN ITEMS
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# GM/ID TABLES AND THE HEADROOM TABLE
gmid: setup
	$(PYTHON) -m hush.gmid --out build/gmid --jobs 2
	$(PYTHON) -m hush.headroom --tables build/gmid --out doc/headroom.rst

# LAYOUT OF THE DRAWN BLOCKS
# Magic's generators write the devices; each block's script places and wires them,
# and the macro places the blocks; Magic then writes the macro's LEF abstract.
DRAWN := hush_core hush_bias hush_fbnet hush_driver
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: setup
	@mkdir -p build/layout doc/img
	$(MAGIC) layout/devices.tcl < /dev/null > build/layout/devices.log 2>&1
	@for block in $(DRAWN); do \
		$(PYTHON) layout/$$block.py && \
		$(PYTHON) layout/picture.py build/layout/$$block.gds doc/img/$$block.png || exit 1; \
	done
	CELLS=hush_driver $(MAGIC) layout/lef.tcl < /dev/null > build/layout/lef.log 2>&1
	@test -s build/layout/hush_driver.lef || { echo "no LEF written, see build/layout/lef.log"; exit 1; }

# RANGE CROSSINGS, OUTSIDE CI
# Every bench once at each crossing of the ranges, on the extracted core, then the op bench on
# the schematic (it probes devices) at the crossings and the locked corners, at both gains, for
# the margins in doc/headroom.rst. A bench that misses a row or fails is reported at the end, after the others
# have run.
CROSSING_BENCHES := startup openloop loop cmloop cmstep func psrr thd settle noise sampler overload g2toggle pdcurrent wakeup
LOCKED_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

crossings: setup layout
	@mkdir -p build/crossings
	@corners=$$($(PYTHON) -m hush.crossings --out build/crossings/crossings.toml) && failed="" && \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim build/crossings/crossings.toml $$bench --corner $$corners -j 2 \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; \
		cat build/crossings/$$bench.log; \
	done; \
	signoff sim build/crossings/crossings.toml op --schematic --corner $$corners --at g2=0,1 -j 2 \
		--out build/crossings/op \
		> build/crossings/op.log 2>&1 || failed="$$failed op"; \
	signoff sim $(CONFIG) op --schematic --corner $(LOCKED_CORNERS) --at g2=0,1 -j 2 \
		--out build/crossings/op_locked \
		> build/crossings/op_locked.log 2>&1 || failed="$$failed op_locked"; \
	$(PYTHON) -m hush.headroom --op build/crossings/op_locked/spec/op --op build/crossings/op/spec/op \
		--out doc/headroom.rst || failed="$$failed headroom"; \
	if [ -n "$$failed" ]; then echo "crossings: failed in$$failed"; exit 1; fi

# MISMATCH AT THE PROCESS EXTREMES, OUTSIDE CI
mismatch: setup layout
	signoff sim $(CONFIG) mm --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/mismatch

# PGB AND THE PLAIN MILLER COMPARISON, OUTSIDE CI
# Schematic runs only: the pgb bench probes devices, and the variant is a schematic netlist, so
# the design's psrr runs on its schematic too. Redraws doc/img/rejection_miller.png.
pgb: setup
	@mkdir -p build/pgb
	signoff sim $(CONFIG) pgb --schematic --corner $(LOCKED_CORNERS) -j 2 --out build/pgb/pgb
	signoff sim $(CONFIG) miller --schematic --corner tt --out build/pgb/miller
	signoff sim $(CONFIG) psrr --schematic --corner tt --out build/pgb/psrr
	$(PYTHON) -m hush.pgb plot --psrr build/pgb/psrr --pgb build/pgb/pgb --miller build/pgb/miller \
		--out doc/img/rejection_miller.png

# DATASHEET CURVES, OUTSIDE CI
# signoff empties its --out folder at every call, so the AC benches at the locked corners and
# the transient benches at tt run into folders of their own, each at both gains.
DATASHEET_CORNER_BENCHES := openloop loop psrr noise model
DATASHEET_TYPICAL_BENCHES := settle thdsweep

datasheet: setup layout
	signoff sim $(CONFIG) $(DATASHEET_CORNER_BENCHES) --corner $(LOCKED_CORNERS) --at g2=0,1 -j 2 \
		--out build/datasheet/corners
	signoff sim $(CONFIG) $(DATASHEET_TYPICAL_BENCHES) --corner tt --at g2=0,1 -j 2 \
		--out build/datasheet/typical
	$(PYTHON) -m hush.datasheet --runs build/datasheet/corners --runs build/datasheet/typical --out doc/img

clean:
	rm -rf build
