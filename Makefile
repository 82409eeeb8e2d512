# curmulti build and sign-off

PYTHON ?= python3
CONFIG := signoff/curmulti.toml

.PHONY: all build check-layout margins mc signoff sine-forms sizing test clean

all: signoff

build:
	$(PYTHON) -m curmulti.build build

check-layout: build
	$(PYTHON) -m curmulti.checks.built_cells build

margins: build
	$(PYTHON) -m curmulti.checks.margins build

# Monte Carlo of the ac and dc benches at tt_27. signoff sim exits non-zero when a stretch row
# misses, so its status is left to the page's script, which refuses a run that lacks a sample.
MC_SAMPLES ?= 500
MC_CORES ?= 2
MC_OUT := build/mc

mc: build
	-signoff sim $(CONFIG) ac dc --corner tt_27 --schematic --samples $(MC_SAMPLES) -j $(MC_CORES) --out $(MC_OUT)
	$(PYTHON) -m curmulti.measure.mc $(MC_OUT)/spec/values.csv --samples $(MC_SAMPLES) --out doc/mc.md

# The sine bench in its short and long form at three corners, compared through the same post. A row
# that misses makes signoff sim exit non-zero, so the comparison runs anyway and refuses a missing figure.
SINE_CORNERS := tt_27,ff_m40,ss_125
SINE_OUT := build/sine_forms

sine-forms: build
	-signoff sim $(CONFIG) sine --corner $(SINE_CORNERS) --schematic -j 2 --out $(SINE_OUT)/short
	-signoff sim $(CONFIG) sine --corner $(SINE_CORNERS) --schematic -j 2 -D sine_deck=sine_long --out $(SINE_OUT)/long
	$(PYTHON) -m curmulti.measure.sine_forms $(SINE_OUT)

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
