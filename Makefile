# ----------------------------------------------------------------
# Makefile: addivq's sign-off and test commands
# ----------------------------------------------------------------
# signoff, ngspice and the IHP SG13G2 kit are tools of the machine (README.md).

PYTHON ?= python3
CONFIG := signoff/addivq.toml

.PHONY: deps test signoff check

# Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

# pytest
test: deps
	$(PYTHON) -m pytest -q tests

# main job: sign-off of the whole divider
signoff: deps
	signoff run $(CONFIG)

# tests, then the sign-off
check: test
	signoff run $(CONFIG)
