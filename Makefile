CELLS := bias csa fbnet shaper_net shaper_amp buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/lufen_charge.toml
# the project's Python, with the packages of requirements.txt; the benches' post scripts run
# `python3 -m lufen...`, so signoff is started with it first on PATH
VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff
# drawn by layout/<cell>.tcl in Magic, with the resistor layers added by layout/reslayers.py
DRAWN := csa fbnet
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: netlist layout venv rules model pileup linearity-fine sim test plots clean

netlist: $(NETLISTS)

# xschem reads the kit's rc file, which keys on PDK; undo in memory keeps parallel runs from colliding
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< > $(CURDIR)/$@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; echo "netlist of $* is missing"; exit 1; }

layout: $(DRAWN:%=build/layout/%.gds)

# Magic runs in build/layout, where each script writes <cell>.mag and <cell>_magic.gds. It exits 0 after
# a Tcl error, so stale output is removed first and an error in its log fails the target.
build/layout/%.gds: layout/%.tcl layout/reslayers.py
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@[ -n "$(PYTHON_EXE)" ] && command -v $(PYTHON_EXE) >/dev/null || { echo "PYTHON_EXE names no Python"; exit 1; }
	@mkdir -p $(@D)
	rm -f $(@D)/$*_magic.gds $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1
	@! grep -i 'error' $(@D)/$*.magic.log || { echo "Magic failed on $<, see $(@D)/$*.magic.log"; exit 1; }
	$(PYTHON_EXE) layout/reslayers.py $(@D)/$*_magic.gds $@

# our own measurement of LU.b and the wide-line spacing, held to the specification's limits
rules: layout
	$(PYTHON_EXE) layout/kit_rules.py --check $(DRAWN:%=build/layout/%.gds)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the channel's Verilog-A model; the model bench compiles its own copy from the same source
model: build/model/lufen_charge.osdi

build/model/lufen_charge.osdi: model/lufen_charge.va
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH"; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

# Sweeps on the model, with parameters fitted at tt by the model bench. FIT=folder reuses the
# folder of an earlier `signoff sim ... model --corner tt --out folder`; PLOT_PYTHON needs matplotlib.
FIT ?=
PLOT_PYTHON ?= $(PYTHON)
FIT_FOLDER = $(if $(FIT),$(FIT),build/model/fit)

pileup linearity-fine: model venv $(if $(FIT),,netlist layout)
	$(if $(FIT),,$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model/fit)
	$(PYTHON) -m lufen.sweeps $@ $(FIT_FOLDER)/spec/model/tt/model_params.txt build/model/$@
	$(if $(filter pileup,$@),$(PLOT_PYTHON) doc/pileup.py build/model/pileup)

sim: netlist layout venv
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt --samples 0 --out build/sim/pulse-tt

test: venv
	$(VENV)/bin/python3 -m pytest -q tests

plots:
	$(PYTHON) doc/plots.py build/signoff/lufen_charge/spec
	$(PYTHON) doc/enc_peaking.py build/signoff/lufen_charge/spec --work build/enc_peaking
	$(PYTHON) doc/supply_rejection.py build/signoff/lufen_charge/spec

clean:
	rm -rf build
