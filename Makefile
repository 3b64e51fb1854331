CELLS := trim_switch preamp preamp_bulk_tied latch trim_dac slice_output ladder bias clock_driver level_up
CONFIG := signoff/letra_flash.toml
PYTHON ?= python3
export PDK := ihp-sg13g2

XSCHEM = xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists schematics ramp test clean

all: netlists ramp

netlists: $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/spice -N $*.spice $< > build/spice/$*.log 2>&1 || (cat build/spice/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

schematics:
	$(PYTHON) tools/typeout_netlists.py
	$(PYTHON) tools/typeout_xschem.py xschem $(CELLS:%=xschem/netlists/%.spice)

ramp: netlists
	signoff sim $(CONFIG) ramp --corner typical

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build

.PHONY: cin-slice cpu trim-bits well-step hysteresis

cin-slice: netlists
	signoff sim -j 2 $(CONFIG) cin_slice --corner typical

cpu: netlists
	signoff sim -j 2 $(CONFIG) cpu --corner typical,slow

trim-bits: netlists
	signoff sim -j 2 $(CONFIG) trim_bits --corner typical,slow,fast

well-step: netlists
	signoff sim -j 2 $(CONFIG) well_step --corner slow,fast

hysteresis: netlists
	signoff sim -j 2 $(CONFIG) hysteresis --corner typical,slow --at temp=27,85

.PHONY: ripple-phase

ripple-phase: netlists
	signoff sim -j 7 $(CONFIG) ripple --corner typical,slow,fast --at phase=0.5,3,5.5,8
	$(PYTHON) tools/ripple_phase.py
