# THD OUTSIDE THE SIGN-OFF RUN
# thd-clocked runs the 1 kHz stretch case of benches/thd.sp with the refresh running, and
# thd-stopped its 5 kHz case with the refresh stopped, each at tt and ff_hot.
THD_CORNERS := tt,ff_hot
THD_STRETCH := --at gain=1 --at fsig=1k --at vpp=1

.PHONY: thd-clocked thd-stopped

# signoff empties its out folder first, so the figures are collected beside it and moved in after.
define thd_run
	@mkdir -p build
	@{ $(SIGNOFF) sim mk/thd_clocked.toml $(1) -j 2 --corner $(THD_CORNERS) $(2) --out build/$(1) 2>&1; \
	  echo $$? > build/$(1).status; } | tee build/$(1).txt
	@mkdir -p build/$(1)
	@mv build/$(1).txt build/$(1)/$(1).txt
	@status=$$(cat build/$(1).status); rm -f build/$(1).status; exit $$status
endef

thd-clocked: deps all
	$(call thd_run,thd_clocked,$(THD_STRETCH) --at refresh=1)

thd-stopped: deps all
	$(call thd_run,thd_stopped,--at refresh=0)
