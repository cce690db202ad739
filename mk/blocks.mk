BLOCK_BENCHES := tail kvco pllstep ringrange loop_delay

.PHONY: blocks
blocks: cosim
	@for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim signoff/tbpf.toml $$bench --corner tt || exit 1; \
	done

# TEST MODE
# Outside CI for its CPU time; the results are recorded in doc/budgets.rst with the run that made them.
.PHONY: testmode
testmode: cosim
	@for corner in tt slow fast; do \
		$(SIGNOFF) sim benches/testmode.toml testmode --corner $$corner --out build/signoff/testmode_$$corner || exit 1; \
	done

# CROSSED CORNERS
# Each block's shortest bench once at each crossing of the specification's ranges, outside CI
# (benches/crossed.toml): tail for the G_M's DAC, cmfb, pll for the core, loop and bias, and tune
# for the tank, the G_M cells and the whole circuit. Results in doc/corners.rst with the run.
CROSSED_CORNERS := slow_cold_high slow_hot_low fast_hot_low slow_mos_fast_passives fast_mos_slow_passives \
	fast_cold_low slow_hot_high
CROSSED_BENCHES := tail cmfb pll tune

.PHONY: crossed
crossed: cosim
	@for corner in $(CROSSED_CORNERS); do \
		$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $$corner --out build/signoff/crossed_$$corner || exit 1; \
	done

# INTEGRATION LADDER
# Outside CI. The ringdown bench at each rung and kick phase, at the codes nearest 1 MHz (tt from
# the ringdown at rung 2, slow as the model and bandpass benches and fast as tune picked them in
# the CI run of 6b1b80b) and at both ends. Results in doc/accuracy.rst with the run.
ACCURACY_CORNERS := tt slow fast
ACCURACY_CODES_tt := 0,15,127
ACCURACY_CODES_slow := 0,22,127
ACCURACY_CODES_fast := 0,18,127
ACCURACY_RUNGS := 0,1,2
ACCURACY_PHASES := 0,1,2,3
ACCURACY_JOBS := 4

.PHONY: accuracy $(ACCURACY_CORNERS:%=accuracy-%)
accuracy: $(ACCURACY_CORNERS:%=accuracy-%)
	$(PYTHON) benches/accuracy.py $(ACCURACY_CORNERS:%=build/signoff/accuracy_%)

$(ACCURACY_CORNERS:%=accuracy-%): accuracy-%:
	$(SIGNOFF) sim benches/accuracy.toml ringdown --corner $* -j $(ACCURACY_JOBS) --at code=$(ACCURACY_CODES_$*) \
		--at rung=$(ACCURACY_RUNGS) --at phase=$(ACCURACY_PHASES) --out build/signoff/accuracy_$*

# ROWS AT A RESOLVING STEP AND AT THE TESTMODE CROSSINGS
# Outside CI: rung 2 of the ladder for the rows of benches/accuracy.toml, and the testmode bench at
# the crossings of benches/crossed.toml. Results in doc/accuracy.rst and doc/corners.rst. At
# slow_cold_high the kick is reversed: the tank still rings from start-up there, and the kick of the
# other sign cancels most of that ring and leaves too little to fit.
.PHONY: accuracy-rows crossed-testmode
accuracy-rows:
	$(SIGNOFF) sim benches/accuracy.toml ringdown --corner slow --at code=127 --at rung=2 --out build/signoff/rows_q127_slow
	$(SIGNOFF) sim benches/accuracy.toml ringdown --corner slow_cold_high --at code=127 --at rung=2 --at kick=-0.65 \
		--out build/signoff/rows_q127_slow_cold_high
	$(SIGNOFF) sim benches/accuracy.toml ringdown --corner tt --at code=15 --at rung=2 --out build/signoff/rows_q15_tt

crossed-testmode: cosim
	@for corner in fast_cold_low slow_hot_high; do \
		$(SIGNOFF) sim benches/crossed.toml testmode --corner $$corner --out build/signoff/crossed_testmode_$$corner || exit 1; \
	done
