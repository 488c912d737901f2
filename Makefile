PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
XSCHEM ?= xschem
SIGNOFF ?= signoff

CELLS := mirror_n5v mirror_p5v mirror_n1v8
BENCHES := mirror_n5v mirror_p5v mirror_n1v8
CONFIGS := primitives ldo

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)

XSCHEM_BATCH = $(XSCHEM) -n -s -q -x --rcfile xschemrc

.PHONY: all views gds netlists benches signoff pytest test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views signoff

views: gds netlists benches

gds: $(GDS)
netlists: $(NETLISTS)
benches: $(DECKS)

build/gds/%.gds: cells/$$*/$$*.py $$(wildcard cells/$$*/sizes.toml) $(wildcard ustile/*.py ustile/*/*.py)
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/$*.py $@

build/netlist/%.spice: cells/$$*/$$*.sch
	@mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set lvs_netlist 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

build/bench/%.spice: benches/%.sch $(wildcard cells/*/*.sym)
	@mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

signoff: views
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/ldo.toml

pytest:
	$(PYTHON) -m pytest -q tests

test: views pytest signoff

clean:
	rm -rf build
