# layout: the comparator drawn in Magic, and a picture of it for the documents

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout_png
layout: build/layout/trova_comparator.gds

# Magic can stop on a script error and still exit 0, so the GDS is removed first and must come back
build/layout/trova_comparator.gds: layout/trova_comparator.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trova_comparator.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout_png: doc/trova_comparator.png

doc/trova_comparator.png: build/layout/trova_comparator.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py $< $@
