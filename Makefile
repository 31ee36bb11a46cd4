PYTHON ?= python3
CONFIG := signoff/fenrampvfc.toml
DRAWN_CONFIGS := signoff/vfc_opamp.toml signoff/vfc_oscillator.toml

.PHONY: all tables unit sim test plots clean newton-count

all: cosim

include flow/cosim.mk
include flow/flow.mk
include tb/tb.mk
include layout/layout.mk
include layout/rules.mk
include benches/crossings.mk
include model/model.mk
include tools/tools.mk

tables:
	$(PYTHON) -m fenrampvfc.tables fenrampvfc/tables

unit:
	$(PYTHON) -m pytest -q tests

sim: cosim extracted
	signoff sim $(CONFIG) startup --corner tt

test: cosim extracted unit rules
	cat signoff/pending
	for config in $(DRAWN_CONFIGS) $(CONFIG); do signoff run $$config || exit 1; done

# datasheet curves: the calibration from the startup bench at tt, the transfer and the drift from the
# model's records (make model-transfer model-temperature first)
plots:
	signoff sim $(CONFIG) startup --corner tt --out build/sim-startup-tt
	$(PYTHON) -m fenrampvfc.plots build/sim-startup-tt/spec/startup/tt build/model doc

clean:
	rm -rf build
