PYTHON ?= python3
VENV := .venv
IPMOR := $(VENV)/bin/python -m ipmor
CORNER ?= ss_100C_1v40
NET ?= bus4
METHOD ?= prima
NETS := bus4 mesh6
# a study of a net outside NETS chooses the corner's time step with that net among the others
CORNER_NETS := $(sort $(NETS) $(NET))
LARGE := mesh_large
JOBS ?= $(shell nproc)
RC := max

.PHONY: setup draw extract corner reference study compare drivers bench test clean FORCE

# the DEF and SPEF are read again by later stages, so make keeps them
.SECONDARY:

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/nets/%.def: nets/%.toml ipmor/layout.py tcl/draw.tcl | setup
	$(IPMOR) draw $*

build/nets/%/$(RC).spef: build/nets/%.def ipmor/extract.py tcl/extract.tcl
	$(IPMOR) extract $* --corner $(CORNER)

build/nets/%/$(RC).spice: build/nets/%/$(RC).spef ipmor/reference.py
	$(IPMOR) reference $* --corner $(CORNER)

# the time step is chosen on every net of the study, and again when that list of nets changes
build/corners/$(CORNER).json: $(CORNER_NETS:%=build/nets/%/$(RC).spef) build/corners/$(CORNER).nets \
		ipmor/liberty.py ipmor/header.py ipmor/step.py ipmor/stimuli.py ipmor/arcs.py decks/arc.sp
	$(IPMOR) corner $(CORNER) $(CORNER_NETS:%=--net %) -j $(JOBS)

# rewritten only when the list differs, so an unchanged list leaves the corner file as it is
build/corners/$(CORNER).nets: FORCE
	@mkdir -p $(@D)
	@echo '$(CORNER_NETS)' | cmp -s - $@ || echo '$(CORNER_NETS)' > $@

FORCE:

draw: $(NETS:%=build/nets/%.def) $(LARGE:%=build/nets/%.def)
extract: $(NETS:%=build/nets/%/$(RC).spef) $(LARGE:%=build/nets/%/$(RC).spef)
reference: $(NETS:%=build/nets/%/$(RC).spice)
corner: build/corners/$(CORNER).json

# a stage builds only the nets that it reads
study: corner build/nets/$(NET)/$(RC).spef
	$(IPMOR) study $(NET) --corner $(CORNER) --method $(METHOD) -j $(JOBS)

nets/$(LARGE).toml: nets/$(LARGE).py
	$(PYTHON) $<

compare: corner build/nets/$(LARGE)/$(RC).spef
	$(IPMOR) compare $(LARGE) --corner $(CORNER) -j $(JOBS)

drivers: corner $(NETS:%=build/nets/%/$(RC).spef)
	$(IPMOR) drivers $(CORNER) -j $(JOBS)

bench: corner $(NETS:%=build/nets/%/$(RC).spef)
	$(IPMOR) bench bus --corner $(CORNER) -j $(JOBS)
	$(IPMOR) bench mesh --corner $(CORNER) -j $(JOBS)

test: corner extract
	$(VENV)/bin/python -m pytest -q
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/ipmor.toml

clean:
	rm -rf build
