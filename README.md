# ustile

ustile draws SKY130 analog layout primitives with klayout.db and builds blocks from them. Every device is drawn by the library's own code from the kit's layers and rules; no kit PCell or fixed cell is copied or instanced. Each primitive has a test cell with an xschem schematic, an ngspice testbench and a layout script, and every test cell is signed off after Magic extraction. The first block, a wide-input PMOS LDO (2.5 V from 2.8 to 5.5 V at 10 mA), is built only from these primitives.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout (`build/gds`), schematic netlist (`build/netlist`) and testbench deck (`build/bench`) from source, runs the geometric check of every test cell and drawn LDO block and the LDO's size check, then runs `signoff run` on every configuration in `signoff/` |
| `make test` | the same, with pytest; this is what CI (`.ci/run`) calls |
| `make sizes-check` | holds every device of the LDO's netlist (`build/netlist/ldo.spice`) to the device table of `cells/ldo/sizes.toml` with `python -m ustile.sizing.netlist`: model, W, L and finger count of each MOS, width and length of each resistor and the unit count of each capacitor; it ends with `SIZES PASS` or `SIZES FAIL` |
| `make geometry` | builds every layout and runs `python -m ustile.geometry CELL` on each test cell and each drawn LDO block: centroid, dummy count, ring closure and what each ring holds, and the pnp unit's place, read from the GDS alone |
| `make layouts` | draws the layout figures of the resistor, MIM and pnp datasheets and of the drawn LDO blocks (`doc/CELL_layout.png`) from the built GDS with `doc/plot_layout.py` |
| `make probes` | applies each `tests/cases/ldo_probe_*.patch` to a copy of the tree in `build/probes/`, runs its bench on the schematic with `signoff sim` and fails unless the row that the patch must break is missed; `make` and `make test` leave it out |
| `python -m ustile.sizing` | sizes the LDO from ngspice operating points and writes `cells/ldo/sizes.toml` and `doc/sizing.rst`; it writes nothing and exits 1 when a budget does not close (`make sizing` runs it) |
| `python -m ustile.loops` | runs the loop probes of the LDO's two local loops (pre-regulator and bandgap op amp) at every corner, temperature and input, and writes `doc/ldo_loops.rst` |
| `python -m ustile.startup_branch` | reads the LDO's start-up branch current (MINJECT's drain current) on the schematic, 1.1 ms after the input ramp of the `startup` deck and at the final operating point of the `dc` deck, at every corner and condition of their rows and over 30 mismatch samples at tt, 27 C and 3.3 V; the benches of `signoff/ldo.toml` read no device by name, because extraction renames the devices |
| `python3 benches/ldo_nodeset.py` | writes `benches/ldo_nodeset.spice`, the `.nodeset` of every LDO node from which the LDO benches start their operating points |

Only a run whose last line is `SIGNOFF PASS` is signed off. The geometric check is the project's own and ends each cell with `GEOMETRY PASS CELL` or `GEOMETRY FAIL CELL`; any FAIL fails `make`. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of what is not met or not built yet, which CI prints on every run.

## Tools and packages

| Tool or package | Source | Used for |
|---|---|---|
| `signoff` | on the machine (`/usr/local/bin/signoff`) | sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the specification rows |
| SKY130 (`sky130A` under `$PDK_ROOT`) | on the machine | layers, rules, models, xschem symbols |
| xschem, ngspice 45, Magic, netgen, KLayout | on the machine | schematics and netlists, simulation, extraction and checks |
| klayout (Python module) | PyPI | drawing the layouts and the datasheets' layout figures |
| pytest | PyPI | the unit tests |
| matplotlib | PyPI (extra `doc`) | the sizing report's gm/Id figure, drawn by `doc/plot_gm_id.py`, and the LDO's start-up, load-step and loop figures, drawn by `doc/plot_ldo.py` from signoff runs |
| make, rsync | Debian | the build and the lock copy |

`.ci/run` installs the Debian and PyPI packages that are missing, creates `$HOME/.xschem` (xschem needs it, and CI runs with an empty HOME) and fails when a machine tool is absent. Every package that the specification names is served.

## Layout

| Path | Contents |
|---|---|
| `ustile/kit.py` | layers, device models and rule values |
| `ustile/shapes.py`, `ustile/devices/`, `ustile/primitives/` | boxes and cut arrays, drawn devices, primitives |
| `ustile/route.py` | Manhattan wires (straight, L and U paths) and via stacks from li to met4 between named ports |
| `ustile/geometry/` | the geometric check of matched groups, dummies and guard rings |
| `ustile/sizing/` | the wide-range LDO paper's two-stage derivation, operating-point tables, mismatch coefficients and the LDO sizing |
| `ustile/loops/` | the loop probe (Tian's method) of the LDO's local loops, its margin reading and its hand models |
| `ustile/startup_branch.py` | the schematic run of the start-up branch current |
| `ustile/post/` | the scripts that signoff runs after the LDO's `loop` and `stress` benches: the phase margin of each load from the probe's files, and the largest terminal-pair voltage of every nfet_01v8 in the netlist from the run's raw file |
| `cells/NAME/` | one test cell: layout script, schematic, symbol, sizes and the geometric check's expectation |
| `cells/ldo/` | the LDO's schematic and one schematic and symbol a block; each drawn block has its layout script `NAME.py` and expectation `NAME.geometry.toml`, and `sizes.toml` holds the LDO's generated sizes |
| `benches/` | xschem testbenches of the test cells and of the LDO (`ldo_dc`, `ldo_dropout`, `ldo_line`, `ldo_iq`, `ldo_reference`, `ldo_loop`, `ldo_load_step`, `ldo_startup`, `ldo_stress`, `ldo_psrr`, `ldo_noise`), and the LDO's nodeset |
| `signoff/` | configurations, the locked limits and `pending` |
| `doc/` | datasheets of the primitives (`mirror.rst`, `pair.rst`, `guard_ring.rst`, `resistor_string.rst`, `mim_array.rst`, `pnp_array.rst`) with their layout figures, the geometric check, the LDO sizing report (`sizing.rst`, generated), the LDO's page (`ldo.rst`) and its local loops (`ldo_loops.rst`, generated), the design review, and `runs/` with the decks of figures quoted there |
| `tests/` | pytest; `cases/` holds the project's own inputs, `faults/` the planted patches |

The locked limits files under `signoff/` are byte-equal copies of the project's locked specification and are never edited here.
