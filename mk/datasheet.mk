# DATASHEET
DATASHEET_RUN := build/signoff/cuedrive

.PHONY: plots datasheet

# The plots simulate the extracted core, so they need the drawn GDS. Neither target runs in CI.
plots: deps build/gds/cuedrive_core.gds
	$(PYTHON) doc/plots.py

datasheet: deps
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN)
