# quadbias: views, own checks and sign-off

PYTHON ?= python3
VENV := .venv
# Run from this tree's src, so that a patched copy of the project runs its own code
# and not the tree that the editable install points at.
PY := PYTHONPATH=src $(VENV)/bin/python
CONFIG := signoff/gps_lna.toml

.PHONY: all build views check-layout signoff test clean

all: build signoff

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(PY) -m quadbias build

# renew the committed SPICE and LEF views after a change of a description
views: $(VENV)/installed
	$(PY) -m quadbias build --views

check-layout: build
	$(PY) -m quadbias check-layout

signoff: build
	signoff run $(CONFIG)

# Print the pending list whatever the sign-off said, then fail where it failed.
test: build
	$(PY) -m pytest -q
	$(PY) -m quadbias check-layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
