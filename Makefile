# wadota-tiles
#   make        installs what is missing, builds every layout and netlist, runs every signoff run
#   make test   installs what is missing, runs the tests
#   make sizing runs the sizing study (sizing/dota_nv.sizes, doc/sizing.md)

MAGIC   = magic -dnull -noconsole -rcfile tiles/magicrc
TCLSH   = tclsh
SWEEPS  = sweeps/pair.tcl sweeps/ring.tcl sweeps/array.tcl sweeps/mirror.tcl
CONFIGS = signoff/tiles.toml signoff/dota.toml

.PHONY: all install tiles benches check check-rings check-ring-nets check-centroid test signoff sizing clean

all: install tiles benches check signoff

install:
	bash scripts/install.sh

# Every sweep cell: build/tiles/CELL.mag, .gds and .spice
tiles:
	mkdir -p build
	SWEEPS="$(SWEEPS)" $(MAGIC) sweeps/build.tcl > build/tiles.log 2>&1 || { cat build/tiles.log; exit 1; }
	@grep -c "^tiles: wrote" build/tiles.log | sed 's/^/tiles: cells written: /'

# Bench decks written from the sweeps
benches:
	$(TCLSH) benches/pair_deck.tcl
	$(TCLSH) benches/mirror_deck.tcl

# The project's own layout rules
check: check-rings check-ring-nets check-centroid

check-rings:
	$(TCLSH) rules/check_rings.tcl $(wildcard build/tiles/pair_*.mag build/tiles/mirror_*.mag build/tiles/array_*.mag build/tiles/ring_*.mag)

check-ring-nets:
	mkdir -p build
	RING_LAYOUTS="$(wildcard build/tiles/bare_*.mag)" $(MAGIC) rules/check_ring_nets.tcl 2>&1 | grep "^ring-nets:" | tee build/ring-nets.log
	@tail -1 build/ring-nets.log | grep -q ", 0 failed$$"

check-centroid:
	mkdir -p build
	CENTROID_LAYOUTS="$(wildcard build/tiles/array_*.mag build/tiles/mirror_*.mag)" $(MAGIC) rules/check_centroid.tcl 2>&1 | grep "^check-centroid:" | tee build/centroid.log
	@tail -1 build/centroid.log | grep -q ", 0 failed$$"

# The sizing study: ngspice runs in build/sizing/runs, SIZING_JOBS at a time
SIZING_JOBS ?= 2
sizing: install
	SIZING_JOBS=$(SIZING_JOBS) $(TCLSH) sizing/study.tcl

test: install tiles benches
	$(TCLSH) tests/run.tcl

signoff: tiles benches
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
