# Crossings of the specification's ranges and the schematic-only residual deck, outside CI.
SIGNOFF ?= signoff
CROSSINGS := fast_hot_low,slow_hot_low,slow_cold_high,slow_passives_best,fast_passives_worst
CROSSING_BENCHES := core sense loop startup testmux

.PHONY: crossings residual
crossings:
	@set -e; for b in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim mk/crossings.toml $$b --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/$$b; \
	done

residual:
	$(SIGNOFF) sim mk/crossings.toml residual --corner tt,slow_cold,fast_hot --schematic -j 2
