# nelta-ilo: simulation, sign-off and layout targets; make check is what CI runs

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/nelta_ilo.toml
TYP_DIR := build/signoff/nelta_ilo.sim.sensor
CORNERS_DIR := build/corners
CORE := signoff/core.toml
GDS := build/gds/core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv rtl gds typ test check corners crossings layout drc lvs lpe plot model sweep-long flow plots clean

all: check

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

venv: $(VENV)/.done

# build/rtl_power is the same logic with a 16-cycle wake, for the power deck's converting frame
rtl:
	TMPDIR=/tmp rtl/build.sh build/rtl $(CONFIG)
	TMPDIR=/tmp WAKE_CYCLES=16 rtl/build.sh build/rtl_power $(CONFIG)

# Every simulation holds the extracted core, so each simulating target needs its GDS.
typ: venv rtl $(GDS)
	signoff sim $(CONFIG) sensor --corner tt
	$(PY) -m tsense.codes $(TYP_DIR)

test: venv
	$(PY) -m pytest -q

# The unit tests and the core's run are short and independent, so they run beside the sensor's
# sign-off and their logs follow it.
check: venv rtl gds
	mkdir -p build
	$(PY) -m pytest -q > build/test.log 2>&1 & tests=$$!; \
	signoff run $(CORE) > build/core-signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); sensor=$$?; \
	wait $$core; drawn=$$?; \
	wait $$tests; tested=$$?; \
	cat build/core-signoff.log; \
	echo "--- unit tests"; cat build/test.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	test $$sensor -eq 0 && test $$drawn -eq 0 && test $$tested -eq 0

# whole sensor at every corner, and the line plus ring with eight seeds at every corner
# A missed row still leaves its runs, so the table is printed; a run with no figure fails it.
corners: venv rtl $(GDS)
	-signoff sim $(CONFIG) sensor --corner tt,ss,ff --at temp=-20,27,100 --out $(CORNERS_DIR)/sensor
	-signoff sim $(CONFIG) tdl --corner tt,ss,ff --samples 8 --out $(CORNERS_DIR)/tdl
	$(PY) -m tsense.codes $(CORNERS_DIR)/sensor $(CORNERS_DIR)/tdl

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: venv rtl $(GDS)
	signoff sim benches/crossings.toml tdl lock startup --corner ss,ff_low_supply,ss_res_low,ff_res_high \
		--samples 0 --out build/crossings

# Magic exits 0 after a script error, so the GDS is removed first and must exist afterwards
define draw_core
	mkdir -p $(dir $(GDS))
	rm -f $(GDS)
	$(MAGIC) layout/core.tcl $(GDS) </dev/null
	test -s $(GDS)
endef

$(GDS): layout/core.tcl
	$(draw_core)

# always redrawn, so a patched layout script is drawn again
gds:
	$(draw_core)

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

# the model's fit at every corner, copied to model/, and its codes against the transistors
# A missed agreement row still leaves the fitted files, so they are copied and the table printed.
model: venv rtl $(GDS)
	-signoff sim $(CONFIG) model --corner tt,ss,ff --out build/model
	$(PY) -m tsense.model params build/model model
	$(PY) -m tsense.model table build/model

# the model at 1 C steps at every corner, and the whole sensor at 10 C steps at tt, into runs/
sweep-long: venv rtl $(GDS)
	$(PY) -m tsense.sweep --work build/sweep --out runs

# the datasheet's curves, from the sweep results kept in runs/
plots: venv
	$(PY) -m tsense.plots runs doc/plots

# the logic through the stock OpenROAD flow, timed at the slow and fast corners
flow: $(GDS)
	signoff sim $(CONFIG) flow

clean:
	rm -rf build
