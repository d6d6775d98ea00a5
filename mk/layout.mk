# lna_core: one Magic script draws it from the kit's generators, then EXTBlock is added over its rppd

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout gds png

# The layout replaces the leaves' estimated wire loads, so LVS compares against the leaves without them.
DRAWN := lna_inv lna_keep lna_hdr

# gds: the drawing and the netlists its LVS compares against; layout adds the extracted netlist,
# which needs an LVS match, so a fault drawn into the layout builds gds alone
gds: build/layout/lna_core.gds $(DRAWN:%=build/lvs/%.spice)

layout: gds build/pex/lna_core.spice

build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

# Magic goes on to read stdin after an error in a script, so it reads /dev/null, and the GDS is
# removed first: only a script that ran to its end leaves one.
build/layout/lna_core.gds: layout/lna_core.tcl layout/extblock.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/lna_core.tcl < /dev/null > lna_core.log 2>&1 \
		|| { cat lna_core.log; exit 1; }
	@test -f $@ || { cat build/layout/lna_core.log; echo "Magic wrote no $@"; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# The netlist the whole amplifier simulates: signoff's extraction of the drawn core, with the fingers
# of each multi-finger device written as one instance with m (over 600 fingers make the wake bench
# too slow).
build/pex/lna_core.spice: build/layout/lna_core.gds $(DRAWN:%=build/lvs/%.spice) spice/lna_core.spice \
		signoff/lna_core.toml layout/merge_fingers.py | build/venv/.installed
	@mkdir -p build/pex
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lna_core.spice $@

# the picture in doc/ is committed; remake it after a change to the layout
png: build/layout/lna_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/layout/lna_core.gds \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/lna_core.png
