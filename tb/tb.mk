.PHONY: logic
logic:
	bash tb/run.sh
