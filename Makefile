PYTHON ?= python3
VENV ?= .venv
SIZES ?= designs/threshold_detector/sizes.yaml
SPEC ?= specs/threshold_detector.yaml
CELL = threshold_detector
NEETRIP = $(VENV)/bin/neetrip

.PHONY: all views update-views tables equations test signoff clean

all: views

$(NEETRIP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

views: $(NEETRIP)
	$(NEETRIP) views $(SIZES)
	$(NEETRIP) benches $(SPEC)

# the committed views are copies of the built ones, and the sign-off's rebuilt check holds them equal
update-views: views
	cp build/views/$(CELL).spice build/views/$(CELL).tcl build/views/$(CELL).lef designs/$(CELL)/
	cp build/benches/detector.sp build/benches/offset.sp benches/

# the V-I tails use 8 um fingers and every other V-I and comparator device 4 um
tables: $(NEETRIP)
	$(NEETRIP) characterise $(SPEC) --finger-width 4,8

equations: tables
	$(NEETRIP) equations vi $(SPEC) --sizes $(SIZES)

test: $(NEETRIP)
	$(VENV)/bin/python -m pytest -q

signoff: views
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
