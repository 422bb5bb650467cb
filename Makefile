# nelta-ilo: make typ | test | check, and the targets still in signoff/pending

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/nelta_ilo.toml
TYP_DIR := build/signoff/nelta_ilo.sim.sensor
CORNERS_DIR := build/corners
CORE := signoff/core.toml
GDS := build/gds/core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv rtl gds typ test check corners crossings layout drc lvs lpe plot model sweep-long clean

all: check

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

venv: $(VENV)/.done

rtl:
	TMPDIR=/tmp rtl/build.sh build/rtl

typ: venv rtl
	signoff sim $(CONFIG) sensor --corner tt
	$(PY) -m tsense.codes $(TYP_DIR)

test: venv
	$(PY) -m pytest -q

check: test rtl gds
	signoff run $(CONFIG)
	signoff run $(CORE)
	@echo "--- signoff/pending"
	@cat signoff/pending

# whole sensor at every corner, and the line plus ring with eight seeds at every corner
# A missed row still leaves its runs, so the table is printed; a run with no figure fails it.
corners: venv rtl
	-signoff sim $(CONFIG) sensor --corner tt,ss,ff --at temp=-20,27,100 --out $(CORNERS_DIR)/sensor
	-signoff sim $(CONFIG) tdl --corner tt,ss,ff --samples 8 --out $(CORNERS_DIR)/tdl
	$(PY) -m tsense.codes $(CORNERS_DIR)/sensor $(CORNERS_DIR)/tdl

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: venv rtl
	signoff sim benches/crossings.toml tdl lock startup --corner ss,ff_low_supply,ss_res_low,ff_res_high \
		--samples 0 --out build/crossings

# Magic exits 0 after a script error, so the GDS is removed first and must exist afterwards
gds:
	rm -f $(GDS)
	$(MAGIC) layout/core.tcl $(GDS) </dev/null
	test -s $(GDS)

layout: venv gds
	signoff run $(CORE)

drc: gds
	signoff run $(CORE) --only drc

lvs: gds
	signoff run $(CORE) --only lvs

lpe: gds
	signoff extract $(CORE) core

plot: gds
	python3 layout/plot.py $(GDS) doc/core_layout.png

model sweep-long:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
