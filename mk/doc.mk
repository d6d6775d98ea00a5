# the datasheet's plots and row tables, from the folders that signoff run or signoff sim leaves

.PHONY: plots tables

plots: | build/venv/.installed
	@test -n "$(RUN)" || { echo "usage: make plots RUN=<run folder> [RUN=\"<folder> <folder>\"]"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN)

# the tables name their run from the record that .ci/run writes beside it (commit and date)
tables: | build/venv/.installed
	@test -n "$(RUN)" || { echo "usage: make tables RUN=<run folder of .ci/run>"; exit 1; }
	$(PYTHON) doc/tables.py --run $(RUN) --model $(RUN)
