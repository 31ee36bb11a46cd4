CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_CORNERS := ff_hot ss_bcs_hot ss_bcs_cold ff_wcs_cold
CROSSINGS_BENCHES := opamp ramp_check schmitt_check shifters oscillator_drawn jitter fullscale loop low_input
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),build/crossings/$(bench)-$(corner).log)) \
	build/crossings/sequencing-tt.log

.PHONY: crossings

# at most two at once: make -j2 crossings
crossings: cosim extracted $(CROSSINGS_RUNS)

# bench and corner from the log's name, which ends at the last hyphen
build/crossings/%.log:
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		--out build/crossings/$* > $@.part 2>&1 && mv $@.part $@
