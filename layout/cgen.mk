# ==========================================================================
# cgen.mk: drawn current generator, its picture and its sign-off
# ==========================================================================
# Included by the top Makefile, or alone: make -f layout/cgen.mk layout
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png signoff-cgen

# Magic in batch with the kit's rc file. Magic 8.3 crashes at start-up
# when HOME is unset (an empty one is fine), hence the default.
layout:
	mkdir -p build/layout
	HOME="$${HOME-$(CURDIR)/build/layout}" magic -dnull -noconsole -rcfile $(MAGICRC) layout/cgen.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^cgen: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^cgen: ' build/layout/magic.log

# KLayout's picture of the built GDS, for the datasheet.
layout-png: layout
	$(LAYOUT_PYTHON) layout/cgen_png.py build/layout/cgen.gds doc/cgen_layout.png

signoff-cgen: layout
	signoff run signoff/cgen.toml
