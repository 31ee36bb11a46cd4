PYTHON ?= python3
CONFIG := signoff/fenrampvfc.toml

.PHONY: all tables unit sim test clean

all: cosim

include flow/cosim.mk
include layout/layout.mk
include layout/rules.mk

tables:
	$(PYTHON) -m fenrampvfc.tables fenrampvfc/tables

unit:
	$(PYTHON) -m pytest -q tests

sim: cosim
	signoff sim $(CONFIG) startup --corner tt

test: cosim unit
	cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
