# ermdutysynth build and sign-off

PYTHON ?= python3
CONFIG := signoff/ermdutysynth.toml

.PHONY: setup test pytest signoff pending crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

SHORT_BENCHES := vco divider pfd cp preset dcc_adjust

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Run each block's short bench at the two crossings of the corners, outside CI
crossings:
	for bench in $(SHORT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner ss_hot_low --at temp=-40 --out build/crossings/$$bench-ss-cold || exit 1; \
		signoff sim $(CONFIG) $$bench --corner ff_cold_high --at temp=125 --at vdd=1.71 --out build/crossings/$$bench-ff-hot-low || exit 1; \
	done

clean:
	rm -rf build
