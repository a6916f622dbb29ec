# POISE-TILE: fractional-N clock generator IP on IHP SG13G2.
#   make         the main job: the whole transistor loop at the typical corner (lock, power),
#                its lock-transient plot, and the results table
#   make test    every test, then `signoff run signoff/poise.toml`, then the pending list
# Needs on the machine: ngspice (45, with d_cosim and Icarus's ivlng), iverilog, the IHP kit under
# PDK_ROOT, and `signoff`. Python packages come from requirements.txt into .venv.

SHELL   := /bin/bash
PY      := .venv/bin/python
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv check-tools loop test pytest signoff pending clean

all: loop

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

check-tools:
	@for t in ngspice iverilog signoff; do \
	  command -v $$t >/dev/null || { echo "error: '$$t' is not on PATH; it is needed"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || \
	  { echo "error: the IHP SG13G2 kit is missing under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# The main job: the transistor loop at one corner, its plot and the table.
loop: venv check-tools
	$(PY) benches/loop.py --bench loop --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

pytest: venv check-tools
	$(PY) -m pytest -q tests

signoff: venv check-tools
	signoff run signoff/poise.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@grep -v '^\s*#' signoff/pending | grep .

test: venv check-tools
	@$(PY) -m pytest -q tests | tee build-pytest.log; test $${PIPESTATUS[0]} -eq 0
	signoff run signoff/poise.toml
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build-pytest.log | sed -n 's/^=* *\([0-9]* passed\).*/tests: \1, 0 failed/p' | tee build-summary.txt

clean:
	rm -rf build build-pytest.log build-summary.txt
