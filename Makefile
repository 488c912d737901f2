PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
XSCHEM ?= xschem
SIGNOFF ?= signoff

CELLS := mirror_n5v mirror_p5v mirror_n1v8 pair_n5v pair_p5v pair_n1v8 ptap_ring nwell_ring \
	resistor_string mim_array pnp_array
BLOCKS := ldo
# blocks of the LDO that are drawn, each cells/ldo/NAME.py and cells/ldo/NAME.sch
DRAWN_BLOCKS := bias softstart
BENCHES := mirror_n5v mirror_p5v mirror_n1v8 pair_n5v pair_p5v pair_n1v8 \
	resistor_string mim_array pnp_array \
	ldo_dc ldo_dropout ldo_line ldo_iq ldo_reference \
	ldo_loop ldo_load_step ldo_startup ldo_stress ldo_psrr ldo_noise
CONFIGS := primitives ldo

GDS := $(CELLS:%=build/gds/%.gds)
BLOCK_GDS := $(DRAWN_BLOCKS:%=build/gds/%.gds)
BLOCK_NETLISTS := $(DRAWN_BLOCKS:%=build/netlist/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice) $(BLOCK_NETLISTS)
DECKS := $(BENCHES:%=build/bench/%.spice)

XSCHEM_BATCH = $(XSCHEM) -n -s -q -x --rcfile xschemrc

.PHONY: all views gds netlists benches signoff pytest geometry sizes-check sizing layouts probes test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views geometry sizes-check signoff

views: gds netlists benches

gds: $(GDS) $(BLOCK_GDS)
netlists: $(NETLISTS)
benches: $(DECKS)

build/gds/%.gds: cells/$$*/$$*.py $$(wildcard cells/$$*/sizes.toml) $(wildcard ustile/*.py ustile/*/*.py)
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/$*.py $@

$(BLOCK_GDS): build/gds/%.gds: cells/ldo/%.py cells/ldo/sizes.toml $(wildcard ustile/*.py ustile/*/*.py)
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# a block's schematic netlisted alone, as its own subcircuit
$(BLOCK_NETLISTS): build/netlist/%.spice: cells/ldo/%.sch cells/ldo/%.sym
	@mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set lvs_netlist 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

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
	@status=0; for cell in $(CELLS) $(DRAWN_BLOCKS); do \
		$(PYTHON) -m ustile.geometry $$cell || status=1; \
	done; exit $$status

sizes-check: build/netlist/ldo.spice
	$(PYTHON) -m ustile.sizing.netlist

sizing:
	$(PYTHON) -m ustile.sizing

LAYOUT_FIGURES := resistor_string mim_array pnp_array $(DRAWN_BLOCKS)

layouts: $(LAYOUT_FIGURES:%=build/gds/%.gds)
	$(PYTHON) doc/plot_layout.py $(LAYOUT_FIGURES)

# patch, bench and the row that the patch must break
PROBES := cc_tenth:loop:phase_margin pass_quarter_width:dropout:dropout
PROBE_DIR ?= build/probes

# a probe copies the tree without build/, so every view is rebuilt from the patched sources
probes:
	@status=0; for probe in $(PROBES); do \
		set -- $$(echo $$probe | tr : ' '); copy=$(PROBE_DIR)/$$1; \
		rm -rf $$copy && mkdir -p $$copy && rsync -a --exclude /build --exclude /.git ./ $$copy/ && \
		patch -d $$copy -p1 -s < tests/cases/ldo_probe_$$1.patch && \
		$(MAKE) -C $$copy -s build/netlist/ldo.spice benches && \
		(cd $$copy && $(SIGNOFF) sim signoff/ldo.toml $$2 --schematic --out build/signoff/probe) | tee $$copy/probe.log; \
		grep -q "^row $$3, missed" $$copy/probe.log && echo "PROBE $$1 CAUGHT by $$3" || \
			{ echo "PROBE $$1 NOT CAUGHT by $$3"; status=1; }; \
	done; exit $$status

test: views pytest geometry sizes-check signoff

clean:
	rm -rf build
