# rotor-trim

rotor-trim sizes and compiles a MOS-only current-controlled conveyor transconductance
amplifier (CCCTA) on SKY130 for use as a current-sensor front end. The current to be
sensed enters the low-impedance X terminal, is conveyed to Z, and the Z voltage is turned
into two output currents by a tunable transconductance. Rx and gm are set by two bias
currents, IA and IB, which come from binary-weighted trim mirror arrays so that the spread
of the process can be trimmed out. The block is built from nfet_01v8 and pfet_01v8 devices
on one 1.8 V supply. Its structure and design equations follow "Simple BiCMOS CCCTA Design
and Resistorless Analog Function Realization" (Section 3, eq. (1) to (8)), and the block
definition follows "New Modern Circuit Block CCTA and Some Its Applications" (Section 2).
Today the tool compiles the two trim arrays. The CCCTA cell itself is not built yet.

## Getting started

You build everything from the project root with two commands:

```
make
make test
```

`make` builds the netlist, GDS and LEF of every cell of the default design
(specs/cccta.toml) into build/. `make test` builds the same views, runs the unit tests
with pytest, checks the tap rings and dummies of every built GDS, and runs the sign-off.
It then prints the open items and fails when the sign-off fails.

Both commands first make a Python virtual environment in .venv with numpy, scipy,
klayout, matplotlib and pytest from PyPI. This is done once, and later runs reuse it. To
start afresh, delete .venv. Note that the package is never installed into .venv, because
the sign-off plants faults in a copy of the project and points PYTHONPATH at the copy's
sources. The Makefile therefore runs the tool with `PYTHONPATH=src`.

| target | what it does |
|---|---|
| `all` (default) | builds every netlist, GDS and LEF into build/ |
| `test` | `all`, pytest, the layout check and `signoff run`, then prints signoff/pending |
| `signoff` | `signoff run signoff/cccta.toml` alone, on what is already built |
| `views` | copies the built netlists and LEF into netlists/ and lef/ |
| `venv` | makes .venv |
| `clean` | removes build/ and the Python caches |

## Tools on the machine

You need the following tools on the machine. The Python packages are installed by the
Makefile, but these are not.

| tool | used for |
|---|---|
| ngspice 45 | testbenches and the trim direction test |
| Magic | DRC with the full rules, extraction for LVS and parasitics |
| Netgen | LVS |
| KLayout | the kit's DRC deck |
| the PDK at $PDK_ROOT, with sky130A | models, rules and decks |
| `signoff` | the sign-off run |

Python 3.11 or later is needed. The Makefile takes the pyenv interpreter by its full path
when it exists and falls back to /usr/bin/python3, which needs Debian's python3-venv.

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS means that the
design is signed off. SIGNOFF OPEN means that every failing item is listed as open in
signoff/pending, so the run exits 0 but the design is not signed off.

## Compiling an array

You can compile one array by naming it:

```
rotor-trim compile trim_ia_b3
```

The `rotor-trim` command exists once you have installed the package into an environment
of your own (`pip install -e .`). Without an install, the same command is run as a module
from the project root:

```
PYTHONPATH=src .venv/bin/python -m rotor_trim compile trim_ia_b3
```

With no cell named, every cell is compiled. The default specification is
specs/cccta.toml (`--spec`) and the output folder is build (`--out`).

| cell | units | trim |
|---|---|---|
| trim_ia_b1 to trim_ia_b5 | nfet_01v8 in a p-tap ring | IA, 1 to 5 bits |
| trim_ib_b1 to trim_ib_b5 | pfet_01v8 in an n-well with an n-tap ring | IB, 1 to 5 bits |

The built views are placed as follows.

| view | path |
|---|---|
| SPICE netlist | build/netlists/CELL.spice |
| GDS | build/gds/CELL.gds |
| LEF | build/lef/CELL.lef |

The netlists and LEF are small and are committed in netlists/ and lef/. The sign-off
compares them with the built ones, so you must run `make views` after any change that
alters them. GDS files are never committed.

## Repository layout

| path | contents |
|---|---|
| src/rotor_trim/ | the package: circuit data, placement, netlist writer and command line |
| src/rotor_trim/layout/ | unit devices, tiler and LEF writer for sky130 |
| src/rotor_trim/layout_check.py | tap rings and dummies in the GDS |
| specs/cccta.toml | the targets, which are also the default design |
| signoff/cccta.toml | the cells, benches, faults and committed views for `signoff run` |
| signoff/cccta.limits.toml | the locked specification (corners and rows), never edited |
| signoff/pending | every open item |
| netlists/, lef/ | committed small views |
| tests/ | pytest tests, with tests/cases (inputs written here), tests/fixtures and tests/faults (deliberate test bugs as patches) |
| doc/ | design.md, design_review.rst, and studies/ with their decks and scripts |
| .ci/run | the CI script, which calls `make test` |

## Open items

signoff/pending lists every open item, one row a line with its key and reason. A row
`cccta:CHECK:ITEM` is a sign-off item that fails today, such as a specification row whose
testbench does not exist yet. A row `unbuilt:KIND:NAME` is a part of the design that is not
built yet, and rows of later releases are included. A row under which nothing fails any
longer must be removed.
