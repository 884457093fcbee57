# spangen

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/adc8.toml

.PHONY: all install views test signoff clean

all: install views signoff

install:
	$(PYTHON) -m pip install --quiet --editable '.[test]'

views:
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m spangen.views

test: install
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pytest -v tests

signoff: views
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
