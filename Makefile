# Bospur: ripple-tolerant 5 GHz DPLL analog front end on IHP SG13G2.
# `make help` lists the targets.  Every target installs what it needs itself.

# The machine exports PDK=sky130A; every run here is IHP.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
# ngspice is built with OpenMP: with several simulations per core its spinning
# threads starve each other (seen: a 0.5 s bench took minutes on 2 cores).
# ngspice sets its own thread count (2) over OMP_NUM_THREADS; OMP_THREAD_LIMIT
# is the cap it obeys (bospur/env.py sets it too, for scripts run by hand).
export OMP_NUM_THREADS := 1
export OMP_THREAD_LIMIT := 1

PY312    ?= /root/.pyenv/versions/3.12.1/bin/python
VENV     := .venv
PYTHON   := $(VENV)/bin/python
KPEX_VENV:= .venv-kpex
BLOCKS   := $(patsubst blocks/%/block.yaml,%,$(wildcard blocks/*/block.yaml))
BLOCK    ?= bias

.PHONY: all help venv venv-kpex analysis test check signoff sensitivity faults cace release readme clean

all: analysis ## main job: hand analysis, then every built block's views, benches (full MC) and planted faults
	@for b in $(BLOCKS); do $(MAKE) --no-print-directory signoff BLOCK=$$b || exit 1; done
	@for b in $(BLOCKS); do $(MAKE) --no-print-directory faults BLOCK=$$b || exit 1; done
	$(PYTHON) -m bospur.check; status=$$?; $(PYTHON) -m bospur.openlist; exit $$status

help: ## list the targets
	@grep -E '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(KPEX_VENV)/.done: requirements-kpex.txt
	$(PY312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q -r requirements-kpex.txt
	touch $@

venv: $(VENV)/.done ## project venv with the pinned Python deps
venv-kpex: $(KPEX_VENV)/.done ## klayout-pex in its own Python 3.12 venv

analysis: venv ## hand analysis: derive and cross-check the spec table, write analysis/REPORT.md
	$(PYTHON) analysis/derive_spec.py

signoff: venv venv-kpex ## rebuild every view and check of BLOCK (full MC, LEF, model)
	$(PYTHON) -m bospur.flow signoff --block $(BLOCK)

sensitivity: venv ## which wiring of BLOCK's extracted view moves which figure (a stage of signoff; needs its pex)
	$(PYTHON) -m bospur.flow sensitivity --block $(BLOCK)

cace: venv ## run BLOCK's CACE datasheet on the schematic (full form)
	$(PYTHON) -m bospur.flow sim --block $(BLOCK) --source schematic

faults: venv venv-kpex ## plant BLOCK's faults; each must be caught
	$(PYTHON) -m bospur.flow faults --block $(BLOCK)

check: venv ## print the spec table against the latest results
	$(PYTHON) -m bospur.check

readme: venv ## rewrite README.md's block table from spec/inventory.yaml and spec/open.yaml
	$(PYTHON) -m bospur.inventory --readme

# The blocks run side by side, and beside them the tests that do not read their build (the
# planted faults among them): the blocks' single-threaded stages (layout, DRC tables, LVS,
# extraction) and the tails of their bench pools leave a core idle that the tests fill (CI has
# 2 cores and 60 minutes: 7200 CPU-seconds for everything).  Their output is printed when they
# end; the tests that read the build (marker `built`) run after the blocks.  The spec check
# then reads the tests' verdicts as the evidence of the brief's faults (spec/inventory.yaml);
# the open list is printed last, whatever happened.
test: venv venv-kpex ## CI: short benches of every built block, sign-off, planted faults, unit tests, spec check, open list
	@status=0; t0=$$(date +%s); mkdir -p build; rm -f build/junit*.xml build/*/faults/*.json build/tests_beside.*; \
	( t=$$(date +%s); $(PYTHON) -m pytest -q -rP --durations=15 -m "not built" --junitxml=build/junit.xml tests \
	    > build/tests_beside.log 2>&1; rc=$$?; \
	  echo "TIME unit tests and planted faults (beside the blocks): $$(( $$(date +%s) - t )) s (exit $$rc)" >> build/tests_beside.log; \
	  echo $$rc > build/tests_beside.rc ) & \
	for b in $(BLOCKS); do \
	  ( t=$$(date +%s); $(PYTHON) -m bospur.flow signoff --short --block $$b 2>&1; rc=$$?; \
	    echo "TIME block $$b: $$(( $$(date +%s) - t )) s (exit $$rc)"; echo $$rc > build/test_$$b.rc ) & \
	done; wait; \
	for b in $(BLOCKS); do [ "$$(cat build/test_$$b.rc)" = 0 ] || status=1; done; \
	echo; echo "=== unit tests and planted faults (run beside the blocks) ==="; cat build/tests_beside.log; \
	[ "$$(cat build/tests_beside.rc)" = 0 ] || status=1; \
	t=$$(date +%s); $(PYTHON) -m pytest -q -rP --durations=5 -m built --junitxml=build/junit_built.xml tests || status=1; \
	echo "TIME tests of the build: $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); $(PYTHON) -m bospur.check || status=1; echo "TIME spec check: $$(( $$(date +%s) - t )) s"; \
	echo; $(PYTHON) -m bospur.openlist || status=1; \
	echo "TIME make test: $$(( $$(date +%s) - t0 )) s"; \
	exit $$status

release: venv ## package the views and datasheets (refused while spec/open.yaml holds an item not built or a figure not proven out of reach)
	$(PYTHON) -m bospur.release

clean: ## remove build products
	rm -rf build runs
