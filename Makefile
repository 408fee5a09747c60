# abewake build and checks

LEAVES := abewake_bias abewake_input abewake_output abewake_miller abewake_clamp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG := signoff/abewake.toml

.PHONY: all netlist layout layout-plot schematic-plots wake long-sleep crossings test blocks devices plots plot-tools classa model-test model-record clean

all: netlist wake

netlist: build/abewake.spice build/abewake_lvs.spice build/replica_open.spice build/f1_open.spice

# netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $*"
	@$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q "^\.subckt $* " $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# assemble the cell: leaves first, then the hand-written top level
build/abewake.spice: $(LEAVES:%=build/xschem/%.spice) netlist/abewake.spice
	@echo "assembling $@"
	@{ echo "* abewake, assembled from xschem/ and netlist/abewake.spice by make"; \
	   cat $(LEAVES:%=build/xschem/%.spice) netlist/abewake.spice; } > $@

# drop the estimated wire loads for LVS
build/abewake_lvs.spice: build/abewake.spice
	@grep -v "^Cw" $< > $@

# draw each leaf, then the top cell that places and wires them
# Every cell is drawn again from an empty folder, because a leaf redrawn alone
# rewrites shared device cells and the top cell then reads some of them off grid.
layout: build/layout/abewake.gds

build/layout/abewake.gds: $(wildcard layout/*.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(LEAVES) abewake; do \
	    echo "drawing $$cell"; \
	    $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 < /dev/null; \
	    test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/$$cell.log"; exit 1; }; \
	done

# plot the drawn cell for the README
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/abewake.gds doc/abewake_layout.png

# plot each leaf schematic for the docs
# The PNGs under doc/ are generated here. The SVG's style classes are written out
# on every element, because ImageMagick's own SVG reader stops on a sheet with
# several hundred classed elements ("vector graphics nested too deeply").
PLOT := xschem --rcfile xschem/xschemrc -q -x --tcl 'set undo_type memory; set dark_colorscheme 0; set svg_font_name {DejaVu Sans}'

schematic-plots: $(LEAVES:%=doc/schematic_%.png)

doc/schematic_%.png: xschem/%.sch xschem/xschemrc xschem/flatten_svg_styles.py
	@convert -version 2>/dev/null | grep -q ImageMagick || { \
	    echo "installing ImageMagick"; \
	    apt-get update -qq && apt-get install -y -qq --no-install-recommends imagemagick >/dev/null; }
	@mkdir -p build/plots $(HOME)/.xschem
	@echo "plotting $*"
	@$(PLOT) --svg --plotfile build/plots/$*.svg $< > build/plots/$*.log 2>&1
	@test -s build/plots/$*.svg || { echo "no SVG for $*, see build/plots/$*.log"; exit 1; }
	@python3 xschem/flatten_svg_styles.py build/plots/$*.svg build/plots/$*_flat.svg >/dev/null
	@convert -density 300 -font DejaVu-Sans -background white -flatten build/plots/$*_flat.svg \
	    -trim +repage -resize 1500x -bordercolor white -border 20 -depth 8 -define png:exclude-chunk=date,time $@

# open the replica loop at the gate of M7 for its loop-gain bench
build/replica_open.spice: build/abewake.spice
	@echo "opening the replica loop in $@"
	@sed -e 's/^\.subckt abewake_output \(.*\)$$/.subckt abewake_output_open \1 LOOPG/' \
	     -e '/^XM7 /s/ LOOP / LOOPG /' \
	     -e 's/^\.subckt abewake \(.*\)$$/.subckt abewake_replica_open \1 LOOP LOOPG/' \
	     -e 's/^\(xoutput .*\) abewake_output$$/\1 LOOPG abewake_output_open/' $< > $@
	@test $$(grep -c "LOOPG" $@) -eq 4 || { echo "replica loop not opened in $@"; rm -f $@; exit 1; }

# open the F1 diode loop at the gate of F1 for its loop-gain bench
build/f1_open.spice: build/abewake.spice
	@echo "opening the F1 loop in $@"
	@sed -e 's/^\.subckt abewake_input \(.*\)$$/.subckt abewake_input_open \1 MIRG/' \
	     -e '/^XMF1 /s/ MIR PG / MIRG PG /' \
	     -e 's/^\.subckt abewake \(.*\)$$/.subckt abewake_f1_open \1 MIR MIRG/' \
	     -e 's/^\(xinput .*\) abewake_input$$/\1 MIRG abewake_input_open/' $< > $@
	@test $$(grep -c "MIRG" $@) -eq 4 || { echo "F1 loop not opened in $@"; rm -f $@; exit 1; }

wake: netlist layout
	signoff sim $(CONFIG) wake --corner tt --samples 0

# wake up after a 5 ms power-down at ff_hot, where the held charge leaks most
# The configuration holds the wake-up and function rows alone, so the status is theirs.
long-sleep: netlist layout
	signoff sim benches/long_sleep.toml wake --corner ff_hot --samples 0 --at tsleep=5m

# block benches, the loops, the steps and the wake-up at the corner crossings, on
# the extraction (SIMFLAGS=--schematic for the schematic); a missed row is listed at the end
# Each bench runs the four crossings in one call, because signoff sim empties the
# bench's run folder first and doc/characteristics.py reads every crossing from it.
CROSSINGS := ss_hv_cold ff_lv_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := bias bias_trip input output replica f1loop loop steps step slew gain startup wake held_wake rewake logic_wake
comma := ,
space := $(empty) $(empty)
crossings: netlist layout
	@missed=""; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim -j 2 benches/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 $(SIMFLAGS) || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: missed or failed in$$missed"; exit 1; fi; \
	echo "crossings: every row met"

# datasheet plots in doc/, from runs on the cell of signoff/abewake.toml
# The model bench's exit status is not taken, because model_waveform stands in signoff/pending;
# plot_model.py stops if the run wrote no figures.
# Debian's matplotlib serves /usr/bin/python3, so the scripts run with that Python.
PLOT_PYTHON := /usr/bin/python3
PLOTS := wake model loop loadrange slew gain noise offset pdcurrent
plots: netlist layout layout-plot plot-tools
	signoff sim -j 2 benches/plots.toml plot_wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0
	signoff sim -j 2 benches/plots.toml plot_loop --corner tt,ff_cold --samples 0
	signoff sim -j 2 benches/plots.toml plot_loadrange --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,$(subst $(space),$(comma),$(CROSSINGS)) --at cload=5p,6p,7p,8p,10p,12p --samples 0
	signoff sim -j 2 benches/plots.toml plot_slew --corner tt,ss_hot --samples 0
	signoff sim -j 2 benches/plots.toml plot_gain --corner tt --samples 0
	signoff sim -j 2 benches/plots.toml plot_noise --corner tt --samples 0
	signoff sim -j 2 benches/plots.toml plot_pdcurrent --corner tt,ff_hot --at temp=0,15,30,45,60,75,85 --samples 0
	signoff sim -j 2 signoff/abewake.toml offset --corner tt
	@signoff sim -j 2 signoff/abewake.toml model --corner ss_hot --samples 0 || echo "plots: a row of the model bench is missed (signoff/pending); its plot is drawn from the run"
	@for plot in $(PLOTS); do $(PLOT_PYTHON) benches/plots/plot_$$plot.py || exit 1; done

# install Debian's matplotlib for the plot scripts
plot-tools:
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || { \
	    echo "installing python3-matplotlib"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib >/dev/null; }

# class-A comparison circuit of benches/classa/ against abewake, on the slew, wake
# and loop benches at tt and ss_cold
# The class-A run is expected to miss rows, so its status is not taken. compare.py
# fails instead when any run left out a figure.
CLASSA_RUN := --corner tt,ss_cold --samples 0
classa: netlist layout
	-signoff sim -j 2 benches/classa.toml slew wake loop $(CLASSA_RUN) --out build/signoff/classa/classa
	signoff sim -j 2 $(CONFIG) slew wake loop $(CLASSA_RUN) --schematic --out build/signoff/classa/schematic
	signoff sim -j 2 $(CONFIG) slew wake loop $(CLASSA_RUN) --out build/signoff/classa/extraction
	python3 benches/classa/compare.py

blocks: netlist layout
	@for bench in bias input output; do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

devices: netlist layout
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim $(CONFIG) devices --corner $$corner || exit 1; done

# real-number model: closed-form cases, parameter file errors and the bench's log parser
model-test:
	python3 tests/model/run_tests.py

# ECG record through the model, 500 wake-ups a second for 10 s, at every corner (outside CI)
model-record: netlist layout plot-tools
	python3 model/record.py
	$(PLOT_PYTHON) benches/plots/plot_record.py

# sign off every configuration in signoff/
test: model-test netlist layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open rows)"; fi; exit $$status

clean:
	rm -rf build
