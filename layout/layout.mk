GDS_DIR := build/gds
LAYOUT_GDS := $(GDS_DIR)/vfc_opamp.gds $(GDS_DIR)/vfc_oscillator.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/oscillator.py
	$(PYTHON) layout/oscillator.py $(GDS_DIR)

# doc/vfc_oscillator.png is committed; this remakes it from the drawn core
.PHONY: plot
plot: $(GDS_DIR)/vfc_oscillator.gds
	$(PYTHON) layout/plot.py $< doc/vfc_oscillator.png

# the models configuration simulates the drawn core from this netlist, Magic's with its fingers merged
.PHONY: extracted
extracted: build/merged/vfc_oscillator.spice

build/merged/vfc_oscillator.spice: $(GDS_DIR)/vfc_oscillator.gds layout/merge_fingers.py cells/vfc_oscillator.sp
	signoff extract signoff/vfc_oscillator.toml vfc_oscillator
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/vfc_oscillator.spice $@
