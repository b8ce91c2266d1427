# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of Eistor
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/eistor.toml

.PHONY: all deps rtl gds decks test check sine sine-tight crossings model-dies selftest-screen selftest-transistors plots clean

all: rtl

# Python packages of the benches, tests and layout script
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/eistor_ctrl.vvp

build/rtl/eistor_ctrl.vvp: rtl/eistor_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the drawn gain-cell array
gds: build/gds/gc_array.gds

build/gds/gc_array.gds: layout/gc_array.py build/deps.stamp
	$(PYTHON) layout/gc_array.py --out $@

decks:
	$(PYTHON) benches/make_decks.py

test: rtl deps
	$(PYTHON) -m pytest -q tests

# every sign-off configuration, then the list of open items
# The macro's configuration takes every core, eight at most. A whole-macro
# ngspice run holds about 3.1 GB. signoff starts the runs in the order of the
# rows, so the five sine runs meet only the retention and margin runs, which
# take longer on the other three cores than the sine runs do, and the other
# whole-macro benches start after them, at most six at once. The array's
# configuration is short and shares the cores for its first minutes.
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))
JOBS    ?= $(shell cores=$$(nproc); [ $$cores -gt 8 ] && cores=8; echo $$cores)

check: test gds
	@status=0; pids=; \
	for config in $(CONFIGS); do \
	    signoff run -j 2 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the sinusoid at the typical corner, with its bytes and a plot
sine: rtl deps gds
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) benches/readback.py build/signoff/eistor.sim.sine/spec/sine/tt/run.log --png doc/sine_readback.png

# The sinusoid once at ff_hot with no device bypass, reltol 1e-3 and a 0.1 ns
# step limit, outside the sign-off. Its bytes must be those written, as in the
# sign-off's sine rows.
sine-tight: rtl deps gds
	signoff sim benches/review.toml sine_tight --corner ff_hot -j 1 --out build/sine_tight
	$(PYTHON) benches/readback.py build/sine_tight/spec/sine_tight/ff_hot/run.log | tee build/sine_tight/bytes.txt
	grep -q '^bit_errors = 0$$' build/sine_tight/bytes.txt

# each block's shortest bench once at the crossings, outside the sign-off
CROSSINGS := cross_slow_cold cross_fast_hot_low cross_ss_passives_low cross_ff_passives_high
CROSSING_BENCHES := ctrl rowpath io column shift threshold

crossings: rtl deps gds
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/review.toml $$bench --corner $$corner --samples 0 -j 1 \
	        --out build/crossings/$$bench.$$corner > build/crossings.$$bench.$$corner.log 2>&1; \
	    tail -n 4 build/crossings.$$bench.$$corner.log; \
	done; done

# the cell model over 200 dies at ff_hot, from the model bench's fit and the
# schematic cell's mismatch
model-dies: deps gds
	signoff sim $(CONFIG) model --corner ff_hot --out build/model_dies/run
	$(PYTHON) benches/model/model_dies.py --run build/model_dies/run/spec/model/ff_hot \
	    --out build/model_dies/ff_hot.txt

# self-test on the model over weak-cell strengths and wait counts
SCREEN_PARAMS := model/cell_ff_hot.params
SCREEN_WAITS  ?= 500,1000,1500,2000,2500,3000,3500,4000
SCREEN_FILES  := rtl/eistor_ctrl.sv model/gc_cell_model.sv model/eistor_model.sv benches/logic/tb_screen.sv

selftest-screen: $(SCREEN_FILES) benches/logic/host.svh $(SCREEN_PARAMS)
	mkdir -p build/screen
	iverilog -g2012 -Wall -I benches/logic -o build/screen/screen.vvp $(SCREEN_FILES)
	vvp -n build/screen/screen.vvp +cell_params=$(SCREEN_PARAMS) +waits=$(SCREEN_WAITS) > build/screen/run.log
	grep -v '\$$finish' build/screen/run.log > build/selftest_screen.txt
	cat build/selftest_screen.txt

# The self-test on transistors: the whole macro at tt, schematic view, wait
# count 2, in a copy of the project with the weak cell of tests/cases planted
# (row 9). Its fail map must flag row 9 alone, and fail_out must stay low
# outside the report. One ngspice run of several CPU hours, outside CI.
SELFTEST_COPY := build/selftest/copy
SELFTEST_RUN  := build/selftest/run
SELFTEST_LOG  := $(SELFTEST_RUN)/spec/selftest/tt/run.log
SELFTEST_MAP  := 512

selftest-transistors: rtl deps
	rm -rf build/selftest
	mkdir -p $(SELFTEST_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(SELFTEST_COPY)
	patch -d $(SELFTEST_COPY) -p1 < tests/cases/selftest_weak_cell.patch
	$(MAKE) -C $(SELFTEST_COPY) rtl
	cd $(SELFTEST_COPY) && signoff sim benches/review.toml selftest --corner tt --schematic -j 1 \
	    --out $(CURDIR)/$(SELFTEST_RUN) > $(CURDIR)/build/selftest/sim.log 2>&1
	@status=0; $(PYTHON) benches/selftest_map.py $(SELFTEST_LOG) --expect $(SELFTEST_MAP) \
	    > build/selftest_transistors.txt || status=1; cat build/selftest_transistors.txt; exit $$status

# the datasheet's retention, shift and power plots, from a nominal retention
# run at ff_hot, the cell model's hold and the sign-off run's values and logs
SIGNOFF_VALUES ?= build/signoff/eistor/spec/values.csv
SIGNOFF_RUNS   ?= build/signoff/eistor/spec

plots: rtl deps gds
	signoff sim $(CONFIG) retention --corner ff_hot --samples 0 --out build/plots/retention
	mkdir -p build/plots
	iverilog -g2012 -Wall -o build/plots/hold.vvp model/gc_cell_model.sv benches/model/tb_retention.sv
	vvp -n build/plots/hold.vvp +cell_params=model/cell_ff_hot.params +last_hold_ns=2.048e7 +levels \
	    | grep -E '^(hold_us|[0-9])' > build/plots/hold_ff_hot.csv
	$(PYTHON) benches/datasheet_plots.py retention build/plots/retention/spec/retention/ff_hot/run.log \
	    build/plots/hold_ff_hot.csv model/cell_ff_hot.params --png doc/retention_hold.png
	$(PYTHON) benches/datasheet_plots.py shift $(SIGNOFF_VALUES) --png doc/shift_steps.png
	$(PYTHON) benches/datasheet_plots.py power $(SIGNOFF_RUNS)/power/tt/run.log $(SIGNOFF_RUNS)/energy/tt/run.log \
	    $(SIGNOFF_VALUES) --png doc/power_interval.png

clean:
	rm -rf build
