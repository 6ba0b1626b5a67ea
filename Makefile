PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(KIT)/libs.tech/klayout
CELLS := hbt_pair hbt_array ptap_ring nwell_ring nmos_mirror pmos_mirror nmos_diffpair pmos_diffpair rppd_string cmim_array
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAF := build/leaf/npn13G2_unit.gds
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RUNS := build/signoff-runs

# the netlist script reads the kit from the environment
export PDK_ROOT

# a recipe that fails leaves no half-made target behind
.DELETE_ON_ERROR:

.PHONY: all setup leaf gds netlists check matching margins sizing test signoff clean

all: setup leaf gds netlists check signoff

setup: $(BIN)/orach-tiles

$(BIN)/orach-tiles: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

leaf: $(LEAF)

# klayout can exit 0 without running the script, so the leaf is looked for as well
$(LEAF): src/orach_tiles/devices/npn_leaf.py
	@test -d $(KIT) || { echo "make: no IHP SG13G2 kit at $(KIT) (PDK_ROOT is $(PDK_ROOT))" >&2; exit 1; }
	mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $< -rd out=$@
	@test -s $@ || { echo "make: klayout wrote no leaf to $@ (KLAYOUT_PATH is $(KLAYOUT_PATH))" >&2; exit 1; }

gds: setup leaf
	$(BIN)/orach-tiles gds $(CELLS) --out build/gds

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	sh scripts/netlist.sh $*

test: setup leaf
	$(BIN)/python -m pytest -q

check: test matching margins sizing

matching: gds
	$(BIN)/orach-tiles check $(GDS)

margins: gds
	$(BIN)/orach-tiles margins $(GDS)

# the study builds cells to measure their area, so it needs the leaf
sizing: setup leaf
	$(BIN)/orach-tiles size ptat --check

# every configuration runs whole; then each verdict with the pending rows of its configuration, and a count of the rest
signoff: gds netlists
	@mkdir -p $(RUNS); status=0; \
	for config in $(CONFIGS); do \
	    run=$(RUNS)/$$(basename $$config .toml); rm -f $$run.failed; \
	    echo "signoff run $$config"; \
	    { signoff run $$config 2>&1 || echo $$? > $$run.failed; } | tee $$run.log; \
	    [ ! -e $$run.failed ] || status=1; \
	done; \
	echo "sign-off verdicts:"; names=; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); names="$$names $$name"; \
	    verdict=$$(tail -n 1 $(RUNS)/$$name.log); echo "$$config: $${verdict:-signoff run printed nothing}"; \
	    awk -v name=$$name '$$1 ~ "^(stretch:)?" name ":" { print "    " $$0 }' signoff/pending; \
	done; \
	awk -v names="$$names" 'BEGIN { split(names, run, " ") } \
	    /^[^#]/ && NF { key = $$1; sub(/^stretch:/, "", key); split(key, part, ":"); \
	        ran = 0; for (i in run) if (part[1] == run[i]) ran = 1; if (!ran) rest++ } \
	    END { print "signoff/pending: " rest + 0 " more rows, of configurations not run here and parts not built yet" }' \
	    signoff/pending; \
	exit $$status

clean:
	rm -rf build
