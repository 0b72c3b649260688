CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/libhush.toml
BENCHES := func thd openloop loop cmloop settle psrr noise startup overload sampler op
PYTHON ?= python3

.PHONY: all setup sim check test signoff gmid clean

all: sim

# PYTHON PACKAGES
# installed once per machine; ngspice, the PDK and signoff come with the machine
setup: build/setup.done

build/setup.done:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk
	@mkdir -p build && touch $@

# EVERY BENCH AT TT
sim: setup
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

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

# LAYOUT OF HUSH_CORE
# Magic's generators write the devices; the script places and wires them
.PHONY: layout
layout: setup
	@mkdir -p build/layout doc/img
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl < /dev/null > build/layout/devices.log 2>&1
	$(PYTHON) layout/hush_core.py
	$(PYTHON) layout/picture.py build/layout/hush_core.gds doc/img/hush_core.png

clean:
	rm -rf build
