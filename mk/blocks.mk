BLOCK_BENCHES := tail kvco pllstep ringrange loop_delay

.PHONY: blocks
blocks: cosim
	@for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim signoff/tbpf.toml $$bench --corner tt || exit 1; \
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
