#------------------------------------------------------------------------------
# Makefile  tsens simulations, tests and sign-off
#------------------------------------------------------------------------------
PYTHON  ?= python3
export TSENS_PYTHON := $(PYTHON)
CONFIG  := signoff/tsens.toml

.PHONY: all sim master check test signoff extras mismatch crossings cases layout extracted layout-figure clean

all: check

# converter at typical over -40 to 100 C, f against T and its plot
sim:
	mkdir -p build
	signoff sim $(CONFIG) sweep --corner typical
	$(PYTHON) -m tsens.plot sweep build/sweep.csv doc/figures/frequency_vs_temperature.png

# master curve, fitted to the typical sweep; both are committed
master: build/sweep.csv
	cp build/sweep.csv tsens/master_sweep.csv
	$(PYTHON) -m tsens.bench master --sweep tsens/master_sweep.csv

build/sweep.csv:
	$(MAKE) sim

# igen drawn from the kit's cells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -n sg13g2 -zz
layout:
	mkdir -p build
	$(KLAYOUT) -r layout/igen.py

# its extraction by signoff, and the same netlist with each group's fingers
# joined into one fingered device, which the configurations simulate
extracted: layout
	signoff extract signoff/igen.toml igen -D joined=""
	$(PYTHON) -m tsens.fingers build/extracted/igen.spice build/igen.joined.spice

# the layout's picture in the docs, from the GDS that `make layout` draws
layout-figure: layout
	$(KLAYOUT) -r layout/figure.py -rd gds=build/igen.gds -rd png=build/igen_view.png
	$(PYTHON) -m tsens.plot layout build/igen_view.png doc/figures/igen_layout.png \
	  "igen, drawn by layout/igen.py; picture by make layout-figure"

# raw-file test cases, committed with their generator
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/counts/make_counts.py

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; FAIL and ERROR stop make
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config | tee build/signoff.log; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# benches that carry no row: VCAP leakage at fast_hot, a missing and a
# sagging reference, the V_REF rejection that shows the ratiometric design,
# and the mirror's ratio and trim steps over 20 mismatch samples
extras:
	signoff sim $(CONFIG) mirror --corner typical --samples 20 --out build/extra_mirror
	signoff sim $(CONFIG) leakage --corner fast_hot --out build/extra_leakage
	signoff sim $(CONFIG) reference --corner typical --out build/extra_reference
	signoff sim $(CONFIG) rejection --corner typical --out build/extra_rejection

# Mismatch at the corners, outside CI: trims at slow_cold and fast_hot, and
# the temperature error at typical, 10 samples each on a seed of their own.
MISMATCH_SEED := 101
mismatch:
	signoff sim $(CONFIG) trim --corner slow_cold,fast_hot --samples 10 \
	  --seed $(MISMATCH_SEED) --out build/mismatch/trim
	signoff sim $(CONFIG) tempco --corner typical --samples 10 \
	  --seed $(MISMATCH_SEED) --out build/mismatch/tempco

# The shortest benches at the crossings of the specification's ranges,
# outside CI, without the mismatch samples of the rows that have them.
# slow_cold is the sign-off corner of the same name.
CROSSINGS := slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc
crossings:
	signoff sim crossings/tsens.toml loop startup comp osc trim \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/rows
	signoff sim crossings/tsens.toml oneshot --corner $(CROSSINGS) \
	  --at temp=-40,100 --out build/crossings/oneshot

check: test
	mkdir -p build
	$(MAKE) extracted
	$(MAKE) extras
	$(MAKE) signoff

clean:
	rm -rf build
