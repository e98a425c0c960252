#------------------------------------------------------------------------------
# Makefile  tsens simulations, tests and sign-off
#------------------------------------------------------------------------------
PYTHON  ?= python3
export TSENS_PYTHON := $(PYTHON)
CONFIG  := signoff/tsens.toml

.PHONY: all sim master params check test signoff extras mismatch crossings cases layout extracted layout-figure flow-figure cosim results figures clean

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

# the model's parameter files at the three corners, from the block benches
# on the drawn igen, for the logic bench; they are committed
PARAM_CORNERS := typical slow_cold fast_hot
params: $(addprefix params-,$(PARAM_CORNERS))
params-%:
	signoff sim $(CONFIG) params --corner $* --out build/params/$*
	mkdir -p model/params
	cp build/params/$*/spec/params/$*/model.par model/params/$*.par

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

# the routed counter's picture, from the GDS of the flow bench's last run
flow-figure:
	$(KLAYOUT) -r flow/figure.py -rd gds=build/flow/results/ihp-sg13g2/tcount/base/6_final.gds \
	  -rd png=build/tcount_view.png
	$(PYTHON) -m tsens.plot layout build/tcount_view.png doc/figures/tcount_routed.png \
	  "tcount, routed by flow/run.sh; picture by make flow-figure"

# datasheet tables from the last whole signoff run and make mismatch, and
# the figures drawn from the committed tables; RUN names the run
results:
	$(PYTHON) -m tsens.results collect --signoff build/signoff/tsens \
	  --mismatch build/mismatch/tempco --run "$(RUN)" --output doc/results

figures:
	$(PYTHON) -m tsens.plot datasheet doc/results doc/figures

# raw-file test cases, committed with their generator
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/counts/make_counts.py
	$(PYTHON) tests/cases/model/make_model_cases.py

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; FAIL and ERROR stop make
CONFIGS := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
signoff: $(addprefix signoff-,$(CONFIGS))

signoff-%:
	mkdir -p build
	signoff run signoff/$*.toml | tee build/signoff-$*.log
	tail -n 1 build/signoff-$*.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# tcount for the mixed-signal bench: the product's settling and a window of
# 192 cycles (100 us) in place of 38,400
cosim: build/tcount_cosim.vvp
build/tcount_cosim.vvp: rtl/tcount.sv
	mkdir -p build
	iverilog -g2012 -P tcount.SETTLE=256 -P tcount.WINDOW=192 -o $@ rtl/tcount.sv

# benches that carry no row: VCAP leakage at fast_hot, the V_REF rejection
# that shows the ratiometric design,
# the mirror's ratio and trim steps over 20 mismatch samples, and the
# comparator and V_A noise behind the datasheet's jitter estimate
extras: extra-mirror extra-leakage extra-rejection extra-noise
extra-mirror:
	signoff sim $(CONFIG) mirror --corner typical --samples 20 --out build/extra_mirror
extra-leakage:
	signoff sim $(CONFIG) leakage --corner fast_hot --out build/extra_leakage
extra-rejection:
	signoff sim $(CONFIG) rejection --corner typical --out build/extra_rejection
extra-noise:
	signoff sim $(CONFIG) noise --corner typical --out build/extra_noise

# Mismatch at the corners, outside CI: the trim and the temperature error at
# the three corners, 10 samples each on a seed of their own, with the split
# of each period into its parts; the reference detector's threshold at
# slow_cold and fast_hot at both ends of the range; the comparator's offset
# and delay from -40 to 100 C alone; V_A's settling at slow_cold, -40 C,
# against the windows that open 90 us after EN.
MISMATCH_SEED := 101
MISMATCH_JOBS ?= 6
mismatch:
	signoff sim $(CONFIG) tempco --corner typical,slow_cold,fast_hot --samples 10 \
	  --seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS) --out build/mismatch/tempco
	signoff sim $(CONFIG) detector --corner slow_cold,fast_hot --at temp=-40,100 --samples 10 \
	  --seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS) --out build/mismatch/detector
	signoff sim $(CONFIG) compdrift --corner typical,slow_cold,fast_hot --samples 10 \
	  --seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS) --out build/mismatch/compdrift
	signoff sim $(CONFIG) startup --corner slow_cold --at temp=-40 --samples 10 \
	  --seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS) --out build/mismatch/startup

# The shortest benches at the crossings of the specification's ranges,
# outside CI, without the mismatch samples of the rows that have them.
# slow_cold is the sign-off corner of the same name.
CROSSINGS := slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc
crossings:
	signoff sim crossings/tsens.toml loop startup comp osc trim \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/rows
	signoff sim crossings/tsens.toml oneshot --corner $(CROSSINGS) \
	  --at temp=-40,100 --out build/crossings/oneshot

# The extras, the drawn core's configuration and the converter's share the
# machine: the core's DRC, LVS and extraction run one thread each, and the
# converter's transients fill the other cores around them.
check: test
	mkdir -p build
	$(MAKE) extracted cosim
	$(MAKE) -j8 extras $(addprefix signoff-,$(CONFIGS))

clean:
	rm -rf build
