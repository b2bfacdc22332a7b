# CROSSINGS
# Each block's shortest bench once at the crossing corners of mk/crossings.toml: the loop (core,
# bias, ladder, gates), the DC gain (ladder and gates at DC), the transfer (level shifters
# flipping) and the supply step (refresh), then the DC gain over 30 mismatch samples at the one
# crossing that its row names. Figures go to build/crossings/crossings.txt.
CROSSING_CORNERS := x_ss_cold_3v6 x_ff_hot_3v0 x_ss_passives_best x_ff_passives_worst x_sf x_fs
CROSSING_BENCHES := loop dc_gain transfer supply_step
CROSSING_MISMATCH_CORNER := x_ss_passives_best

.PHONY: crossings

crossings: deps all
	@mkdir -p build/crossings
	@rm -f build/crossings/crossings.txt
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim mk/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench.$$corner \
	      >> build/crossings/crossings.txt 2>&1 || status=1; \
	  done; \
	done; \
	$(SIGNOFF) sim mk/crossings.toml dc_gain --corner $(CROSSING_MISMATCH_CORNER) \
	  --out build/crossings/dc_gain_mismatch.$(CROSSING_MISMATCH_CORNER) \
	  >> build/crossings/crossings.txt 2>&1 || status=1; \
	cat build/crossings/crossings.txt; exit $$status
