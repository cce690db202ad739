PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

include mk/counter.mk
include mk/blocks.mk
include mk/model.mk
include mk/logic.mk

.PHONY: all sim test pytest signoff clean

all: cosim

# MAIN BENCH
sim: all
	$(SIGNOFF) sim signoff/tbpf.toml bandpass --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
