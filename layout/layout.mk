# LAYOUT
# Each drawn cell is a Magic Tcl script that writes build/gds/CELL.gds.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

.PHONY: layout

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@

# PICTURES
# The committed layout/CELL.png files come from here.
layout/%.png: build/gds/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@
