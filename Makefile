PYTHON ?= python3
VENV := .venv
IPMOR := $(VENV)/bin/python -m ipmor
CORNER ?= ss_100C_1v40
NET ?= bus4
JOBS ?= $(shell nproc)
RC := max

.PHONY: setup draw extract corner study test clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/nets/$(NET).def: nets/$(NET).toml ipmor/layout.py tcl/draw.tcl | setup
	$(IPMOR) draw $(NET)

build/nets/$(NET)/$(RC).spef: build/nets/$(NET).def ipmor/extract.py tcl/extract.tcl
	$(IPMOR) extract $(NET) --corner $(CORNER)

build/corners/$(CORNER).json: build/nets/$(NET)/$(RC).spef ipmor/liberty.py
	$(IPMOR) corner $(CORNER) --net $(NET) -j $(JOBS)

draw: build/nets/$(NET).def
extract: build/nets/$(NET)/$(RC).spef
corner: build/corners/$(CORNER).json

study: corner
	$(IPMOR) study $(NET) --corner $(CORNER) --method prima -j $(JOBS)

test: corner
	$(VENV)/bin/python -m pytest -q
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/ipmor.toml

clean:
	rm -rf build
