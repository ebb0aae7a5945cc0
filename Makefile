PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAGE := scripts/stage
PYTHON_EXE ?= /opt/eda/bin/python
KIT_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

CELLS := rodup_c2_1 rodup_wc2_1 rodup_ddc2_1 rodup_pchb_1 rodup_pchbt_1
# no logic: Liberty gives their area alone
TAP_FILL := rodup_tap_1 rodup_fill_1 rodup_fill_2 rodup_fill_4 rodup_fill_8

GDS := $(CELLS:%=build/gds/%.gds) $(TAP_FILL:%=build/gds/%.gds)
# rodup_ddpchb_1 is placed but not routed, so its drawing goes to a folder of
# its own and is no view of the library; drawing it runs its section and band
# checks
PLACEMENT := build/rodup_ddpchb_1_placement/gds/rodup_ddpchb_1.gds
LEF := $(CELLS:%=build/lef/%.lef) $(TAP_FILL:%=build/lef/%.lef)
BLOCK := ddjoin
CHAR_SOURCES := $(wildcard char/*.tcl spice/*.tcl) $(CELLS:%=cells/%/arcs.tcl) signoff/rodup.limits.toml

.PHONY: all layouts characterise block views test schematic-benches check seu-study clean
.DELETE_ON_ERROR:

all: layouts characterise block

layouts: $(GDS) $(PLACEMENT)

# Magic writes build/mag, build/gds and build/lef together
build/gds/%.gds: cells/%/layout.tcl layout/template.tcl layout/build.tcl
	@mkdir -p build/work/$*
	cd build/work/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/lef/$*.lef || { echo "no LEF written for $*"; exit 1; }

# the buffers share a drawing and take device widths from their schematics
build/gds/rodup_pchb_1.gds build/gds/rodup_pchbt_1.gds: cells/rodup_pchb_1/buffer.tcl
build/gds/rodup_pchb_1.gds: cells/rodup_pchb_1/rodup_pchb_1.spice
build/gds/rodup_pchbt_1.gds: cells/rodup_pchbt_1/rodup_pchbt_1.spice

$(PLACEMENT): cells/rodup_ddpchb_1/placement.tcl cells/rodup_ddpchb_1/ddbuffer.tcl cells/rodup_ddpchb_1/rodup_ddpchb_1.spice layout/template.tcl layout/build.tcl
	@mkdir -p build/work/rodup_ddpchb_1_placement
	cd build/work/rodup_ddpchb_1_placement && CELL=rodup_ddpchb_1 SCRIPT=placement.tcl magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }

# Liberty at every corner that names one, and the Verilog specify blocks
characterise: build/char/done

build/char/done: $(GDS) $(CHAR_SOURCES) $(foreach cell,$(CELLS) $(TAP_FILL),cells/$(cell)/$(cell).spice cells/$(cell)/$(cell).v)
	tclsh char/char.tcl $(CELLS) $(TAP_FILL)
	@touch $@

# OpenROAD places and routes the block, and KLayout streams its GDS from the
# cells' own layouts and draws it
block: $(foreach kind,odb def gds png rst,build/block/$(BLOCK).$(kind))

build/block/%.odb build/block/%.def: block/%.v block/flow.tcl block/block.tcl layout/template.tcl lef/rodup_site.lef lib/rodup_typ_1p20V_25C.lib $(GDS)
	@mkdir -p build/block
	BLOCK=$* openroad -exit -no_init block/flow.tcl > build/block/$*.log 2>&1 || { tail -n 20 build/block/$*.log; exit 1; }

build/block/%.gds: build/block/%.def block/merge.py
	$(PYTHON_EXE) block/merge.py $< $@ --map $(KLAYOUT_TECH)/sg13g2.map --lef $(KIT_TECH_LEF) lef/rodup_site.lef $(LEF) --cells $(GDS)

build/block/%.png: build/block/%.gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< $@ --layers $(KLAYOUT_TECH)/sg13g2.lyp

build/block/%.rst: build/block/%.def block/figures.tcl block/block.tcl
	tclsh block/figures.tcl $< build/lef lef/rodup_site.lef $@ "make block"

# Copy rebuilt views into the committed folders; signoff compares the two
views: all
	cp $(CELLS:%=build/lef/%.lef) $(TAP_FILL:%=build/lef/%.lef) lef/
	cp build/lib/*.lib lib/
	cp $(CELLS:%=build/verilog/%.v) $(TAP_FILL:%=build/verilog/%.v) verilog/
	cp build/block/$(BLOCK).rst doc/block_figures.rst

test:
	tclsh tests/run.tcl

# Critical charge of the unhardened rodup_c2_1 by bisection, outside CI
seu-study: $(GDS)
	signoff extract signoff/rodup.toml rodup_c2_1
	tclsh seu/strike.tcl study seu/lists/c2_study.txt doc/seu_study.rst

# Benches of cells that have no routed layout yet stand in
# signoff/schematic.toml and run on the schematic through signoff sim, which
# fails when a row is missed; signoff run holds those rows open
SCHEMATIC_BENCHES := seu_ddpchb

schematic-benches:
	for bench in $(SCHEMATIC_BENCHES); do signoff sim signoff/schematic.toml $$bench --schematic || exit 1; done

# Some unit tests check figures against the extracted netlists, so the build
# comes first.
check:
	$(STAGE) "layouts" sh -c 'rm -rf build && $(MAKE) --no-print-directory layouts'
	$(STAGE) "characterisation" $(MAKE) --no-print-directory characterise
	$(STAGE) "block" $(MAKE) --no-print-directory block
	$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	$(STAGE) "schematic benches" $(MAKE) --no-print-directory schematic-benches
	$(STAGE) "signoff" signoff run signoff/rodup.toml

clean:
	rm -rf build
