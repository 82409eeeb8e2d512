# curmulti build and sign-off

PYTHON ?= python3
CONFIG := signoff/curmulti.toml

.PHONY: all build signoff test clean

all: signoff

build:
	$(PYTHON) -m curmulti.build build

signoff: build
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -v

clean:
	rm -rf build
