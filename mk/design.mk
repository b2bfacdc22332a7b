# CORE SIZING
GMID_DIR := build/gmid
SIZING_DIR := build/sizing

tables: $(GMID_DIR)/tables.npz

$(GMID_DIR)/tables.npz: design/gmid_sweep.sp design/build_tables.py
	$(PYTHON) design/build_tables.py --out $(GMID_DIR) --jobs 2

sizing: tables
	@mkdir -p $(SIZING_DIR)
	$(PYTHON) design/size_core.py --tables $(GMID_DIR)/tables.npz --out $(SIZING_DIR)/report.txt

# Offset with mismatch on one matched group at a time, outside the sign-off run
offset-breakdown: deps
	$(PYTHON) design/offset_breakdown.py --out build/offset_breakdown
