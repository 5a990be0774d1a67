# ermdutysynth build and sign-off

PYTHON ?= python3
CONFIG := signoff/ermdutysynth.toml

.PHONY: setup test pytest signoff pending crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
