CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_CORNERS := ff_hot ss_bcs_hot ss_bcs_cold ff_wcs_cold
CROSSINGS_BENCHES := opamp ramp_check schmitt_check shifters oscillator_drawn jitter fullscale loop low_input
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),build/crossings/$(bench)-$(corner).log)) \
	build/crossings/sequencing-tt.log

.PHONY: crossings crossings_force

# at most two at once, and on past a failed run: make -j2 -k crossings
crossings: $(CROSSINGS_RUNS)

# every run is made again on each call; bench and corner come from the log's name, split at its hyphen
build/crossings/%.log: crossings_force | cosim extracted
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		--out build/crossings/$* > $@.part 2>&1; status=$$?; mv $@.part $@; exit $$status

crossings_force:

# the mismatch deck's start of the slow path, from a settled nominal run at tt
.PHONY: slow-start
slow-start: | cosim extracted
	signoff sim $(CROSSINGS_CONFIG) slow_start --corner tt --out build/slow-start
	$(PYTHON) -m fenrampvfc.slow_start build/slow-start/spec/slow_start/tt/slow_start.txt benches/slow_start.inc
