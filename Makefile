# ubod library: build, views and tests
PYTHON ?= python3
CELLS := ub_c2_1
SIGNOFF := signoff

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all setup gds lef extract views test corners clean

all: setup gds lef extract

# tools the build and tests read besides the kit and signoff
setup: build/setup.stamp
build/setup.stamp: pyproject.toml
	command -v pdftotext >/dev/null || (apt-get update -qq && apt-get install -y -qq poppler-utils)
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

gds: setup
	$(PYTHON) -m ubod.build gds $(CELLS)

lef: gds
	$(PYTHON) -m ubod.build lef $(CELLS) --lef-dir build/lef

extract: gds lef
	$(SIGNOFF) extract signoff/ubod.toml $(CELLS)

# committed copies of the generated views
views: lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

test: setup
	$(PYTHON) -m pytest -q tests

corners: all
	$(SIGNOFF) run signoff/ubod_corners.toml

clean:
	rm -rf build
