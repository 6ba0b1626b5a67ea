PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := hbt_pair ptap_ring nwell_ring
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAF := build/leaf/npn13G2_unit.gds
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup leaf gds netlists check matching test signoff clean

all: setup leaf gds netlists check signoff

setup: $(BIN)/orach-tiles

$(BIN)/orach-tiles: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

leaf: $(LEAF)

$(LEAF): src/orach_tiles/devices/npn_leaf.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $< -rd out=$@
	test -s $@

gds: setup leaf
	$(BIN)/orach-tiles gds $(CELLS) --out build/gds

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	sh scripts/netlist.sh $*

test: setup leaf
	$(BIN)/python -m pytest -q

check: test matching

matching: gds
	$(BIN)/orach-tiles check $(filter-out build/gds/nwell_ring.gds,$(GDS))

signoff: gds netlists
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
