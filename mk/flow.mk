# wake_seq through the stock OpenROAD flow under FLOW_HOME, run in build/flow

.PHONY: flow

flow: | build/venv/.installed
	$(PYTHON) flow/run.py
