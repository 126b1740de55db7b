XSCHEM ?= xschem
NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

cells := vga_chain vga_bias vga_dcoc vga_outbuf vga_ctrl
netlists := $(cells:%=$(BUILD)/xschem/%.spice)
cosim := $(BUILD)/cosim/storvga_seq_cosim.so

.PHONY: all netlists cosim sim test plots clean

all: netlists cosim

netlists: $(netlists)

cosim: $(cosim)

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

sim: all
	$(SIGNOFF) sim signoff/storvga.toml wake --corner tt_027C_1v80

test: all
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	$(SIGNOFF) run signoff/storvga.toml

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf $(BUILD)
