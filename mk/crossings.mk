# CROSSINGS
# Each block's shortest bench once at the crossing corners of mk/crossings.toml: the loop (core,
# bias, ladder, gates), the DC gain (ladder and gates at DC), the transfer (level shifters
# flipping) and the supply step (refresh). Figures go to build/crossings/crossings.txt.
CROSSING_CORNERS := x_ss_cold_3v6 x_ff_hot_3v0 x_ss_passives_best x_ff_passives_worst x_sf x_fs
CROSSING_BENCHES := loop dc_gain transfer supply_step

.PHONY: crossings

crossings: deps all
	@mkdir -p build/crossings
	@rm -f build/crossings/crossings.txt
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim mk/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      >> build/crossings/crossings.txt 2>&1 || status=1; \
	  done; \
	done; cat build/crossings/crossings.txt; exit $$status
