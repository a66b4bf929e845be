# ubod library: build, views and tests
PYTHON ?= python3
CELLS := ub_c2_1 ub_ac2p_1 ub_mutex2_1 ub_dc2_1 ub_dor2_1
SIGNOFF := signoff

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# Liberty corners: CI's three, and the cold ones of make corners
CORNERS := tt_1p20V_27C,ss_1p08V_125C,ff_1p32V_125C
COLD := tt_1p20V_m40C,ss_1p08V_m40C,ff_1p32V_m40C

KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BLOCK := block/ub_fifo4

.PHONY: all setup gds lef extract liberty verilog views test icarus block corners clean

all: setup gds lef extract liberty verilog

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

liberty: extract
	$(PYTHON) -m ubod.characterise liberty $(CELLS) --corners $(CORNERS) --out build/lib

verilog: liberty
	$(PYTHON) -m ubod.characterise verilog $(CELLS) --out build/verilog

# committed copies of the generated views
views: lef liberty verilog
	for cell in $(CELLS); do cp build/lef/$$cell.lef build/verilog/$$cell.v cells/$$cell/; done
	cp build/lib/ubod_*.lib lib/

test: setup icarus
	$(PYTHON) -m pytest -q tests

# the FIFO on the cells' Verilog models; the run must end with a PASS line
icarus:
	mkdir -p build/icarus
	iverilog -g2012 -gspecify -o build/icarus/ub_fifo4.vvp $(BLOCK)/tb_ub_fifo4.v $(BLOCK)/ub_fifo4.v \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/icarus/compile.txt
	vvp -n build/icarus/ub_fifo4.vvp > build/icarus/ub_fifo4.txt
	tail -1 build/icarus/ub_fifo4.txt
	tail -1 build/icarus/ub_fifo4.txt | grep -q '^PASS '

# place and route of the block in ORFS, with the results under build/block
# ORFS remakes its KLayout tech file only when the tech LEF changes, not when our LEF list does,
# and a stale one merges a newly added cell as an empty macro. So the file goes before every run.
block: gds
	rm -f build/block/objects/ihp-sg13g2/ub_fifo4/base/klayout.lyt
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/$(BLOCK)/config.mk WORK_HOME=$(CURDIR)/build/block

corners: all block
	$(PYTHON) -m ubod.characterise liberty $(CELLS) --corners $(COLD) --out build/lib
	$(SIGNOFF) run signoff/ubod_corners.toml

clean:
	rm -rf build
