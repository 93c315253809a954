XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := opamp opamp_cascode opamp_bus tgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/readout_cell.toml
FRAME_RUN := build/signoff/readout_cell.sim.frame/spec/frame/tt

.PHONY: all netlist frame transfer-plot startup tint-check ron-check cpu-times crossings mismatch tint-sweep c1-sweep mim-check pytest signoff test clean

all: netlist

netlist: $(NETLISTS) build/pixel.spice build/readout_cell.spice

# the pixel and the whole cell each in one file, for the layout's lvs
build/pixel.spice: cells/pixel.spice $(NETLISTS)
	cat $(NETLISTS) cells/pixel.spice >$@

build/readout_cell.spice: cells/readout_bias.spice cells/pixel.spice cells/readout_cell.spice $(NETLISTS)
	cat $(NETLISTS) cells/readout_bias.spice cells/pixel.spice cells/readout_cell.spice >$@

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# one typical frame and its plot
frame: netlist layout
	signoff sim $(CONFIG) frame --corner tt
	python3 doc/plot_frame.py $(FRAME_RUN)/frame.dat doc/frame_tt.png

# transfer curve and its deviation from the best-fit line at tt
transfer-plot: netlist layout
	signoff sim $(CONFIG) transfer --corner tt --out build/transfer_plot
	python3 doc/plot_transfer.py build/transfer_plot/spec/transfer/tt/transfer.dat doc/transfer_tt.png

# dark frames from power-up at every corner, not judged by a row
startup: netlist layout
	signoff sim $(CONFIG) startup | tee build/startup.txt

# window against I Tint / Cint at three integration times, recorded in build/
tint-check: netlist layout
	signoff sim $(CONFIG) tint --corner tt --at tint=1u,10u,100u | tee build/tint_check.txt

# switch on-resistance and leakage at every corner
ron-check: netlist layout
	signoff sim $(CONFIG) tgate_ron | tee build/ron_check.txt

# cpu seconds (user and system, ngspice and post script) of each bench at tt
BENCHES := frame transfer pedestal settle stability hold span startup supply wake noise model
cpu-times: netlist layout
	@rm -f build/cpu_times.txt
	@mkdir -p build/cpu
	@for bench in $(BENCHES); do \
		/usr/bin/time -a -o build/cpu_times.txt -f "$$bench %U %S" \
			signoff sim $(CONFIG) $$bench --corner tt --out build/cpu/$$bench >build/cpu/$$bench.txt; \
		grep -q "^$$bench tt.*=" build/cpu/$$bench.txt || { cat build/cpu/$$bench.txt; exit 1; }; \
	done
	@awk 'NF == 3 { printf "%-10s %6.1f s\n", $$1, $$2 + $$3 }' build/cpu_times.txt

# shortest bench of each block at the corner crossings, failures too
crossings: netlist layout
	python3 tools/crossings.py doc/crossings.rst

# pedestal and sink margins with 100 mismatch samples at every corner, not gating
mismatch: netlist layout
	python3 tools/mismatch.py doc/mismatch.rst

# noise budget against the direct estimate over Tint, schematic leaves at tt, not gating
tint-sweep: netlist
	signoff sim signoff/noise_sweeps.toml tint_sweep --corner tt --schematic

# noise budget over C1 = C2 with Cint at 1 pF, extracted leaves at tt, not gating
c1-sweep: netlist layout
	signoff sim signoff/noise_sweeps.toml c1_sweep --corner tt

# lone mim units extracted as signoff extracts them, and the frame at tt without their overlap
MIM_RUN := build/mim_check
mim-check: netlist layout
	signoff sim $(CONFIG) frame --corner tt --out $(MIM_RUN)
	python3 tools/mim_extraction.py $(MIM_RUN) --doc doc/mim_extraction.rst

pytest:
	python3 -m pytest -q

signoff: netlist layout
	signoff run $(CONFIG)
	signoff run signoff/readout_cell_layout.toml

test: netlist layout pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

include layout/layout.mk
