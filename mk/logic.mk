.PHONY: logic flow

# COUNTER BENCH AND FLOW
logic:
	$(PYTHON) rtl/bench/run_logic.py

flow:
	$(PYTHON) flow/run_flow.py
