SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/flash4.toml
SOURCES := $(shell find riolay -name '*.py' -o -name '*.toml')

.PHONY: all primitives views signoff test pytest clean

all: signoff

$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/primitives/done: $(VENV)/done $(SOURCES)
	rm -rf build/primitives
	$(PYTHON) -m riolay.build build/primitives
	touch $@

primitives: build/primitives/done

# renew the committed views after a change to the library
views: primitives
	$(PYTHON) -m riolay.build build/primitives --views views

# each run prints its CPU time; OPEN exits 0 and only FAIL or ERROR stops the target
signoff: primitives
	@status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f "cpu $$config: %U s user, %S s system" signoff run $$config || status=1; \
	done; exit $$status

pytest: primitives
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
