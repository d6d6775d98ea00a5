# schwake build: leaf netlists from xschem, the sequencer for cosimulation and on kit cells

export PDK := ihp-sg13g2

LEAVES := lna_inv lna_keep lna_hdr lna_cas lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# xschem needs its own HOME with a .xschem folder, or it can exit 1 with no netlist.
XSCHEM := HOME=$(CURDIR)/build/xschem/home xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists test clean

all: netlists seq

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem/home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

include mk/seq.mk

# the tests: measurement scripts first, then the sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
