SIGNOFF := signoff
CONFIG  := signoff/robfilt.toml
PYTHON  := python3

COSIM_DIR  := build/cosim
COSIM_WORK := $(COSIM_DIR)/vlnggen
COSIM_SRC  := rtl/cutoff_counter_cosim.sv rtl/cutoff_counter.sv

.PHONY: all cosim sim test signoff devices logic mismatch records limiter trim-count thd-sweep layout layout-png flow ci-cost clean

all: cosim

cosim: $(COSIM_DIR)/cutoff_counter_cosim.so

# vlnggen names its output after the first source that ends in .v, so with
# .sv sources it writes a bare ".so"; a stale inputs.h breaks the build
$(COSIM_DIR)/cutoff_counter_cosim.so: $(COSIM_SRC)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	verilator --lint-only -Wall $(COSIM_SRC)
	cd $(COSIM_WORK) && ngspice vlnggen $(addprefix $(CURDIR)/,$(COSIM_SRC)) > vlnggen.log 2>&1
	mv $(COSIM_WORK)/.so $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/integrator.gds

build/gds/integrator.gds: layout/integrator.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl > build/gds/integrator.log 2>&1 </dev/null
	test -s $@

# doc/integrator_layout.png is committed; this target remakes it from the built GDS
layout-png: build/gds/integrator.gds
	GDS=$< PNG=doc/integrator_layout.png klayout -zz -r layout/png.py

sim: cosim layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0

test: cosim
	$(PYTHON) -m pytest -q tests

devices:
	$(PYTHON) -m benches.devices

logic:
	$(PYTHON) -m benches.logic
	$(PYTHON) -m benches.reset

# 100 fixed seeds of the integ bench at slow_cold, about 4 minutes on 8 cores
MISMATCH_RUN := $(SIGNOFF) sim $(CONFIG) integ --corner slow_cold --samples 100 --out build/mismatch
mismatch: cosim layout
	@# signoff sim exits 1 when a sample misses its row; robfilt.mismatch fails unless every sample asked for gave its figures
	$(MISMATCH_RUN) > build/mismatch.log 2>&1; echo "signoff sim exit $$?" >> build/mismatch.log
	$(PYTHON) -m robfilt.mismatch build/mismatch/spec/integ build/mismatch.log doc/mismatch.rst \
		"$(MISMATCH_RUN)" "$$(git rev-parse --short HEAD)"

# the model's records and the datasheet's plots, about 4 minutes on 8 cores
RECORDS := build/records
records: cosim layout
	rm -rf $(RECORDS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out $(RECORDS)/corners_model
	$(SIGNOFF) sim $(CONFIG) curve --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out $(RECORDS)/corners_curve
	$(SIGNOFF) sim signoff/crossings.toml model --samples 0 -j 8 --out $(RECORDS)/crossings_model
	$(SIGNOFF) sim signoff/crossings.toml curve --samples 0 -j 8 --out $(RECORDS)/crossings_curve
	$(PYTHON) -m robfilt.records $(RECORDS) doc "make records" "$$(git rev-parse --short HEAD)"

# the limiter's dc transfer at the locked corners and the crossings, about 15 minutes on 2 cores
LIMITER := build/limiter
limiter: cosim layout
	rm -rf $(LIMITER)
	$(SIGNOFF) sim $(CONFIG) limiter --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out $(LIMITER)/corners
	$(SIGNOFF) sim signoff/crossings.toml limiter --samples 0 -j 2 --out $(LIMITER)/crossings
	$(PYTHON) -m robfilt.limiter_page $(LIMITER) doc/limiter.rst "make limiter" "$$(git rev-parse --short HEAD)"

# the count at 27 C and 1.8 V, as the tester trims, at tt and at ss and ff with low and high passives;
# each run takes minutes, and the target is not in CI
TRIM_COUNT := build/trim_count
TRIM_COUNT_TT := $(SIGNOFF) sim $(CONFIG) count --corner tt --samples 0 -j 2 --out $(TRIM_COUNT)/tt
TRIM_COUNT_CROSSINGS := $(SIGNOFF) sim signoff/crossings.toml count \
	--corner ss_1v62_m40_low,ss_1v62_m40_high,ff_1v62_m40_low,ff_1v62_m40_high \
	--at temp=27 --at vdd=1.8 --samples 0 -j 2 --out $(TRIM_COUNT)/crossings
trim-count: cosim layout
	rm -rf $(TRIM_COUNT)
	mkdir -p $(TRIM_COUNT)
	@# signoff sim exits 1 when a run misses a row; robfilt.trim_count fails unless every corner gave its figures
	$(TRIM_COUNT_TT) > $(TRIM_COUNT)/tt.log 2>&1; echo "signoff sim exit $$?" >> $(TRIM_COUNT)/tt.log
	$(TRIM_COUNT_CROSSINGS) > $(TRIM_COUNT)/crossings.log 2>&1; echo "signoff sim exit $$?" >> $(TRIM_COUNT)/crossings.log
	$(PYTHON) -m robfilt.trim_count $(TRIM_COUNT) doc/trim_count.rst "$$(git rev-parse --short HEAD)" \
		"$(TRIM_COUNT_TT)" "$(TRIM_COUNT_CROSSINGS)"

# the model's THD against I_B, about 15 seconds on one core
thd-sweep:
	$(PYTHON) -m benches.thd_sweep "$$(git rev-parse --short HEAD)"

# bench cost and figures of two whole CI runs: make ci-cost BEFORE=DIR AFTER=DIR, each a run's build/signoff
ci-cost:
	$(PYTHON) -m robfilt.ci_cost $(BEFORE) $(AFTER) doc/ci_cost_runs.rst "$(BEFORE_NAME)" "$(AFTER_NAME)"

# the counter through the stock OpenROAD flow; output in build/flow
flow:
	flow/run.sh

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
