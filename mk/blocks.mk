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
