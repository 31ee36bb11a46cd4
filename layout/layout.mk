GDS_DIR := build/gds
LAYOUT_GDS := $(GDS_DIR)/vfc_opamp.gds $(GDS_DIR)/vfc_oscillator.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/oscillator.py
	$(PYTHON) layout/oscillator.py $(GDS_DIR)
