VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := ota cmfb
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCK ?= ota
CROSSINGS := ss_cold_high ff_hot_low ss_passive_fast ff_passive_slow
CROSSING_BENCHES := ota_ac ota_loop cm_loop startup control offset stage settle stage_cm inl noise testmode model \
  settle_sar noise_mode mode_loop mode_change overrange
comma := ,
space := $(empty) $(empty)

.PHONY: setup test layout regroup cosim sequencer flow signoff check plots mismatch mismatch-block crossings clean

setup: $(VENV)/.ready

$(VENV)/.ready:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib klayout==0.30.12
	touch $@

test: setup regroup
	python3 -m pytest -q tests

layout: $(CELLS:%=build/layout/%.gds)

# a new layout takes its regrouped netlist away, so that no bench simulates one left from an older layout
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/regrouped/$*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# the drawn cells with their fingers regrouped into the schematic's devices, for simulation
regroup: $(CELLS:%=build/regrouped/%.spice)

# the netlist is replaced in one step, since a run may be reading it; a failed build removes it
build/regrouped/%.spice: build/layout/%.gds circuit/%.spice layout/extract.tcl scripts/regroup.py | $(VENV)/.ready
	rm -rf build/regrouped/$*
	mkdir -p build/regrouped/$*
	CELL=$* GDS=$< OUT=build/regrouped/$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  > build/regrouped/$*.log 2>&1 || { tail -20 build/regrouped/$*.log; rm -f $@; exit 1; }
	python3 scripts/regroup.py --cell $* --ext build/regrouped/$*/$*_flat.ext --spice build/regrouped/$*/$*_flat.spice \
	  --gds $< --schematic circuit/$*.spice -o $@.new || { rm -f $@; exit 1; }
	mv $@.new $@

# the sequencer as the testmode bench runs it in ngspice, with the short counts
cosim: build/cosim/testmode_sequencer.vvp

build/cosim/testmode_sequencer.vvp: bench/testmode_sequencer.sv rtl/anafold_seq.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

sequencer:
	sh bench/sequencer.sh

# the routed sequencer, its slack and router violations, and doc/seq_layout.png
flow: setup
	bash flow/run_flow.sh
	python3 scripts/plot_seq_layout.py build/flow/results/ihp-sg13g2/anafold_seq/base/6_final.gds doc/seq_layout.png

# the configurations run side by side, each with its own log
signoff: setup layout regroup cosim
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; echo "pending:"; cat signoff/pending; exit $$status

check: signoff test

PLOTS := build/plots

# the datasheet curves from fresh runs, outside CI; the PNGs in doc/ are committed
plots: setup layout regroup
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	{ echo 'name = "plots"'; cat signoff/anafold.toml bench/plots.toml; } > $(PLOTS)/plots.toml
	signoff sim -j 1 signoff/anafold.toml stage --corner tt --out $(PLOTS)/stage
	python3 scripts/plot_stage.py $(PLOTS)/stage/spec/stage/tt/stage_wave.dat doc/stage_tt.png
	signoff sim -j 1 signoff/anafold.toml settle --corner tt,ss_cold --out $(PLOTS)/settle
	python3 scripts/plot_settle.py $(PLOTS)/settle/spec/settle/tt doc/settle_tt.png
	python3 scripts/plot_settle.py $(PLOTS)/settle/spec/settle/ss_cold doc/settle_ss_cold.png
	signoff sim -j 1 signoff/anafold.toml inl --corner tt,ff_hot --out $(PLOTS)/inl
	python3 scripts/plot_inl.py doc/inl.png $(PLOTS)/inl/spec/inl/tt $(PLOTS)/inl/spec/inl/ff_hot
	signoff sim -j 1 $(PLOTS)/plots.toml gain_sweep --corner tt,ff_hot --out $(PLOTS)/gain_sweep
	python3 scripts/plot_gain.py doc/gain_sweep.png \
	  $(PLOTS)/gain_sweep/spec/gain_sweep/tt $(PLOTS)/gain_sweep/spec/gain_sweep/ff_hot
	signoff sim -j 1 $(PLOTS)/plots.toml cm_wave --corner tt,ff_hot --out $(PLOTS)/cm_wave
	python3 scripts/plot_cm.py doc/output_cm.png $(PLOTS)/cm_wave/spec/cm_wave/tt $(PLOTS)/cm_wave/spec/cm_wave/ff_hot
	signoff sim -j 1 signoff/anafold.toml noise --corner tt,ss_cold,ss_hot,ff_hot --out $(PLOTS)/noise
	python3 scripts/plot_noise.py doc/noise.png \
	  $(foreach corner,tt ss_cold ss_hot ff_hot,$(PLOTS)/noise/spec/noise/$(corner)_temp_125)
	signoff sim -j 1 signoff/anafold.toml settle --corner ss_cold --at gain=1 --samples 0 --out $(PLOTS)/settle_gain1
	signoff sim -j 1 signoff/anafold.toml settle --corner ss_cold --at gain=2 --samples 0 --out $(PLOTS)/settle_gain2
	signoff sim -j 1 signoff/anafold.toml settle --corner ss_cold --at gain=4 --samples 0 --out $(PLOTS)/settle_gain4
	signoff sim -j 1 signoff/anafold.toml settle_sar --corner ss_cold --at gain=4 --samples 0 --out $(PLOTS)/settle_sar_gain4
	python3 scripts/plot_settle_modes.py doc/settle_gains_ss_cold.png \
	  $(foreach gain,1 2 4,$(PLOTS)/settle_gain$(gain)/spec/settle/ss_cold_gain_$(gain).0)
	python3 scripts/plot_settle_modes.py doc/settle_sar_gain4_ss_cold.png \
	  $(PLOTS)/settle_gain4/spec/settle/ss_cold_gain_4.0 $(PLOTS)/settle_sar_gain4/spec/settle_sar/ss_cold_gain_4.0

# 300 fixed seeds of offset and stage_cm on the schematic, outside CI
mismatch: setup
	signoff sim signoff/anafold.toml offset stage_cm --schematic --corner tt --samples 300 \
	  --out build/mismatch/all | tee build/mismatch.log

# the same with mismatch left on in one block only: make mismatch-block BLOCK=cmfb
mismatch-block: setup
	rm -rf build/mismatch/$(BLOCK)
	python3 scripts/mismatch_only.py circuit build/mismatch/$(BLOCK)/circuit $(BLOCK)
	signoff sim -D circuit=build/mismatch/$(BLOCK)/circuit signoff/anafold.toml offset stage_cm \
	  --schematic --corner tt --samples 300 --out build/mismatch/$(BLOCK)/runs | tee build/mismatch-$(BLOCK).log

# every bench once at the crossings of the supply, temperature and passive ranges, outside CI
crossings: setup layout regroup cosim
	mkdir -p build/crossings
	{ echo 'name = "crossings"'; cat signoff/anafold.toml bench/crossings.toml; } > build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  --samples 0 --out build/crossings/runs | tee build/crossings.log

clean:
	rm -rf build
