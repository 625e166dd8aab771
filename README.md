# KALDO

KALDO (Kit-Aware LDO Optimiser) sizes, draws and signs off `ldo12`, a capless
1.2 V low-dropout regulator on IHP SG13G2 for sensor chips that power up,
convert and sleep. The block holds its own bandgap reference, a two-stage
error amplifier, an sg13_hv_pmos pass device, a divider and its cap_cmim
capacitors. KALDO is a Rust program that writes the netlist, the GDS and the
LEF of each cell from one sizing record, through the kit's SG13_dev PCells.

## 1 Use

On a fresh machine, two commands do the work.

| Command     | What it does |
|-------------|--------------|
| `make`      | builds `kaldo` and the gm/ID and npn13G2 tables, sizes `ldo12` into designs/ldo12.toml and prints the predictions, and writes every netlist, layout and abstract from source into build/ |
| `make test` | runs the tests of the tool and of the project's own checks |

The other targets are listed below.

| Target                      | What it does |
|-----------------------------|--------------|
| `make tables`               | sweeps the kit's devices at tt, ss and ff into build/gmid ("gm/ID and npn13G2 tables") |
| `make size`                 | sizes `ldo12` from the design targets into designs/ldo12.toml and prints the predictions ("ldo12 equation sizer") |
| `make signoff`              | runs `signoff run signoff/ldo12.toml` on what `make` built |
| `make predictions`          | runs each prediction's bench at its corner and condition on the schematic and rewrites the predictions' section of signoff/pending ("ldo12 equation sizer", section 4) |
| `make guard-ring`           | runs the project's guard-ring rule on the bandgap core and on the bandgap |
| `make cases-gmid`           | writes the small tables of tests/cases/gmid again |
| `make bench-tables`         | times the table build against one ngspice process for each device length |
| `make study-low-current`    | repeats the low-current study of the "bgr_core" notes |
| `make study-ratio`          | repeats the R1/R0 study of the "bgr_core" notes, every 5 °C from −40 °C to 125 °C |
| `make second-figures`       | compares VREF and its temperature coefficient on the bandgap's schematic with hand figures from the ratio study ("bandgap", section 7.3) |
| `make study-kit`            | runs the rppd and MOS pair figures that the sizer's kit values are compared with |
| `make study-startup-offset` | starts the bandgap from EN low with a bench current that stands for a 3σ amplifier offset either way, at tt, ss, ff and ss at −40 °C ("bandgap", section 7.2) |
| `make mc`                   | runs the Monte Carlo rows with 100 samples, outside CI |

`bash .ci/run` is the continuous-integration job: it installs what it uses,
builds, tests, signs off and prints signoff/pending.

## 2 Status

The equation sizer sizes every stage of `ldo12` from the tables and writes
the sizing record, and `make test` fails when the committed record differs
from the one just written ("ldo12 equation sizer").

`kaldo generate` writes the whole regulator as a hierarchical netlist,
build/spice/ldo12.spice, one subcircuit for each cell of src/cells. The ten
benches run on that schematic in signoff, because only the bandgap core,
`bgr_core`, and the bandgap around it, `bandgap`, are drawn. Both pass DRC,
LVS, extraction and the LEF check. The core's own rows hold at tt, ss and
ff on its extracted netlist, and so do the bandgap's binding rows but its
supply current, which reaches 14.07 µA at ff against 12 µA ("bandgap",
section 7.1). Its two rows of a VIN ramp with EN tied to VIN are met. Every row, cell, fault and variant not built or not met stands on
signoff/pending ("ldo12 schematic", "ldo12 design review").

The gm/ID and npn13G2 tables, the sizer's first input, are built at every
corner, one ngspice process a corner with one circuit for each model
library. One process for each device length took 2.46 times as long over
the same points, in one run of `make bench-tables` on the 8-core
development machine ("gm/ID and npn13G2 tables", section 6).

## 3 Requirements

The tools below are on the project's machines and are not installed by
`.ci/run`. The script stops with a message naming any that is missing.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing stands on signoff/pending |
| ngspice 45 | simulation, one process a run with OMP_NUM_THREADS=1 |
| KLayout 0.30 | the SG13_dev PCells, run as `klayout -zz` |
| Magic and Netgen | extraction and LVS inside signoff |
| Rust and cargo | the `kaldo` tool |
| IHP SG13G2 0.3.0 | the kit, under `$PDK_ROOT/ihp-sg13g2` |
| `$PYTHON_EXE` | a Python with the `klayout` module, for rules/guard_ring.py |

The crates are pinned in Cargo.toml. gds21 and lef21 are pinned at 0.2.0,
their newest releases that are not pre-releases.

## 4 Layout of the repository

| Path | Contents |
|------|----------|
| src/record.rs | sizing record and grid-checked sizes |
| src/sizing | design targets, kit values, stage equations, predictions and the record writer |
| src/predictions.rs | predictions file, reader of signoff sim output, comparison with ngspice |
| src/devices.rs | device types shared by the netlist and the layout |
| src/cells | each drawn cell's device list, count rules, placement and routing |
| src/netlist.rs | SPICE writer |
| src/layout | PCell bridge, rules, geometry, rows of units, channel routing, guard ring, GDS and LEF writers |
| src/spice | ngspice runner and result reader |
| src/gmid | sweep deck, table files, interpolated lookups |
| src/limits.rs | corners of the locked limits |
| klayout/pcells.py | SG13_dev PCell instances and their terminal shapes |
| rules/guard_ring.py | the project's guard-ring rule |
| benches | ngspice decks in the signoff form |
| studies | ngspice decks run outside sign-off, whose figures the notes quote |
| designs | design targets and the sizing record that `kaldo size` writes from them |
| signoff | configuration, copy of the locked limits, pending list |
| lef | committed abstracts, compared with the rebuilt ones by signoff |
| doc | design review table, cell notes of bgr_core, bandgap and the ldo12 schematic, table notes and sizer notes |
| tests/cases, tests/fixtures, tests/faults | own test inputs, outside inputs, planted faults |
