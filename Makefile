KIT ?= sky130
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
STILE := PYTHONPATH=$(CURDIR) $(PYTHON) -m stile_sizer
CORES ?= $(shell nproc)

SHELL := /bin/bash
export TIMEFORMAT = stage %R s wall, %U s user, %S s system

.PHONY: all venv netlists layouts views extracted drawn sizing mismatch reference-line crossings check-layout signoff check clean

all: sizing signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --editable '.[test]'
	touch $@

netlists: venv
	$(STILE) netlists --kit $(KIT)

layouts: venv
	$(STILE) layout --kit $(KIT)

views:
	time $(MAKE) --no-print-directory netlists layouts

extracted: views
	time signoff extract signoff/qsram.toml qsram9t

# the wiring and diffusions of the drawn cell, which the sizer reads; rewritten only after a resizing
drawn: extracted
	time $(STILE) drawn --kit $(KIT)

sizing: venv extracted
	time $(STILE) tables --kit sky130 --jobs $(CORES)
	time $(STILE) fit --kit sky130 --jobs $(CORES)
	time $(STILE) size --kit sky130 --check
	time $(STILE) solve --kit sky130
	time $(STILE) verify --kit sky130 --jobs $(CORES) --extracted build/extracted/qsram9t.spice
	time $(STILE) verify --kit sky130 --sizes tests/cases/qsram9t_ratio_held.sizes.json --jobs $(CORES)
	time $(STILE) pelgrom --kit sky130 --jobs $(CORES)
	time $(STILE) mismatch --kit sky130
	time $(MAKE) --no-print-directory mismatch

mismatch: venv
	time $(STILE) mismatch --kit sky130 --sizes tests/cases/qsram9t_mismatch.sizes.json --corner tt --acceptance

# REF's capacitance against RBL's of a 16-cell column, both from signoff's extraction
reference-line: views
	time signoff extract signoff/qsram.toml qsram9t sense_amp
	time $(STILE) reference-line --kit $(KIT) --jobs $(CORES)

# The amplifier's offset at four crossings of the specification's ranges, which CI does not run. Each
# crossing runs whatever the others give, and the target fails if any row missed.
CROSSINGS = ss:vdd=0.8:ss_0.8 ff_hot:vdd=0.8:ff_85_0.8 sf:temp=85:sf_85 fs:temp=85:fs_85

crossings: views
	status=0; for crossing in $(CROSSINGS); do \
	  IFS=: read corner at name <<< "$$crossing"; \
	  time signoff sim signoff/qsram.toml offset --corner $$corner --at $$at --out build/crossings/$$name \
	    -j $(CORES) || status=1; \
	done; exit $$status

check-layout: layouts
	$(STILE) check-layout build/gds/sense_amp.gds

signoff: views
	time $(STILE) check-layout build/gds/sense_amp.gds
	time signoff run signoff/qsram.toml

check: venv
	time PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -n $(CORES)
	$(MAKE) sizing
	$(MAKE) reference-line
	$(MAKE) signoff

clean:
	rm -rf build/netlists build/gds build/signoff build/tables build/runs
