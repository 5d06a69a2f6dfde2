PYTHON ?= .venv/bin/python
CONFIG = signoff/dontdroop.toml

.PHONY: test job design cell sense scaling wiring signoff crossings FORCE

test: $(PYTHON)
	$(PYTHON) -m pytest -q

job: $(PYTHON) build/gds/equaliser.gds
	signoff sim $(CONFIG) job --corner tt

.venv/bin/python:
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy pytest

cell:
	signoff sim $(CONFIG) transconductor --corner tt

sense:
	signoff sim $(CONFIG) cmfb --corner tt

scaling:
	signoff sim $(CONFIG) cell_scaling --corner tt

# the equaliser's wiring comes from the layout drawn from the last solve, so a solve that moves
# the sizes much should be followed by another
wiring: layout
	signoff extract signoff/equaliser.toml equaliser

design: cell sense scaling wiring
	$(PYTHON) -m dontdroop.design \
		--cell build/signoff/dontdroop.sim.transconductor/spec/transconductor/tt/run.log \
		--cmfb build/signoff/dontdroop.sim.cmfb/spec/cmfb/tt/run.log \
		--scaling build/signoff/dontdroop.sim.cell_scaling/spec/cell_scaling/tt/run.log \
		--wiring build/extracted/equaliser.spice \
		--output spice/design.param

signoff:
	signoff run $(CONFIG)

# datasheet plots from the spec folder of a run, by default the last signoff run
# it needs matplotlib in the venv (.venv/bin/pip install matplotlib). PLOTS picks some of the
# five, because only runs whose noise bench writes noise.raw give the noise plot.
RUN ?= build/signoff/dontdroop/spec
PLOTS ?= response flatness thd noise model

.PHONY: plots results psrr-corners

plots:
	$(PYTHON) -m dontdroop.plots $(RUN) --out doc/plots --plots $(PLOTS)

# results page of a run, doc/results/NAME.rst; RESULTS_RUN names the run on the page
RESULTS_CONFIG ?= $(CONFIG)
RESULTS_SPEC ?= build/signoff/$(basename $(notdir $(RESULTS_CONFIG)))/spec
RESULTS_TITLE ?= Results
# a paragraph on how rows were measured, after the page's first
RESULTS_NOTE ?=

results:
	@test -n "$(RESULTS_RUN)" || { echo "error: set RESULTS_RUN to what was run" >&2; exit 1; }
	$(PYTHON) -m dontdroop.results $(RESULTS_CONFIG) $(RESULTS_SPEC) --run "$(RESULTS_RUN)" \
		--title "$(RESULTS_TITLE)" --note "$(RESULTS_NOTE)" --out doc/results/$(basename $(notdir $(RESULTS_CONFIG))).rst

# psrr over the row's 16 mismatch samples at every corner, outside CI (doc/results/psrr-corners.rst)
PSRR_RUN = build/psrr-corners

psrr-corners:
	@test -n "$(RESULTS_RUN)" || { echo "error: set RESULTS_RUN to what was run" >&2; exit 1; }
	signoff sim $(CONFIG) psrr --corner tt,slow,fast --out $(PSRR_RUN) -j $(or $(JOBS),4)
	$(PYTHON) -m dontdroop.results $(CONFIG) $(PSRR_RUN)/spec --rows psrr --title "PSRR at every corner" \
		--run "$(RESULTS_RUN)" --out doc/results/psrr-corners.rst

# corner crossings, outside CI
# A run that fails is recorded and the others still run, so the target fails only at the end.
CROSSING_CONFIG = crossings/crossings.toml
CROSSING_CORNERS = slow_mos_cold fast_hot_low_supply fast_cold_low_supply fast_cold \
	slow_mos_fast_passives fast_mos_slow_passives slow_hot
CROSSING_BENCHES = transconductor cmfb bias startup
CROSSING_RUNS = $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES) response,build/crossings/$(corner)/$(bench))) \
	$(foreach corner,slow_hot fast_hot_low_supply fast_cold_low_supply slow_mos_cold,build/crossings/$(corner)/thd)

crossings: $(CROSSING_RUNS:%=%/status)
	$(PYTHON) -m dontdroop.crossings --doc doc/crossings.rst $(CROSSING_RUNS)

build/crossings/%/status: FORCE
	@command="signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) --out $(@D) -j 1"; \
	echo "$$command"; \
	mkdir -p $(@D); \
	$$command > $(@D).log 2>&1; \
	status=$$?; \
	echo "$$command" > $(@D)/command; \
	echo $$status > $@

FORCE:

# the drawn equaliser: KLayout's Python with the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PYTHON = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)

.PHONY: layout layout-picture coupling

layout:
	$(KLAYOUT_PYTHON) layout/equaliser.py

build/gds/equaliser.gds: layout/equaliser.py dontdroop/design.py spice/equaliser.spice spice/transconductor.spice spice/cmfb.spice \
		spice/design.param
	$(KLAYOUT_PYTHON) layout/equaliser.py

layout-picture:
	$(KLAYOUT_PYTHON) layout/equaliser.py --picture doc/layout_equaliser.png

# each side of the drawn equaliser's differential pairs against the supplies and bias lines
coupling:
	signoff extract signoff/equaliser.toml equaliser
	$(PYTHON) -m dontdroop.coupling build/extracted/equaliser.spice
