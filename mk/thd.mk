# THD WITH THE REFRESH RUNNING
THD_CLOCKED_DIR := build/thd_clocked

.PHONY: thd-clocked

# signoff empties its out folder first, so the figures are collected beside it and moved in after.
thd-clocked: deps
	@mkdir -p build
	@{ $(SIGNOFF) sim mk/thd_clocked.toml thd_clocked --corner tt --out $(THD_CLOCKED_DIR) 2>&1; \
	  echo $$? > build/thd_clocked.status; } | tee build/thd_clocked.txt
	@mkdir -p $(THD_CLOCKED_DIR)
	@mv build/thd_clocked.txt $(THD_CLOCKED_DIR)/thd_clocked.txt
	@status=$$(cat build/thd_clocked.status); rm -f build/thd_clocked.status; exit $$status
