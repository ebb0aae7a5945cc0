PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAGE := scripts/stage

CELLS := rodup_c2_1 rodup_wc2_1

GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all layouts views test check clean
.DELETE_ON_ERROR:

all: layouts

layouts: $(GDS)

# Magic writes build/mag, build/gds and build/lef together
build/gds/%.gds: cells/%/layout.tcl layout/template.tcl layout/build.tcl
	@mkdir -p build/work/$*
	cd build/work/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/lef/$*.lef || { echo "no LEF written for $*"; exit 1; }

# Copy rebuilt LEF into lef/ for committing; signoff compares the two
views: layouts
	cp $(CELLS:%=build/lef/%.lef) lef/

test:
	tclsh tests/run.tcl

check:
	$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	$(STAGE) "layouts" sh -c 'rm -rf build && $(MAKE) --no-print-directory all'
	$(STAGE) "signoff" signoff run signoff/rodup.toml

clean:
	rm -rf build
