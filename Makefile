CELLS := letra_trim_switch letra_preamp letra_preamp_bulk_tied letra_latch letra_trim_dac letra_slice_output letra_ladder letra_bias letra_clock_driver letra_level_up
CONFIG := signoff/letra_flash.toml
PYTHON ?= python3
export PDK := ihp-sg13g2

XSCHEM = xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists schematics layout rules ramp test clean

all: netlists ramp

SLICE_CELLS := letra_trim_switch letra_preamp letra_latch letra_trim_dac letra_slice_output letra_level_up

netlists: $(CELLS:%=build/spice/%.spice) build/spice/letra_slice.spice

build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/spice -N $*.spice $< > build/spice/$*.log 2>&1 || (cat build/spice/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

# signoff can't read the kit's well diode, so the slice's LVS view leaves the four well junctions
# out; benches add them back to the extracted slice, sized from the drawn wells
build/spice/letra_slice.spice: spice/letra_slice.spice $(SLICE_CELLS:%=build/spice/%.spice)
	(cat spice/letra_slice.spice; for cell in $(SLICE_CELLS); do grep -v ' ddnwpsub ' build/spice/$$cell.spice; done) > $@

layout: build/layout/letra_slice.gds build/layout/letra_slice_wells.spice build/pex/letra_slice.spice

# magic extracts no well to substrate junction, so benches attach these to each extracted slice
build/layout/letra_slice_wells.spice: build/layout/letra_slice.gds letra/wells.py
	$(PYTHON) -m letra.wells $< letra_slice $@

build/layout/letra_slice.gds: layout/letra_slice.tcl tools/add_extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/letra_slice.tcl > magic.log 2>&1 || (cat magic.log; exit 1)
	@test -s $@ || (cat build/layout/magic.log; echo "$@: not written"; exit 1)
	$(PYTHON) tools/add_extblock.py $@

# magic extracts each finger as a device of its own; the merged netlist simulates as fast as the schematic
build/pex/letra_slice.spice: build/layout/letra_slice.gds build/spice/letra_slice.spice letra/reduce.py
	@mkdir -p build/pex
	signoff extract -D pex= signoff/letra_slice.toml letra_slice
	$(PYTHON) -m letra.reduce build/extracted/letra_slice.spice $@

rules: build/layout/letra_slice.gds
	$(PYTHON) -m letra.rules $< letra_slice

schematics:
	$(PYTHON) xschem/typeout_ladder.py
	$(PYTHON) tools/typeout_netlists.py

ramp: netlists layout
	signoff sim $(CONFIG) ramp --corner typical

# the slice's own configuration runs beside the converter's
test: netlists layout rules
	$(PYTHON) -m pytest -q tests
	signoff run signoff/letra_slice.toml > build/letra_slice.log 2>&1 & \
	signoff run $(CONFIG); verdict=$$?; \
	wait $$!; slice=$$?; \
	cat build/letra_slice.log; \
	test $$verdict -eq 0 -a $$slice -eq 0

clean:
	rm -rf build

.PHONY: cin-slice cpu trim-bits well-step hysteresis

cin-slice: netlists layout
	signoff sim -j 2 $(CONFIG) cin_slice --corner typical

cpu: netlists layout
	signoff sim -j 2 $(CONFIG) cpu --corner typical,slow

trim-bits: netlists layout
	signoff sim -j 2 $(CONFIG) trim_bits --corner typical,slow,fast

well-step: netlists layout
	signoff sim -j 2 $(CONFIG) well_step --corner slow,fast

hysteresis: netlists layout
	signoff sim -j 2 $(CONFIG) hysteresis --corner typical,slow --at temp=27,85

.PHONY: ripple-phase

ripple-phase: netlists layout
	signoff sim -j 7 $(CONFIG) ripple --corner typical,slow,fast --at phase=0.5,3,5.5,8
	$(PYTHON) tools/ripple_phase.py

.PHONY: crossings ramp-draws

CROSSINGS := slow_hot,fast_cold,fast_hot_low_supply,slow_high_vddl,fast_low_vddl,slow_mos_fast_passives,fast_mos_slow_passives

crossings: netlists layout
	signoff sim -j 7 --out build/signoff/crossings benches/crossings.toml well_step trim_bits hysteresis clock_to_output model --corner $(CROSSINGS)

# make -j5 ramp-draws runs the five draws side by side
ramp-draws: $(foreach seed,2 3 4 5 6,ramp-draw-$(seed))

ramp-draw-%: netlists layout
	RAMP_SEED=$* signoff sim -j 2 --out build/signoff/ramp_seed$* $(CONFIG) ramp --corner typical,slow

.PHONY: vin-timing

vin-timing: $(foreach corner,typical slow fast,vin-timing-$(corner))

vin-timing-%: netlists layout
	signoff sim --out build/signoff/vin_timing_$* $(CONFIG) vin_timing --corner $* > build/vin_timing_$*.log 2>&1; \
	status=$$?; cat build/vin_timing_$*.log; test $$status -eq 0
	@grep -q '^row vin_timing, met' build/vin_timing_$*.log || (echo "vin_timing at $*: row not met"; exit 1)

.PHONY: model-records

# the largest offset_before_trim sigma over the corners in the CI run of 2026-12-25 05:27
OFFSET_SIGMA_MV := 3.24

model-records: netlists layout
	signoff sim --out build/signoff/model_records $(CONFIG) model --corner typical
	$(PYTHON) benches/model_records.py build/signoff/model_records/spec/model/typical/model_parameters.json \
		--sigma-mv $(OFFSET_SIGMA_MV)
