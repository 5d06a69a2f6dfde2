PYTHON ?= .venv/bin/python
CONFIG = signoff/dontdroop.toml

.PHONY: test job design cell sense scaling signoff

test:
	$(PYTHON) -m pytest -q

job:
	signoff sim $(CONFIG) job --corner tt

cell:
	signoff sim $(CONFIG) transconductor --corner tt

sense:
	signoff sim $(CONFIG) cmfb --corner tt

scaling:
	signoff sim $(CONFIG) cell_scaling --corner tt

design: cell sense scaling
	$(PYTHON) -m dontdroop.design \
		--cell build/signoff/dontdroop.sim.transconductor/spec/transconductor/tt/run.log \
		--cmfb build/signoff/dontdroop.sim.cmfb/spec/cmfb/tt/run.log \
		--scaling build/signoff/dontdroop.sim.cell_scaling/spec/cell_scaling/tt/run.log \
		--output spice/design.param

signoff:
	signoff run $(CONFIG)
