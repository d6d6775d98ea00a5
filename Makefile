# schwake build: leaf netlists from xschem, the sequencer for cosimulation and on kit cells, the drawn core

export PDK := ihp-sg13g2

LEAVES := lna_inv lna_keep lna_hdr lna_step lna_cas lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# xschem needs its own HOME with a .xschem folder, or it can exit 1 with no netlist.
XSCHEM := HOME=$(CURDIR)/build/xschem/home xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists setup typical iip3 test clean

all: netlists seq layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem/home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# The distribution's python3 refuses pip installs, so the packages go into a venv under build/.
PYTHON := build/venv/bin/python

include mk/seq.mk
include mk/layout.mk
include mk/flow.mk
include mk/doc.mk

# the tests: measurement scripts first, then the sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

setup: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# every bench of every configuration once at tt, the rows of each as it ends, then one verdict
typical: setup all
	$(PYTHON) mk/typical.py

# two tones through the whole amplifier at tt, outside CI, for the model's intercept
iip3: setup all
	signoff sim review/schwake_review.toml iip3 --corner tt --samples 0

test: setup all
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
