# LONG RECORDS ON THE MODEL
# Outside CI. Each reads the parameters that the model bench left in build/signoff/model_CORNER,
# so `make model-bench` must run first, and writes its results to build/model.
MODEL_CORNERS := tt slow fast

.PHONY: model-bench model-sweep model-spurs model-gain model-settle model-records
model-bench:
	@for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/tbpf.toml model --corner $$corner --out build/signoff/model_$$corner || exit 1; \
	done

model-sweep model-spurs model-gain:
	@for corner in $(MODEL_CORNERS); do \
		$(PYTHON) model/records.py $(@:model-%=%) --corner $$corner || exit 1; \
	done

# Settling is taken at each code's own f0, from the sweep.
model-settle: model-sweep
	@for corner in $(MODEL_CORNERS); do \
		$(PYTHON) model/records.py settle --corner $$corner || exit 1; \
	done

model-records: model-sweep model-spurs model-gain model-settle
