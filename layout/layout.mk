MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tgate opamp opamp_bus opamp_cascode readout_bias pixel readout_cell
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# one magic run draws every cell; stdin is closed so that a script error ends it
$(LAYOUT_GDS) &: layout/readout_cell.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/readout_cell.tcl </dev/null >build/layout/magic.log 2>&1
	@for gds in $(LAYOUT_GDS); do \
		test -s $$gds || { tail -20 build/layout/magic.log; echo "no $$gds"; exit 1; }; \
	done

layout-png: doc/layout.png

doc/layout.png: build/layout/readout_cell.gds doc/plot_layout.py
	klayout -zz -r doc/plot_layout.py
