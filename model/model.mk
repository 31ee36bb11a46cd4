# records on the real-number model, too long for CI; they write under build/model

MODEL_CORNERS := tt ss_hot ss_cold ff_cold sf_cold
MODEL_RECORDS := model-tools model-transfer model-low model-calibration model-temperature

.PHONY: model-corners $(MODEL_RECORDS) model-records

# the model bench at each corner, kept for its parameter files
model-corners:
	for corner in $(MODEL_CORNERS); do \
		test -f build/sim-model-$$corner/spec/model/$$corner/model_params.txt || \
		signoff sim $(CONFIG) model --corner $$corner --out build/sim-model-$$corner || exit 1; \
	done

model-tools model-transfer model-low:
	$(PYTHON) -m fenrampvfc.model record $(patsubst model-%,%,$@)

model-calibration model-temperature: model-corners
	$(PYTHON) -m fenrampvfc.model record $(patsubst model-%,%,$@)

model-records: $(MODEL_RECORDS)
