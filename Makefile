SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_0p70v_25c
JOBS ?= 8

.PHONY: setup tables lock test signoff pending clean

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

# sizing tables from the kit (committed; rerun after a model change)
tables: $(PYTHON)
	$(PYTHON) sizing/sweep.py

# the loop at one corner, with its lock transient
lock: $(PYTHON)
	signoff sim signoff/pll.toml loop --corner $(CORNER)
	cp build/signoff/pll.sim.loop/spec/loop/$(CORNER)/lock.png doc/plots/lock_$(CORNER).png

# unit tests, then the whole sign-off; only SIGNOFF PASS or OPEN lets this pass
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The verdict is signoff's last line; the pending list is printed whatever it says.
signoff: $(PYTHON)
	mkdir -p build
	signoff run -j $(JOBS) signoff/pll.toml | tee build/signoff.log || true
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "not signed off: $$(tail -n 1 build/signoff.log)" >&2; exit 1; }

clean:
	rm -rf build
