# ==============================================================================
# layout.mk : drawn CDAC from its Magic script
# ==============================================================================

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

layout: build/layout/tapir_cdac.gds

# Magic runs the script in a fresh folder, and the GDS is written last, so a
# script that stops early leaves no target behind.
build/layout/tapir_cdac.gds: layout/tapir_cdac.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(CURDIR)/layout/tapir_cdac.tcl > magic.log 2>&1 < /dev/null
	@if grep -q -i "error" build/layout/magic.log; then \
	    grep -i "error" build/layout/magic.log; rm -f $@; exit 1; fi
	test -s $@

layout-plot: doc/tapir_cdac.png

doc/tapir_cdac.png: build/layout/tapir_cdac.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
