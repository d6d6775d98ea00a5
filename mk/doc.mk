# the datasheet's plots and row tables, from the folders that signoff run or signoff sim leaves

.PHONY: plots tables

plots: | build/venv/.installed
	@test -n "$(RUN)" || { echo "usage: make plots RUN=<run folder> [RUN=\"<folder> <folder>\"]"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN)

# SOURCE reaches the script through the environment, so backquotes in it stay text
tables: export SOURCE := $(SOURCE)
tables: | build/venv/.installed
	@test -n "$(RUN)" -a -n "$$SOURCE" || { echo "usage: make tables RUN=<run folder> SOURCE=\"<the run's name>\""; exit 1; }
	$(PYTHON) doc/tables.py --run $(RUN) "$$SOURCE" --model $(RUN) "$$SOURCE"
