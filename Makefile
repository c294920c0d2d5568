# ----------------------------------------------------------------
# Makefile: addivq's build, sign-off and test commands
# ----------------------------------------------------------------
# signoff, ngspice, Magic, KLayout's Python ($PYTHON_EXE) and the IHP SG13G2 kit are
# tools of the machine (README.md).

PYTHON     ?= python3
KLAYOUT_PY ?= $(PYTHON_EXE)
CONFIG     := signoff/addivq.toml
CORE       := signoff/addivq_core.toml
D4         := signoff/addivq4.toml
GDS        := build/layout/addivq_core.gds
SIMNET     := build/layout/addivq_core.sim.spice
OSDI       := build/model/addivq_pd.osdi

.PHONY: deps layout model plots test signoff check ctrl flow ctrl_netlist datasheet d4core quad100 quadsens

# Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# drawn core: GDS, then the netlist the sign-off simulates
layout: $(SIMNET)

$(GDS): layout/core.py ip/addivq_core.sp
	mkdir -p build/layout
	$(KLAYOUT_PY) layout/core.py $@

$(SIMNET): $(GDS) layout/simnet.py
	signoff extract layout/extract.toml addivq_core
	$(PYTHON) layout/simnet.py build/extracted/addivq_core.spice ip/addivq_core.sp $@

# control logic: the Icarus bench, then the ORFS flow and its netlist in build/flow
ctrl:
	$(PYTHON) meas/ctrl.py

flow:
	flow/run.sh build/flow

# the flow's netlist committed as ip/addivq_ctrl.sp ([[rebuilt]] compares the two)
ctrl_netlist: flow
	cp build/flow/addivq_ctrl.sp ip/addivq_ctrl.sp

# phase-domain model for hand runs; the model bench compiles its own copy
model: $(OSDI)

$(OSDI): model/addivq_pd.va
	mkdir -p build/model
	openvaf $< -o $@

# committed plot of the layout (doc/layout.png)
plots: $(GDS)
	$(KLAYOUT_PY) layout/png.py $(GDS) doc/layout.png

# pytest
test: deps
	$(PYTHON) -m pytest -q tests

# main job: sign-off of the drawn core, the whole divider, then the divide-by-four variant
# each sign-off's wall time, printed after its verdict (.ci/run shows it with its totals)
TIMED = t0=$$(date +%s); signoff run $(1); rc=$$?; \
	echo "CI: signoff run $(1): wall time $$(( ($$(date +%s) - t0) / 60 )) min $$(( ($$(date +%s) - t0) % 60 )) s"; exit $$rc

signoff: deps layout flow
	@$(call TIMED,$(CORE))
	@$(call TIMED,$(CONFIG))
	@$(call TIMED,$(D4))

# divide-by-four injection mechanisms, all four at tt and slow_hot (results in
# doc/failures.md, 21); the sign-off runs two of them at slow_hot
d4core:
	signoff sim $(D4) d4core --corner tt,slow_hot -D mechs="cs cs16 sw12 sw24" --out build/d4core

# quadrature over 100 mismatch samples of a seed other than the sign-off's (design review
# D15, D20): op235 at tt on the extracted core, recorded in doc/quad100.txt for the datasheet
QUAD_SEED ?= 7
# signoff sim exits 1 when quad_phase misses over the 100; the recorder fails on any sample
# without a finite figure, or a statistic that is not signoff's.
quad100: deps layout
	-signoff sim $(CONFIG) op235 --corner tt --samples 100 --seed $(QUAD_SEED) --out build/quad100
	$(PYTHON) meas/quadstat.py build/quad100 --samples 100 --seed $(QUAD_SEED) --record doc/quad100.txt

# quadrature sensitivities of the locked op235 (doc/failures.md, 25): the datasheet's set
# (section 6.1) is recorded in doc/quadsens.txt; QUADSENS_SET=all, rank or null for the note's
QUADSENS_SET ?= sheet
QUADSENS_REC  = $(if $(filter sheet,$(QUADSENS_SET)),--record doc/quadsens.txt)
quadsens: layout
	signoff sim $(CONFIG) op235 --corner tt --samples 0 --out build/quadsens/op235
	rm -rf build/quadsens/$(QUADSENS_SET)
	$(PYTHON) meas/quadsens.py build/quadsens/op235/spec/op235/tt build/quadsens/$(QUADSENS_SET) --set $(QUADSENS_SET) $(QUADSENS_REC)

# tests, then the sign-off
check: test signoff

# datasheet from the last sign-off run and doc/quad100.txt (make quad100): doc/datasheet.md
# and its plots; name the runs' commits when they are not the tree's, e.g.
# DATASHEET_ARGS="--commit HASH --core-commit HASH --d4-commit HASH"
DATASHEET_ARGS ?=
datasheet: deps
	$(PYTHON) doc/datasheet.py build/signoff $(DATASHEET_ARGS)
