# POISE-TILE: fractional-N clock generator IP on IHP SG13G2.
#   make         the main job at the typical corner: the settling run (lock, word step, model
#                agreement) with its plot, the ten-cycle transistor runs and power, all into build/
#   make plots   redraws the committed plots in doc/plots/ (settling run, phase noise, tuning curves)
#   make lock-full  the settled lock with every block in transistors, one corner (hours)
#   make flow    the logic through the kit's OpenROAD flow into build/flow, and its layout plot
#   make test    every test beside `signoff run signoff/poise.toml`, then the pending list
#   make layout  the drawn ring (build/ring.gds); make ring signs it off (signoff/ring.toml)
# Needs on the machine: ngspice (45, with d_cosim and Icarus's ivlng), iverilog, the IHP kit under
# PDK_ROOT, and `signoff`. Python packages come from requirements.txt into .venv.

SHELL   := /bin/bash
PY      := .venv/bin/python
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv check-tools loop plots lock-full flow test pytest signoff pending clean layout extract ring ring-plot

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

# The main job: the lock in two runs and power at one corner, each bench's figures as it ends,
# then the rows' figures in one table.
MAIN := build/main/$(CORNER)
loop: venv check-tools
	@mkdir -p $(MAIN)
	@echo "== loop: settling run at $(CORNER), about 30 minutes"
	$(PY) benches/loop.py --bench loop --corner $(CORNER) --plot $(MAIN)/settle.png \
	  | tee $(MAIN)/loop.txt; test $${PIPESTATUS[0]} -eq 0
	@echo "== loop_tr: ten reference cycles on transistors, REF early and late, at $(CORNER), about 15 minutes"
	$(PY) benches/loop_tr.py --bench loop_tr --corner $(CORNER) | tee $(MAIN)/loop_tr.txt; \
	  test $${PIPESTATUS[0]} -eq 0
	@echo "== power: the whole transistor loop at 1000 MHz, tt, about 12 minutes"
	$(PY) benches/loop_tr.py --bench power --corner tt | tee $(MAIN)/power.txt; test $${PIPESTATUS[0]} -eq 0
	@echo "== results at $(CORNER) (power at tt)"
	@for f in loop:lock_err_ppm loop:phase_step_err_pct loop:freq_step_err_pct loop_tr:cycles \
	  loop_tr:count_errors loop_tr:sign_errors power:power_mw; do \
	  printf '%-10s %-22s %s\n' $${f%%:*} $${f#*:} "$$(sed -n "s/^$${f#*:} = //p" $(MAIN)/$${f%%:*}.txt)"; done

# The committed plots, each from its run at tt (about an hour of CPU in all); the phase noise by
# source from the blocks bench, whose figures are the jitter rows'.
plots: venv check-tools
	@mkdir -p build/plots
	$(PY) benches/loop.py --bench loop --corner tt --plot doc/plots/settle_tt.png > build/plots/loop.txt
	$(PY) benches/blocks.py --corner tt --plot doc/plots/phase_noise_tt.png > build/plots/blocks.txt
	$(PY) benches/plot_vco.py > build/plots/vco.txt

# The settled lock with every block in transistors, from an operating point, REF 1 ns early
# (hours of CPU).
lock-full: venv check-tools
	@mkdir -p build
	$(PY) benches/loop_tr.py --bench lock-full --corner $(CORNER) | tee build/lock-full-$(CORNER).txt; \
	  test $${PIPESTATUS[0]} -eq 0

# The drawn ring: KLayout with the kit's PCells, then DRC, LVS, extraction and the ring alone
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/ring.gds
build/ring.gds: layout/ring.py
	@command -v klayout >/dev/null || { echo "error: 'klayout' is not on PATH; it is needed"; exit 1; }
	@mkdir -p build
	$(KLAYOUT) -r layout/ring.py -rd out=$@

# Magic writes each finger as a transistor (1508 against the schematic's 160): merged, the ring
# alone runs 10x faster to the same frequency, and the loop's benches simulate that netlist.
extract: build/ring_merged.spice
build/ring_merged.spice: build/ring.gds tools/ring_merge.py
	signoff extract signoff/ring.toml ring
	python3 tools/ring_merge.py build/extracted/ring.spice $@

RING_JOBS ?= 3
ring: layout
	signoff run -j $(RING_JOBS) signoff/ring.toml

ring-plot: layout
	$(KLAYOUT) -r layout/plot_ring.py -rd gds=build/ring.gds -rd png=doc/plots/ring_layout.png

# The logic placed and routed on two cores (flow/run.sh), then doc/plots/logic_layout.png from
# the routed GDS.
flow:
	flow/run.sh build/flow
	cp build/flow/logic_layout.png doc/plots/logic_layout.png

pytest: venv check-tools
	$(PY) -m pytest -q tests

signoff: venv check-tools
	signoff run signoff/poise.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@grep -v '^\s*#' signoff/pending | grep .

# pytest and the drawn ring's own sign-off (signoff/ring.toml) run beside signoff/poise.toml, and
# their logs follow its own.
# signoff takes its runs in the order of the rows, so with one worker a core the settling run's
# third corner waited for a slot. With SIGNOFF_JOBS workers every run starts at once, the
# settling runs keep their cores (benches/spicelib.py runs the rest at a lower priority), and
# each planted fault gets SIGNOFF_JOBS / 6 workers for its bench's three corners.
SIGNOFF_JOBS ?= 24
test: venv check-tools extract
	@$(PY) -m pytest -q tests > build-pytest.log 2>&1 & tests=$$!; \
	  signoff run -j $(RING_JOBS) signoff/ring.toml > build-ring.log 2>&1 & ring=$$!; \
	  signoff run -j $(SIGNOFF_JOBS) signoff/poise.toml | tee build-signoff.log; run=$${PIPESTATUS[0]}; \
	  wait $$tests; passed=$$?; wait $$ring; drawn=$$?; \
	  echo "== pytest"; cat build-pytest.log; echo "== the drawn ring"; cat build-ring.log; \
	  test $$passed -eq 0 && test $$drawn -eq 0 && test $$run -eq 0
	@$(MAKE) --no-print-directory pending
	@{ tail -n 1 build-pytest.log | sed -n 's/^=* *\([0-9]* passed\).*/tests: \1, 0 failed/p'; \
	  echo "signoff: $$(grep . build-signoff.log | tail -n 1)"; \
	  echo "ring: $$(grep . build-ring.log | tail -n 1)"; \
	  echo "pending: $$(grep -v '^\s*#' signoff/pending | grep -c .) entries"; } | tee build-summary.txt

clean:
	rm -rf build build-pytest.log build-signoff.log build-ring.log build-summary.txt
