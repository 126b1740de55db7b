XSCHEM ?= xschem
NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
YOSYS ?= yosys
export FLOW_HOME ?= /opt/orfs/flow
JOBS ?= $(shell nproc)
BUILD := build

cells := vga_chain vga_bias vga_dcoc vga_outbuf vga_ctrl
netlists := $(cells:%=$(BUILD)/xschem/%.spice)
cosim := $(BUILD)/cosim/storvga_seq_cosim.so
osdi := $(BUILD)/veriloga/storvga.osdi
python := $(BUILD)/python.stamp
seq_synth := $(BUILD)/seq_synth
sequencer := $(BUILD)/sequencer/storvga_sequencer.spice
seq_gates := $(seq_synth)/results/sky130hd/storvga_seq/base/1_2_yosys.v
synth_liberty := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kit_spice := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
crossed_benches := ac_gain op_offset stb startup outbuf_block
fast_low := $(BUILD)/fast_low

.PHONY: all netlists cosim osdi sequencer layout python sim test crossed wake-min wake-checks wake-control monte-carlo model-temp two-tone results area plots layout-plot clean

all: netlists cosim osdi sequencer layout

netlists: $(netlists)

cosim: $(cosim)

osdi: $(osdi)

sequencer: $(sequencer)

python: $(python)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@test -s $@

# vlnggen names the library after the first .v argument and builds in the current folder
$(cosim): rtl/storvga_seq_cosim.v rtl/storvga_seq.sv
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(NGSPICE) vlnggen -- -sv --build-jobs 1 --top-module storvga_seq_cosim \
		$(CURDIR)/rtl/storvga_seq_cosim.v $(CURDIR)/rtl/storvga_seq.sv > vlnggen.log 2>&1
	@test -s $@ || { tail -n 30 $(@D)/vlnggen.log; exit 1; }

$(osdi): veriloga/storvga.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

# the flow's own synthesis step, then kit cells by their SPICE pin order
$(sequencer): rtl/storvga_seq.sv flow/config.mk flow/storvga_seq.sdc storvga/gates.py benches/setup.toml
	@rm -rf $(seq_synth)
	@mkdir -p $(seq_synth) $(@D)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(seq_synth) NUM_CORES=2 synth > $(seq_synth)/synth.log 2>&1 \
		|| { tail -n 30 $(seq_synth)/synth.log; exit 1; }
	$(YOSYS) -q -p 'read_liberty -lib $(synth_liberty); read_verilog $(seq_gates)' \
		-p 'hierarchy -top storvga_seq -purge_lib; write_json $(seq_synth)/storvga_seq.json'
	$(PYTHON) -m storvga.gates $(seq_synth)/storvga_seq.json $(kit_spice) benches/setup.toml > $@.tmp
	@mv $@.tmp $@

$(python): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# the macro waking at tt on nominal devices; only a failed simulation stops it
sim: all python
	$(SIGNOFF) sim benches/main.toml wake --corner tt_027C_1v80 --out $(BUILD)/sim
	$(PYTHON) doc/plots.py wake $(BUILD)/sim/spec $(BUILD)/sim
	@echo "wake waveform: $(BUILD)/sim/wake.png"

test: all python
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	$(SIGNOFF) run signoff/vga_chain.toml
	$(SIGNOFF) run signoff/storvga.toml

# records for the datasheet; a missed limit is recorded, a run that gives no figure stops the target
crossed: all python
	-$(SIGNOFF) sim benches/crossed.toml $(crossed_benches) -j $(JOBS) --out $(BUILD)/crossed
	$(PYTHON) doc/tables.py crossed $(BUILD)/crossed/spec benches/crossed.toml doc/tables/crossed.rst

# the 5 mV tone of the wake_gain_min row, since 0.25 mV gives about 10 uV at the output there
wake-min: all python
	-$(SIGNOFF) sim benches/wake_min.toml wake --at control=1 --at tone=5m -j $(JOBS) --out $(BUILD)/wake_min
	$(PYTHON) doc/tables.py wake-min $(BUILD)/wake_min/spec signoff/storvga.limits.toml \
		doc/tables/wake_min.rst --params _control_1.0_tone_5m

# the wake from about 30 dB of gain to past the correction cut at the corners that the wake_control
# rows leave out, five seeds each
WAKE_CONTROL_ss_085C_1v60 ?= 1.15,1.2,1.25,1.3,1.35,1.425
WAKE_CONTROL_ff_m40C_1v98 ?= 1.225,1.275,1.325,1.375,1.425
WAKE_CONTROL_ff_085C_1v98 ?= 1.1,1.15,1.2,1.25,1.3,1.425

wake-control: all python
	rm -rf $(BUILD)/wake_control
	-$(SIGNOFF) sim benches/wake_min.toml wake --corner ss_085C_1v60 --at vctrl_v=$(WAKE_CONTROL_ss_085C_1v60) \
		--at tone_low=5m -j $(JOBS) --out $(BUILD)/wake_control/ss_085C_1v60
	-$(SIGNOFF) sim benches/wake_min.toml wake --corner ff_m40C_1v98 --at vctrl_v=$(WAKE_CONTROL_ff_m40C_1v98) \
		--at tone_low=5m -j $(JOBS) --out $(BUILD)/wake_control/ff_m40C_1v98
	-$(SIGNOFF) sim benches/wake_min.toml wake --corner ff_085C_1v98 --at vctrl_v=$(WAKE_CONTROL_ff_085C_1v98) \
		--at tone_low=5m -j $(JOBS) --out $(BUILD)/wake_control/ff_085C_1v98
	$(PYTHON) doc/tables.py wake-control $(BUILD)/wake_control signoff/storvga.limits.toml doc/tables/wake_control.rst

# op_offset at every corner and the wake deck at the corner of its worst offset, long fixed-seed draws
MC_JOBS ?= $(JOBS)
MC_OFFSET_SAMPLES ?= 1000
MC_WAKE_SAMPLES ?= 50
MC_WAKE_CORNER ?= ss_085C_1v60

monte-carlo: all python
	-$(SIGNOFF) sim signoff/storvga.toml op_offset --samples $(MC_OFFSET_SAMPLES) -j $(MC_JOBS) \
		--out $(BUILD)/monte_carlo/offset
	-$(SIGNOFF) sim benches/monte_carlo.toml wake --corner $(MC_WAKE_CORNER) --samples $(MC_WAKE_SAMPLES) \
		-j $(MC_JOBS) --out $(BUILD)/monte_carlo/wake
	$(PYTHON) doc/tables.py monte-carlo $(BUILD)/monte_carlo signoff/storvga.toml doc/tables/monte_carlo.rst

# the model on cards fitted at tt 1.8 V over temperature, and its two-tone test at tt 27 C
MODEL_TEMPS ?= -40,-10,27,55,85

model-temp: all python
	-$(SIGNOFF) sim signoff/storvga.toml model --corner tt_027C_1v80 --at temp=$(MODEL_TEMPS) -j $(JOBS) \
		--out $(BUILD)/model_temp
	$(PYTHON) doc/model_records.py temperature $(BUILD)/model_temp/spec/model doc/tables/model_temp.rst \
		doc/figures/model_gain_temp.png

two-tone: all python
	-$(SIGNOFF) sim signoff/storvga.toml model --corner tt_027C_1v80 --out $(BUILD)/model_tt
	$(PYTHON) doc/model_records.py two-tone $(BUILD)/model_tt/spec/model/tt_027C_1v80 doc/tables/two_tone.rst \
		doc/figures/two_tone.png

# the deck adds phase to the tone's argument, so -90 deg delays the tone by a quarter period;
# the fast-low run patches a copy of the sources in build/
wake-checks: all python
	-$(SIGNOFF) sim benches/wake_min.toml wake --at phase=-90 -j $(JOBS) --out $(BUILD)/wake_delay
	$(PYTHON) doc/tables.py wake-delay $(BUILD)/wake_delay/spec signoff/storvga.limits.toml \
		doc/tables/wake_delay.rst --params _phase_-90.0
	rm -rf $(fast_low)
	mkdir -p $(fast_low)/$(BUILD)
	cp -a $(filter-out $(BUILD),$(wildcard *)) $(fast_low)
	cp -a $(BUILD)/cosim $(BUILD)/layout $(fast_low)/$(BUILD)
	patch -d $(fast_low) -p1 --forward --batch --fuzz=0 < tests/faults/fast_groups_low.patch
	$(MAKE) -C $(fast_low) all
	-cd $(fast_low) && $(SIGNOFF) sim benches/wake_min.toml wake --corner tt_027C_1v80 -j $(JOBS) \
		--out $(BUILD)/wake
	$(PYTHON) doc/tables.py wake-fast-low $(fast_low)/$(BUILD)/wake/spec signoff/storvga.limits.toml \
		doc/tables/wake_fast_low.rst --corners tt_027C_1v80

# tables from the last signoff run of both configurations (make test), named by the commit checked out
RUN_LABEL ?= signoff run at commit $(shell git rev-parse --short HEAD)

results: python
	$(PYTHON) doc/tables.py results $(BUILD)/signoff/storvga/spec/values.csv signoff/storvga.limits.toml \
		doc/tables/results.rst --params "$(RUN_LABEL)"

area: all python
	$(PYTHON) doc/area.py $(BUILD)/signoff/vga_chain/report.json $(BUILD)/xschem $(seq_gates) \
		$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib doc/tables/area.rst

plots: python
	$(PYTHON) doc/plots.py all $(BUILD)/signoff/storvga/spec doc/figures

layout: $(BUILD)/layout/vga_chain.gds

# the script writes the generated device cells beside the layout
$(BUILD)/layout/vga_chain.gds: layout/vga_chain.tcl
	@rm -rf $(@D)
	@mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/vga_chain.tcl < /dev/null > $(BUILD)/layout.log 2>&1
	@test -s $@ || { tail -n 30 $(BUILD)/layout.log; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py $(BUILD)/layout/vga_chain.gds doc/figures/chain_layout.png

clean:
	rm -rf $(BUILD)
