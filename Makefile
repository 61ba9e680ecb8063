PYTHON ?= python3
VENV ?= .venv
SIZES ?= designs/threshold_detector/sizes.yaml
SPEC ?= specs/threshold_detector.yaml
CELL = threshold_detector
NEETRIP = $(VENV)/bin/neetrip

.PHONY: all views update-views tables equations size check test signoff clean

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

# every finger width of the cell and of the half-width input pair, made again when the characterisation changes
TABLES = build/tables/made

tables: $(TABLES)

$(TABLES): $(SPEC) neetrip/characterise.py neetrip/templates/characterise.sp.j2 | $(NEETRIP)
	$(NEETRIP) characterise $(SPEC) --finger-width 4,8,2,0.42,1,4.5,5,6,7.2
	touch $@

equations: $(TABLES)
	$(NEETRIP) equations vi $(SPEC) --sizes $(SIZES)
	$(NEETRIP) equations comparator $(SPEC) --sizes $(SIZES)
	$(NEETRIP) equations delay $(SPEC) --sizes $(SIZES)

# the tables, the views and the extraction of the start, then the search and its confirmations; the best candidate
# goes to build/size/sizes.yaml
size: $(TABLES) views
	signoff extract signoff/$(CELL).toml $(CELL)
	$(NEETRIP) size $(SPEC) --sizes $(SIZES)

# the comparator's impedance ratio and phase margin on the split-net benches at every corner
check: $(NEETRIP)
	$(NEETRIP) check comparator $(SPEC) --sizes $(SIZES)

test: $(NEETRIP)
	$(VENV)/bin/python -m pytest -q

signoff: views
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
