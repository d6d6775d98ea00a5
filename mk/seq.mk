.PHONY: seq
seq:
	@echo "seq: not written yet"; exit 1
