# drawn blocks: one Magic script each from the kit's generators, then EXTBlock over their rppd

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout gds png

# every layout script but the shared procedures draws the block of its name
DRAWN := $(filter-out draw,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))

# gds: the drawings and the netlists their LVS compares against; layout adds the extracted
# netlists, which need an LVS match, so a fault drawn into a layout builds gds alone
gds: $(DRAWN:%=build/layout/%.gds) $(LEAVES:%=build/lvs/%.spice)

layout: gds $(DRAWN:%=build/pex/%.spice)

# The layout replaces the leaves' estimated wire loads, so LVS compares against the leaves without them.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

# Magic goes on to read stdin after an error in a script, so it reads /dev/null, and the GDS is
# removed first: only a script that ran to its end leaves one.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -f $@ || { cat build/layout/$*.log; echo "Magic wrote no $@"; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# The netlist the whole amplifier simulates: signoff's extraction of each drawn block, with the
# fingers of each multi-finger device written as one instance with m (hundreds of fingers make the
# wake bench too slow).
build/pex/%.spice: build/layout/%.gds $(LEAVES:%=build/lvs/%.spice) spice/lna_core.spice \
		signoff/%.toml layout/merge_fingers.py | build/venv/.installed
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# the pictures in doc/ are committed; remake them after a change to a layout
png: $(DRAWN:%=build/layout/%.gds) layout/png.py
	for cell in $(DRAWN); do \
		klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds \
			-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/$$cell.png || exit 1; \
	done
