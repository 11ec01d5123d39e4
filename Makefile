XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gopeli_ota gopeli_cmfb gopeli_bias gopeli_gain
LEAVES := $(CELLS:%=build/netlists/%.spice)
NETLISTS := $(LEAVES) build/netlists/gopeli_core.spice
LEVELS := spice/gopeli_core.spice spice/gopeli.spice
BENCHES := function thd noise ac stb offset iq startup
CORNER ?= tt

.PHONY: netlists views layout rules picture sim test crossings clean

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<

# drawn core: leaf netlists without the estimated wire loads, under the core level
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o $(@D) $<

build/netlists/gopeli_core.spice: spice/gopeli_core.spice build/lvs/gopeli_ota.spice build/lvs/gopeli_cmfb.spice
	@mkdir -p $(@D)
	cat $^ > $@

layout: build/gds/gopeli_core.gds

build/gds/gopeli_core.gds: layout/gopeli_core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r $<

# the layout picture of the documents, committed
picture: build/gds/gopeli_core.gds
	klayout -zz -r layout/picture.py

rules: build/gds/gopeli_core.gds
	$(PYTHON_EXE) layout/rules.py $<

# typed-out views, rebuilt so that sign-off can compare them with the committed ones
views: build/views/benches/headroom.sp

build/views/benches/headroom.sp: $(LEAVES) $(LEVELS) gopeli/headroom.py
	@mkdir -p $(@D)
	python3 -m gopeli.headroom deck $(LEAVES) $(LEVELS) > $@

benches/headroom.sp: build/views/benches/headroom.sp
	cp $< $@

sim: netlists
	@for bench in $(BENCHES); do signoff sim signoff/gopeli.toml $$bench --corner $(CORNER) || exit 1; done
	signoff sim signoff/gopeli_schematic.toml headroom --corner $(CORNER)

test: netlists views layout
	python3 -m pytest -q tests
	@echo "pending:" && cat signoff/pending
	$(MAKE) rules
	signoff run signoff/gopeli_core.toml
	signoff run signoff/gopeli.toml
	signoff run signoff/gopeli_schematic.toml

crossings: netlists
	python3 -m gopeli.crossings

clean:
	rm -rf build
