CELLS := bias csa fbnet shaper_net shaper_amp buffer
# typed out by xschem/<cell>_sch.py; fbnet and shaper_net are drawn by hand
GENERATED := bias csa shaper_amp buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/lufen_charge.toml
PYTHON ?= python3

.PHONY: schematics netlist sim test plots clean

schematics:
	cd xschem && for cell in $(GENERATED); do $(PYTHON) $${cell}_sch.py $${cell}.sch || exit 1; done

netlist: $(NETLISTS)

# xschem reads the kit's rc file, which keys on PDK; undo in memory keeps parallel runs from colliding
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< > $(CURDIR)/$@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; echo "netlist of $* is missing"; exit 1; }

sim: netlist
	signoff sim $(CONFIG) pulse --corner tt --samples 0

test: netlist
	$(PYTHON) -m pytest -q tests

plots:
	$(PYTHON) doc/plots.py build/signoff/lufen_charge/spec

clean:
	rm -rf build
