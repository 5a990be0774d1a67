# ermdutysynth build and sign-off

PYTHON ?= python3
CONFIG := signoff/ermdutysynth.toml

.PHONY: setup test pytest signoff pending crossings loop-full quad-presets quad quad-plot quad-fault buffer-skew lint bringup layout flow datasheet plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

SHORT_BENCHES := vco band_order divider pfd cp offset preset dcc_adjust

test: pytest pending layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run the two drawn cores' configurations beside the models configuration on a few cores,
# because the models configuration leaves most cores idle while its last benches finish.
# signoff gives each of a configuration's planted faults an equal share of its cores, so the models
# configuration's nine let the pump fault run the model bench at its three corners at once.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@mkdir -p build
	@rm -f build/signoff-*.log build/signoff-*.status
	@echo "signoff: running $(SIGNOFF_CONFIGS) at once; each log is printed when its run ends"
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=1; [ $$name = dcc_core ] && cores=2; [ $$config = $(CONFIG) ] && cores=9; \
		( signoff run $$config -j $$cores > build/signoff-$$name.log 2>&1; \
		  echo $$? > build/signoff-$$name.status; cat build/signoff-$$name.log ) & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff: $$name: $$(tail -n 1 build/signoff-$$name.log)"; \
		[ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# Draw the DCC core's cells and the ring core into build/gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN_CELLS := dcc_integrator dcc_pump vco_core

layout: $(DRAWN_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@

# Build the bring-up library that the logic bench loads
bringup: build/bringup/libermdutysynth_bringup.so

build/bringup/libermdutysynth_bringup.so: bringup/ermdutysynth_bringup.cpp bringup/ermdutysynth_bringup.h bringup/ermdutysynth_regs.h
	mkdir -p build/bringup
	g++ -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ bringup/ermdutysynth_bringup.cpp

# Check the logic with Yosys's SystemVerilog reader and a sky130_fd_sc_hd mapping
lint:
	bash rtl/lint.sh

# Run the logic through the stock OpenROAD flow into build/flow
flow:
	$(PYTHON) benches/flow.py --work build/flow

# Run the whole transistor loop from preset to settled at the three corners, outside CI
loop-full:
	signoff sim benches/loop_full.toml loop_full -j 3 --corner tt,ss_hot_low,ff_cold_high --out build/loop-full

# Run the dcc bench on a copy whose last buffer PMOS is weakened, outside CI
buffer-skew:
	rm -rf build/buffer-skew
	mkdir -p build/buffer-skew/copy
	git ls-files | tar -cf - -T - | tar -xf - -C build/buffer-skew/copy
	cd build/buffer-skew/copy && patch -p1 < tests/cases/buffer_skew.patch && $(MAKE) layout
	cd build/buffer-skew/copy && signoff sim signoff/ermdutysynth.toml dcc -j 4 --corner ss_hot_low,ff_cold_high --out ../runs

# Settle every quadrature case from the midpoint at the three corners and write the preset table, outside CI
quad-presets:
	rm -rf build/quad-presets
	signoff sim benches/quad.toml quad_presets -j 3 --corner tt,ss_hot_low,ff_cold_high --out build/quad-presets
	$(PYTHON) benches/quad.py --collect build/quad-presets > build/quad_presets.toml
	mv build/quad_presets.toml benches/quad_presets.toml

# Run the quadrature benches at the three corners and over five mismatch samples at tt, outside CI
quad:
	signoff sim benches/quad.toml quad -j 3 --corner tt,ss_hot_low,ff_cold_high --out build/quad
	signoff sim benches/quad.toml quad_match -j 4 --corner tt --samples 5 --out build/quad-match

# Draw the quadrature phase settling from enable from the last make quad run
quad-plot:
	$(PYTHON) doc/plots/quadrature.py build/quad/spec/quad doc/plots/quadrature.png

# Run the quad bench on a copy whose sensor compares with vdd/2 instead of vdd/4, outside CI
quad-fault:
	rm -rf build/quad-fault
	mkdir -p build/quad-fault/copy
	git ls-files | tar -cf - -T - | tar -xf - -C build/quad-fault/copy
	cd build/quad-fault/copy && patch -p1 < tests/cases/quad_sense_reference.patch && $(MAKE) layout
	cd build/quad-fault/copy && signoff sim benches/quad.toml quad -j 3 --corner tt,ss_hot_low,ff_cold_high --out ../runs

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Run each block's short bench at the two crossings of the corners, and the ring's band edges and the
# logic's cold starts at every crossing of the supply and temperature ends, and the adjust codes at
# ss, 1.71 V and -40 C held until each settles, outside CI
crossings: layout
	-signoff sim $(CONFIG) $(filter-out dcc_adjust,$(SHORT_BENCHES)) -j 4 --corner ss_hot_low --at temp=-40 --out build/crossings/ss-cold
	-signoff sim benches/crossings.toml dcc_adjust_settled -j 6 --out build/crossings/dcc-adjust
	-signoff sim $(CONFIG) $(SHORT_BENCHES) -j 4 --corner ff_cold_high --at temp=125 --at vdd=1.71 --out build/crossings/ff-hot-low
	-signoff sim signoff/vco_core.toml ring -j 4 --at vdd=1.71,1.89 --out build/crossings/ring
	-signoff sim benches/crossings.toml calibration -j 3 --out build/crossings/calibration

clean:
	rm -rf build

# Write the datasheet and the README's binding rows from a whole run: make datasheet RUN=name COMMIT=hash
RUN_FOLDER := build/signoff/ermdutysynth

datasheet:
	$(PYTHON) doc/datasheet.py $(RUN_FOLDER) --run "$(RUN)" --commit "$(COMMIT)"

plots:
	$(PYTHON) doc/plots/tuning.py $(RUN_FOLDER) doc/plots/tuning.png
	$(PYTHON) doc/plots/lock.py $(RUN_FOLDER) doc/plots/lock.png
	$(PYTHON) doc/plots/phase_noise.py $(RUN_FOLDER) doc/plots/phase_noise.png
