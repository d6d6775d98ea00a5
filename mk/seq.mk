# wake_seq: netlist on kit cells, RTL image for d_cosim, and its own benches

SEQ_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY = $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_SOURCES := rtl/wake_seq.sv syn/wake_seq.tcl syn/wake_seq_cells.v

.PHONY: seq seq-bench seq-reset icarus-check

seq: build/syn/wake_seq.v build/syn/wake_seq.spice build/seq/wake_seq.vvp

# abc writes its temporary files under TMPDIR
build/syn/wake_seq.v: $(SEQ_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/syn
	TMPDIR=/tmp LIBERTY=$(SEQ_LIBERTY) yosys -q -l build/syn/wake_seq.log -c syn/wake_seq.tcl

build/syn/wake_seq.json: build/syn/wake_seq.v
	@test -f $@

build/syn/wake_seq.spice: build/syn/wake_seq.json syn/netlist_spice.py | build/venv/.installed
	$(PYTHON) syn/netlist_spice.py $< $(SEQ_KIT)/spice/sg13g2_stdcell.spice $@

# ngspice's d_cosim runs the image in the vvp runtime beside its code models, which refuses an image
# from another Icarus version, so the build stops unless iverilog on PATH matches that runtime.
NGSPICE_VVP = $(dir $(shell command -v ngspice))../lib/ngspice/libvvp.so

icarus-check:
	@test -f $(NGSPICE_VVP) || { echo "no vvp runtime for ngspice at $(NGSPICE_VVP)"; exit 1; }
	@compiler=$$(iverilog -V 2>/dev/null | sed -n '1s/^Icarus Verilog version \([0-9]*\.[0-9]*\) .*/\1/p'); \
	runtime=$$(grep -aoE '[0-9]+\.[0-9]+ \((stable|devel)\)' $(NGSPICE_VVP) | head -n 1 | cut -d ' ' -f 1); \
	test -n "$$compiler" || { echo "cannot read the version of $$(command -v iverilog)"; exit 1; }; \
	test -n "$$runtime" || { echo "cannot read the version of $(NGSPICE_VVP)"; exit 1; }; \
	test "$$compiler" = "$$runtime" || { echo "iverilog $$(command -v iverilog) is Icarus $$compiler," \
		"but ngspice loads the vvp runtime $(NGSPICE_VVP) of Icarus $$runtime:" \
		"put Icarus $$runtime first on PATH"; exit 1; }

build/seq/wake_seq.vvp: rtl/wake_seq.sv | icarus-check
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

seq-bench: seq
	$(PYTHON) tb/run_seq.py bench
	$(PYTHON) tb/run_seq.py bench --netlist

seq-reset: seq
	$(PYTHON) tb/run_seq.py reset
	$(PYTHON) tb/run_seq.py reset --netlist
