# Control logic: OpenROAD flow by hand
.PHONY: flow

# The stock flow rebuilds only what its own dependencies name, so every run starts clean.
flow:
	rm -rf build/flow
	$(PYTHON) flow/flow.py build/flow
