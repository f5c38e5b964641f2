# Crossings that CI does not run: every bench once on the extracted core, results kept in build/crossings

CROSSINGS := ff_low_hot ff_high_cold ss_hot_low_rc tt_high_rc tt_low_rc
CROSSING_BENCHES := vout psr loop droop noise iq startup sink powerup sink_block mux_block por_block
CROSSING_CORE_BENCHES := pa_gm buf_ac ea_gain
CROSSING_JOBS ?= 2
CROSSING_BUILD := build/crossings

.PHONY: crossings crossing-configs

crossing-configs:
	$(PYTHON) scripts/crossings.py signoff/ldo.toml $(CROSSING_BUILD)
	$(PYTHON) scripts/crossings.py signoff/core.toml $(CROSSING_BUILD)

# A failed run is logged and the sweep goes on, so that every crossing is recorded.
crossings: all crossing-configs
	@mkdir -p $(CROSSING_BUILD)/logs
	@rm -f $(CROSSING_BUILD)/failed.txt
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES) $(CROSSING_CORE_BENCHES); do \
	    config=$(CROSSING_BUILD)/ldo.toml; \
	    case " $(CROSSING_CORE_BENCHES) " in *" $$bench "*) config=$(CROSSING_BUILD)/core.toml;; esac; \
	    log=$(CROSSING_BUILD)/logs/$$corner.$$bench.log; \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim $$config $$bench --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
	      --out $(CROSSING_BUILD)/runs/$$corner.$$bench > $$log 2>&1 \
	      || echo "$$corner $$bench" >> $(CROSSING_BUILD)/failed.txt; \
	    grep -E '^(row |[a-z_]+ [a-z_]+ .*: )' $$log || true; \
	  done; \
	done
	@if [ -s $(CROSSING_BUILD)/failed.txt ]; then echo "== runs that failed:"; cat $(CROSSING_BUILD)/failed.txt; exit 1; fi
