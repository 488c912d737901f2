PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
XSCHEM ?= xschem
SIGNOFF ?= signoff

CELLS := mirror_n5v mirror_p5v mirror_n1v8 pair_n5v pair_p5v pair_n1v8 ptap_ring nwell_ring \
	resistor_string mim_array pnp_array
BLOCKS := ldo
BENCHES := mirror_n5v mirror_p5v mirror_n1v8 pair_n5v pair_p5v pair_n1v8 \
	resistor_string mim_array pnp_array \
	ldo_dc ldo_dropout ldo_line ldo_iq ldo_reference \
	ldo_loop ldo_load_step ldo_startup ldo_stress ldo_psrr ldo_noise
CONFIGS := primitives ldo

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)

XSCHEM_BATCH = $(XSCHEM) -n -s -q -x --rcfile xschemrc

.PHONY: all views gds netlists benches signoff pytest geometry sizes-check sizing layouts test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views geometry sizes-check signoff

views: gds netlists benches

gds: $(GDS)
netlists: $(NETLISTS)
benches: $(DECKS)

build/gds/%.gds: cells/$$*/$$*.py $$(wildcard cells/$$*/sizes.toml) $(wildcard ustile/*.py ustile/*/*.py)
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/$*.py $@

build/netlist/%.spice: cells/$$*/$$*.sch $$(wildcard cells/$$*/*.sch cells/$$*/*.sym)
	@mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set lvs_netlist 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

build/bench/%.spice: benches/%.sch $(wildcard cells/*/*.sym cells/ldo/*.sch)
	@mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

signoff: views
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/ldo.toml

pytest:
	$(PYTHON) -m pytest -q tests

geometry: gds
	@status=0; for cell in $(CELLS); do \
		$(PYTHON) -m ustile.geometry $$cell || status=1; \
	done; exit $$status

sizes-check: build/netlist/ldo.spice
	$(PYTHON) -m ustile.sizing.netlist

sizing:
	$(PYTHON) -m ustile.sizing

LAYOUT_FIGURES := resistor_string mim_array pnp_array

layouts: $(LAYOUT_FIGURES:%=build/gds/%.gds)
	$(PYTHON) doc/plot_layout.py $(LAYOUT_FIGURES)

test: views pytest geometry sizes-check signoff

clean:
	rm -rf build
