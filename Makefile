# ermdutysynth build and sign-off

PYTHON ?= python3
CONFIG := signoff/ermdutysynth.toml

.PHONY: setup test pytest signoff pending crossings loop-full lint bringup clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

SHORT_BENCHES := vco divider pfd cp offset preset dcc_adjust

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# Build the bring-up library that the logic bench loads
bringup: build/bringup/libermdutysynth_bringup.so

build/bringup/libermdutysynth_bringup.so: bringup/ermdutysynth_bringup.cpp bringup/ermdutysynth_bringup.h bringup/ermdutysynth_regs.h
	mkdir -p build/bringup
	g++ -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ bringup/ermdutysynth_bringup.cpp

# Check the logic with Yosys's SystemVerilog reader and a sky130_fd_sc_hd mapping
lint:
	bash rtl/lint.sh

# Run the whole transistor loop from preset to settled at the three corners, outside CI
loop-full:
	signoff sim benches/loop_full.toml loop_full -j 3 --corner tt,ss_hot_low,ff_cold_high --out build/loop-full

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Run each block's short bench at the two crossings of the corners, outside CI
crossings:
	-signoff sim $(CONFIG) $(SHORT_BENCHES) -j 4 --corner ss_hot_low --at temp=-40 --out build/crossings/ss-cold
	-signoff sim $(CONFIG) $(SHORT_BENCHES) -j 4 --corner ff_cold_high --at temp=125 --at vdd=1.71 --out build/crossings/ff-hot-low

clean:
	rm -rf build
