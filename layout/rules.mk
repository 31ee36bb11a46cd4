RULES_GDS := build/gds/vfc_oscillator.gds build/gds/vfc_opamp.gds

# the rule script needs KLayout's Python module, which $(PYTHON_EXE) has
RULES_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: rules
rules:
	@status=0; for gds in $(RULES_GDS); do \
		$(RULES_PYTHON) layout/rules.py $$gds --top $$(basename $$gds .gds) || status=1; \
	done; exit $$status
