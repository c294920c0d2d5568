# addivq: the two commands of the README.
#   make signoff   main job: the sign-off of the whole divider (signoff run signoff/addivq.toml)
#   make check     tests: the measurement and bench tests (pytest), then the sign-off
# Both install the Python packages the project imports first. signoff, ngspice and the
# IHP SG13G2 kit are tools of the machine (see README.md).

PYTHON ?= python3
CONFIG := signoff/addivq.toml

.PHONY: deps test signoff check

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

check: test
	signoff run $(CONFIG)
