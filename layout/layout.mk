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
