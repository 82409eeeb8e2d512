# curmulti build and sign-off

PYTHON ?= python3
CONFIG := signoff/curmulti.toml

.PHONY: all build check-layout margins signoff sizing test clean

all: signoff

build:
	$(PYTHON) -m curmulti.build build

check-layout: build
	$(PYTHON) -m curmulti.checks.built_cells build

margins: build
	$(PYTHON) -m curmulti.checks.margins build

sizing:
	$(PYTHON) -m curmulti.sizing.characterise
	$(PYTHON) -m curmulti.sizing --search
	$(PYTHON) -m curmulti.sizing.characterise --check curmulti/sizing/sizes.toml

signoff: build
	signoff run $(CONFIG)

test: check-layout
	$(PYTHON) -m pytest -v

clean:
	rm -rf build
