SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_0p70v_25c
JOBS ?= $(shell nproc)

.PHONY: setup tables lock loop_step plots test signoff wireload crossings integration flow datasheet startup pending clean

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

# the loop's response to a 30 ps step in lock at tt, fitted fc of transistors and model
loop_step: $(PYTHON)
	signoff sim signoff/pll.toml loop_step --corner tt_0p70v_25c
	mkdir -p doc/runs
	{ echo "# loop_step at tt_0p70v_25c on commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty) (schematic, written by make loop_step)"; \
	  grep -E '^(step_|step fit|linear loop|cpu:|preset:|lock_ns|step_error_pct)' build/signoff/pll.sim.loop_step/spec/loop_step/tt_0p70v_25c/command.log; } > doc/runs/loop_step_tt.txt

# tuning curves at the three corners, and the Bode plot at tt
CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c
plots: $(PYTHON)
	for corner in $(CORNERS); do signoff sim signoff/pll.toml vco --corner $$corner --out build/signoff/pll.sim.vco_$$corner; done
	$(PYTHON) model/vco_bench.py --plot $(foreach corner,$(CORNERS),build/signoff/pll.sim.vco_$(corner))
	signoff sim signoff/pll.toml model --corner tt_0p70v_25c
	cp build/signoff/pll.sim.model/spec/model/tt_0p70v_25c/bode.png doc/plots/bode_tt.png

# unit tests, then the whole sign-off; only SIGNOFF PASS or OPEN lets this pass
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The verdict is signoff's last line; the pending list is printed whatever it says.
signoff: $(PYTHON)
	mkdir -p build
	signoff run -j $(JOBS) signoff/pll.toml | tee build/signoff.log || true
	mkdir -p build/signoff
	echo "$$(git rev-parse HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty)" > build/signoff/pll.commit
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "not signed off: $$(tail -n 1 build/signoff.log)" >&2; exit 1; }

# Every row's bench with cwire doubled, against 0.15 fF; doc/wireload.md.
# WIRELOAD_BASE=build/signoff/pll reads 0.15 fF from a sign-off of the same commit instead.
wireload: $(PYTHON)
	$(PYTHON) sweeps/wireload.py --jobs $(JOBS) $(if $(WIRELOAD_BASE),--base $(WIRELOAD_BASE))

# Each block's shortest bench at the corner crossings; doc/crossings.md.
crossings: $(PYTHON)
	$(PYTHON) sweeps/crossings.py --jobs $(JOBS)

# The packaged model's corner set and the start-up timing of pll_ctrl around the model; doc/integration/.
integration: $(PYTHON)
	$(PYTHON) doc/integration/package_corners.py
	$(PYTHON) tb/startup_timing.py

# pll_ctrl through the stock ORFS asap7 flow into build/flow, and the picture of the routed block
flow: export FLOW_HOME ?= /opt/orfs/flow
flow: $(PYTHON)
	$(PYTHON) flow/flow.py --work build/flow --cores 2
	$${PYTHON_EXE:-python3} flow/plot_layout.py build/flow/results/asap7/pll_ctrl/base/6_final.gds

# doc/datasheet.md from its template and a whole sign-off run (DATASHEET_RUN, by default the last one)
DATASHEET_RUN ?= build/signoff/pll
datasheet: $(PYTHON)
	$(PYTHON) sweeps/datasheet.py --run $(DATASHEET_RUN)

# pll_top on transistors from reset with pll_ctrl's RTL through d_cosim, tt and ss side by side, one ngspice
# each; a recorded release run outside CI, about two and a half CPU hours a corner. Logs go to $(STARTUP_OUT).startup.CORNER.log.
STARTUP_CORNERS := tt_0p70v_25c ss_0p665v_125c
STARTUP_OUT ?= build/signoff/pll
startup: $(PYTHON)
	mkdir -p $(dir $(STARTUP_OUT))
	pids=""; for corner in $(STARTUP_CORNERS); do \
	  signoff sim signoff/pll.toml startup --corner $$corner --out $(STARTUP_OUT).startup.$$corner \
	    > $(STARTUP_OUT).startup.$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(STARTUP_CORNERS); do echo "== $$corner"; tail -n 30 $(STARTUP_OUT).startup.$$corner.log; done; \
	exit $$status

clean:
	rm -rf build
