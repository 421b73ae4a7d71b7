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
Today the tool sizes the block from its targets, compiles the two trim arrays and writes
the block's netlist, which its op and cal benches measure against the specification. The
layout of the CCCTA is not drawn yet.

## Getting started

You build everything from the project root with two commands:

```
make
make test
```

`make` builds the netlist, GDS and LEF of every cell of the default design
(specs/cccta.toml) into build/, with the deck of the dac bench. `make test` builds the same views and the gm/ID tables,
runs the unit tests with pytest, checks the placement, dummies, tap rings and implant enclosure of every
built GDS, and runs the sign-off. It then prints the open items and fails when the
sign-off fails. `make test` needs PDK_ROOT to name the folder that holds sky130A.

Both commands first make a Python virtual environment in .venv with klayout, numpy,
pytest and matplotlib from PyPI. This is done once, and later runs reuse it until the
package list in the Makefile changes. To start afresh, delete .venv. Note that the package is never installed into .venv, because
the sign-off plants faults in a copy of the project and points PYTHONPATH at the copy's
sources. The Makefile therefore runs the tool with `PYTHONPATH=src`.

| target | what it does |
|---|---|
| `all` (default) | sizes the design when it is out of date, then builds every array's netlist, GDS and LEF, the block netlist build/netlists/cccta.spice and the dac bench deck into build/ |
| `gmid` | rebuilds the gm/ID tables in build/gmid whose deck, generator or kit files changed, with `JOBS=` ngspice processes at a time when given |
| `headroom` | writes doc/studies/headroom.md from the gm/ID tables |
| `gmid-plots` | writes the plots of doc/studies/gmid.md from the gm/ID tables |
| `size` | sizes the CCCTA from specs/cccta.toml, or the file given with `SPEC=`, and the gm/ID tables into build/design.toml, with the compensation chosen on ngspice loop-gain runs (about 2.5 min on 8 cores) |
| `check-prediction` | `size` with the same `SPEC=`, then holds the predictions to ngspice at tt 27 C: Rx, gm, branch and standing currents, loop margins, iz/ix and 40 mismatch samples |
| `check-block` | `all`, then holds the block netlist, with its real bias mirrors, arrays and trim inputs, to the same predictions at tt 27 C: every group's current and the supply within 3 %, Rx and gm within 10 % |
| `test` | `all`, `gmid`, `check-prediction`, `check-block`, pytest, the layout check and `signoff run`, then prints signoff/pending |
| `signoff` | `signoff run signoff/cccta.toml` alone, on what is already built |
| `mc` | `all`, then the z offset, standing currents and supply current over 400 mismatch samples at every corner into doc/studies/mc.md (outside CI) |
| `views` | copies the built netlists (the arrays and cccta), LEF and dac bench deck into netlists/, lef/ and benches/ |
| `venv` | makes .venv |
| `clean` | removes build/ and the Python caches |

## Tools on the machine

You need the following tools on the machine. The Python packages are installed by the
Makefile, but these are not.

| tool | used for |
|---|---|
| ngspice 45 | gm/ID tables, testbenches and the trim direction test |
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
of your own. The package itself needs klayout and numpy. The tests also need pytest and
matplotlib, because they run the plot script of the gm/ID study, and the studies in
doc/studies need pytest and matplotlib, so these come as the extras `test` and `study`. Install from the project root with one of the following:

```
pip install -e .
pip install -e ".[test]"
pip install -e ".[test,study]"
```

Without an install, the same command is run as a module from the project root:

```
PYTHONPATH=src .venv/bin/python -m rotor_trim compile trim_ia_b3
```

With no cell named, every cell is compiled. The views are written to build/ in the folder
where you run the command, or to the folder given with `--out`. An unknown cell stops the
command with exit status 2, and the message lists the cells that you can name.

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

### The specification

You give the specification with `--spec`. Without it, the command reads specs/cccta.toml
of the project whose src/ holds the package, so an editable install or `PYTHONPATH=src`
compiles the default design from any folder. An install that is not editable has no such
file, and the command then stops with "no default specification" until you give one with
`--spec`.

Every value of the specification is checked before any file is written, and the output
folder is not made when a value is refused. A refused specification stops the command
with exit status 2 and a message that names the table and key, for example:

```
rotor-trim: [trim_ia] mirror_w = 0.5 um is below 0.8 um, the least diffusion that holds the unit's source and drain stubs
```

A specification holds the three tables below and nothing else. Every length is in um and
must lie on the 5 nm grid.

| table | key | accepted values |
|---|---|---|
| [target] | rx_kohm, gm_ma_v | positive numbers |
| [target] | source_cap_pf | a positive number (default 2) |
| [target] | vdd | 1.8, the only supply |
| [target] | ref | 0.5 to 1.3 V |
| [target] | bits | a whole number from 1 to 5 |
| [target] | ibias_ua | the reference current sourced into the IBIAS pin, 0.25 to 10 uA (default 1.0) |
| [trim_ia] | polarity | "n" |
| [trim_ib] | polarity | "p" |
| [trim_ia], [trim_ib] | reference_units | an even whole number from 2 to 64 (default 4), read by the sizing |
| [trim_ia], [trim_ib] | mirror_w, switch_w | equal, from 0.8 to 100 um |
| [trim_ia], [trim_ib] | mirror_l, switch_l | 0.15 to 100 um |
| [trim_ib] | inverter_nfet_w, inverter_pfet_w | 0.42 to 100 um (defaults 0.42 and 0.84) |
| [trim_ib] | inverter_l | 0.15 to 100 um in steps of 10 nm (default 0.15) |

Every key of [target] except source_cap_pf and ibias_ua must be given, and so must the
polarity and the four unit sizes of each array table. The base, the LSB and the pin voltage
of each array are set by the sizing, so a specification that still holds base_fraction,
unit_current_ua or output_v is refused with a message that the design holds them. The least unit width of 0.8 um is set by the unit drawing, which needs
room for the source and drain contact stubs and the met1 space between them. The inverter
gate is centred on its column, so its length is a multiple of 10 nm. The compiler builds
the arrays of 1 to 5 bits whatever [target] bits holds, but the design must be sized for
that width.

### The design

The compile takes the base and the reference-unit count of each array from the sized design,
tables [trim.ia] and [trim.ib] of build/design.toml (keys bits, base and reference_units),
which `make size` writes. You name another design with `--design`. The arrays of the width
that the design was sized for get its base. The narrower arrays, which the library still
holds, scale it by 2^bits/32 for a 5-bit design and round it to an even count of at least 2,
so a base of 16 gives 2, 2, 4, 8 and 16 units for 1 to 5 bits. A missing design file, a
design without [trim.ia] or [trim.ib] or one of their three keys, an odd base, and a design
sized for other bits than [target] bits are refused with exit status 2. Each netlist names
both the specification and the design in its first line.

## gm/ID tables

The sizing reads gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff and at -40, 27
and 125 C, 18 in all. You build them with `make gmid`, which runs
`rotor-trim gmid --out build/gmid`. Each table is swept by one ngspice process with one
thread, and as many processes run at once as the command may use cores. `--jobs` sets
another count, which you give to make as `make gmid JOBS=4`. A table is rebuilt only when
its deck, the generator or one of the kit's model files that its corner reads has changed,
so a second `make gmid` builds nothing and prints "up to date" for every table. `--force` rebuilds them all.

`rotor-trim headroom --tables build/gmid` prints VGS and VDsat at the corners that bound
the headroom, which `make headroom` writes to doc/studies/headroom.md. The grid, the
lookup and the plots are described in the study "gm/ID tables of nfet_01v8 and pfet_01v8".

## Sizing

`make size` runs `rotor-trim size --spec specs/cccta.toml --out build/design.toml`, and
`make size SPEC=specs/other.toml` sizes another specification. make treats build/design.toml
as a file that depends on the specification, on the sizing's sources and on the gm/ID
tables, so `make size` and `make all` size only when one of them changed. `make size` checks
the tables with the gmid tool first, and `make all` does so only when build/gmid.list, the
list of the tables that make depends on, is missing. A run of the tool that rebuilds no table
leaves that list as it was, so it does not size again. To size again regardless, remove
build/design.toml. The command sizes
both stages of the fvf topology (nfet class-AB pairs on flipped voltage followers) from the
targets of the [target] table, derives the two trim ranges, and predicts every figure at
the five corners of the specification and the four process and temperature crossings. It
prints the design and writes it to build/design.toml, with the specification it was sized
from in the design's [source] table. It then chooses the MIM capacitor that compensates the
x stage's follower loops from ngspice runs of their loop gain (Tian's method) at all nine
points, so it needs ngspice and runs one process a core (build/compensation holds the
runs). The [target] table holds these keys, whose accepted
values are listed under "The specification":

| key | meaning | given |
|---|---|---|
| rx_kohm | Rx (kOhm) | required |
| gm_ma_v | gm of each output (mA/V) | required |
| source_cap_pf | capacitance of the source at X (pF), from 1.5 to 6 | default 2 |
| vdd | supply (V) | required |
| ref | REF (V) | required |
| bits | trim bits of IA and IB | required |

The command refuses a target whose signal pairs alone would need more than the 300 uA
supply current (for example Rx = 10 Ohm), a trim too short for the spread of the corners,
and a design that the gm/ID tables can't reach. It also refuses a sized design whose
predicted supply current at tt is over 300 uA, and names the total and its three largest
lines. The supply current at the other corners is printed but not held to the limit,
because the specification sets that row at tt only. A refusal exits with 2 and names the cause.
The design file given with `--out` and any .partial file beside it (build/design.partial)
are removed before the sizing starts, so a refused sizing leaves no design behind. A file at
`--out` whose first line is not that of a rotor-trim design is refused and left in place.

`make check-prediction` writes testbench decks of both sized stages with ideal bias
sources and runs them in ngspice at tt 27 C. It fails unless Rx and gm lie within 10 % and
every branch current within 3 % of the prediction, io+ and io- at vz = 0 within 0.2 uA of
the prediction and of zero, every follower loop keeps 45 degrees at 1.5 and 6 pF at X,
iz/ix -3 dB lies within 15 % of the prediction with iz/ix peaking 1 dB or less at 1.5 pF,
and the z offset and the spread of io+ and io- over 40 mismatch samples lie within 35 % of
their predictions. It takes about 45 s on 8 cores. It sizes the design first when the design
is out of date, from specs/cccta.toml unless you give another specification as for
`make size` (`make check-prediction SPEC=specs/other.toml`). The check prints the specification named
in the design's [source] table, and refuses with exit status 2 a design that names none,
such as one written before that table existed. You run it at another corner with
`PYTHONPATH=src .venv/bin/python -m rotor_trim.prediction build/design.toml --corner tt_cold`,
which runs in build/prediction/tt_cold unless you name another folder with `--out`.
The sizing and its checks are described in the design notes, "Topology", and the three
candidate topologies in doc/studies/topology.md. The loop gain and iz/ix at every corner
and source capacitance, and gear steps into X, are in doc/studies/loops.md, which
`PYTHONPATH=src .venv/bin/python doc/studies/loops.py build/design.toml` writes to its
standard output.

## The block netlist and the op bench

`make` writes the block netlist build/netlists/cccta.spice from build/design.toml with
`python -m rotor_trim.block DESIGN --out PATH`. It holds the subcircuits trim_input and
cccta; the arrays are the cells trim_ia_b5 and trim_ib_b5. The command refuses a missing,
garbled or incomplete design with exit status 2 and writes nothing, and it checks the
written text against the design before it renames it into place. netlists/cccta.spice is
the committed copy, which `signoff run` holds equal to the built one.

The op bench (`python -m rotor_trim.opbench run`, a command bench of signoff/cccta.toml)
runs the block at each corner with the design's codes and prints its least saturation
margin, supply current, least follower-loop phase margin, the arrays' pin voltages and
their output error. `make check-block` (`python -m rotor_trim.opbench check DESIGN
--netlist PATH --out FOLDER`) holds the block to the sizing's predictions at tt 27 C. To see
the op figures of one corner while you work, run `signoff sim signoff/cccta.toml op
--corner tt --schematic`. The definitions and the figures of the default design are in the
design notes, "Block netlist".

## The cal bench

The cal bench (`python -m rotor_trim.calbench run`, a command bench of signoff/cccta.toml)
measures every row of the specification on the block at each corner, with the design's
trim codes for that corner: Rx, gm of io+ and io-, the -3 dB point and nonlinearity of
iz/ix and io+-, the z offset, the supply current, iz/ix at 10 kHz and the standing output
currents. The z offset row takes 40 mismatch samples at tt, and a sampled run simulates the
operating point alone. To see the figures of one corner while you work, run `signoff sim
signoff/cccta.toml cal --corner tt --schematic --samples 0`. The definitions and the figures
of the default design are in the design notes, "Cal bench".

`make mc` runs the z offset with 400 samples at each of the five corners through `signoff
sim`, holds the 40-sample spread at tt against 40 samples of the prediction deck, and writes
doc/studies/mc.md. It took 89 minutes on three cores and is not part of `make test`.

## The dac bench

The dac bench measures the code step and DNL of the block's two trim arrays, trim_ia_b5 and
trim_ib_b5 for 5 bits, after extraction. `make` writes its deck to build/benches/dac.sp
with `python -m rotor_trim.dac deck`, and benches/dac.sp is the committed copy that
`signoff run` simulates at the five corners and over 40 mismatch samples at tt. The deck
takes from build/design.toml, or the design named with `--design`, the reference current of
each array ([bias] ia_reference_ua and ib_reference_ua where the design holds them, or else
reference_units times lsb_ua of [trim.ia] and [trim.ib]) and its IOUT voltage ([prediction.tt]
ia_pin_v and ib_pin_v), and sweeps all codes of both arrays in one ngspice run. After each run, `python -m rotor_trim.dac figures LOG` reads the code
table from the run's output and prints these figures, with a for the IA array and b for the
IB array:

| figure | meaning |
|---|---|
| min_step_a_lsb, min_step_b_lsb | the least code step in LSB (rows trim_step_a and trim_step_b) |
| dnl_a_lsb, dnl_b_lsb | the worst DNL in LSB (stretch rows dnl_a and dnl_b) |
| code0_a_ua, code16_a_ua, code31_a_ua, and the same for b | the delivered current at codes 0, 16 and 31 in uA |
| span_a, span_b | the code-31 current over the code-0 current |

A missing, short, repeated or garbled code table makes the command exit with 2, so signoff
fails the run instead of reading a figure. The definitions, the operating point and the
figures of the default design are given in the design notes, "Code step bench". To see the
figures of one corner while you work, run `signoff sim signoff/cccta.toml dac --corner tt
--samples 0`.

## Repository layout

| path | contents |
|---|---|
| src/rotor_trim/ | the package: circuit data, placement, netlist writer and command line |
| src/rotor_trim/layout/ | unit devices, tiler and LEF writer for sky130 |
| src/rotor_trim/layout_check.py | placement, dummies, tap rings and implant enclosure read from the GDS |
| src/rotor_trim/gmid/ | gm/ID sweep deck, ngspice runs, tables and lookup |
| src/rotor_trim/reference.py | the BiCMOS paper's bipolar arithmetic (2VT/IA, IB/2VT, biquad f0, Leq) |
| src/rotor_trim/sizing.py | targets to bias currents, device groups, trims and predictions |
| src/rotor_trim/prediction.py | the prediction check against ngspice |
| src/rotor_trim/loops.py | loop gain (Tian), iz/ix and step decks of the sized stages, and their figures |
| src/rotor_trim/mismatch.py | threshold mismatch of nfet_01v8 and pfet_01v8 read from the kit's model files |
| src/rotor_trim/dac.py | the dac bench deck and its figures (code step, DNL, currents) |
| src/rotor_trim/block.py | the block netlist from the design, and its check |
| src/rotor_trim/opbench.py | the op bench and the block prediction check |
| src/rotor_trim/calbench.py | the cal bench |
| benches/ | testbench decks that `signoff run` simulates, each generated and committed |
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
