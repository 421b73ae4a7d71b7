"""Operating-point bench of the CCCTA"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import loops
from .gmid.sweep import SweepError, library
from .prediction import (CURRENT_BAR, LOOPS, RX_GM_BAR, STEP_A, STEP_V, PredictionError, Row, core, deck as ideal_deck,
                         parse as ideal_parse, read_design, relative)

KIT = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CELL = "cccta"
LOOP_CELL = "cccta_loop"
PORTS = ("VDD", "VSS", "REF", "IBIAS", "Y", "X", "Z", "OP", "ON", *(f"TA{bit}" for bit in range(5)),
         *(f"TB{bit}" for bit in range(5)))
HELD = ("REF", "Y", "Z", "OP", "ON")
TRIM_PINS = PORTS[9:]
ARRAYS = {"ia": "trim_ia", "ib": "trim_ib"}
UNIT = re.compile(r"^x(?:(?P<always>ref|base)\d+|b(?P<bit>\d+)_\d+|(?P<dummy>dummy)\d+)_mirror$")
SENSE_TOLERANCE_V = 1e-3
TIMEOUT_S = 900
CHECK_CORNER = "tt"


class BenchError(Exception):
    pass


# Netlist text

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]


def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"the netlist opens with a continuation line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text: str) -> dict[str, Subcircuit]:
    """Every subcircuit of a netlist by its lower-case name, with its instances."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"unreadable .subckt line: {line!r}")
            current = (words[1].lower(), tuple(word.lower() for word in words[2:] if "=" not in word), [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f".ends without .subckt: {line!r}")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [word.lower() for word in words if "=" not in word]
            if len(positional) < 3:
                raise BenchError(f"unreadable instance: {line!r}")
            current[2].append(Element(positional[0], tuple(positional[1:-1]), positional[-1]))
        elif current is not None and not keyword.startswith("."):
            raise BenchError(f"{current[0]} holds {line!r}, which is not an instance")
    if current is not None:
        raise BenchError(f"the subcircuit {current[0]} has no .ends")
    return found


def block(cells: dict[str, Subcircuit]) -> Subcircuit:
    if CELL not in cells:
        raise BenchError(f"the netlist holds no .subckt {CELL}")
    found = cells[CELL]
    if found.ports != tuple(port.lower() for port in PORTS):
        raise BenchError(f"{CELL} has the ports {' '.join(found.ports)}, not {' '.join(PORTS)}")
    return found


# Devices that must be saturated

@dataclass(frozen=True)
class Device:
    label: str
    path: str
    kind: str
    group: str
    drain: str
    source: str


def codes(design: dict, corner: str) -> dict[str, int]:
    found = {}
    for short in ARRAYS:
        table = design.get("trim", {}).get(short)
        if not isinstance(table, dict):
            raise BenchError(f"the design holds no [trim.{short}]")
        code, bits = table.get(f"code_{corner}"), table.get("bits")
        if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
            raise BenchError(f"[trim.{short}] bits must be a whole number of 1 or more, not {bits!r}")
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 2**bits:
            raise BenchError(f"[trim.{short}] code_{corner} must be a code of {bits} bits, not {code!r}")
        found[short] = code
    return found


def arrays(design: dict) -> dict[str, dict]:
    """The design's [[array]] entries by short name (ia, ib)."""
    entries = design.get("array")
    if not isinstance(entries, list):
        raise BenchError("the design holds no [[array]] entries")
    found = {}
    for short, name in ARRAYS.items():
        match = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == name]
        if len(match) != 1:
            raise BenchError(f"the design holds {len(match)} [[array]] entries named {name}, not 1")
        entry = match[0]
        for key in ("cell", "reference", "output", "pins", "bits"):
            if key not in entry:
                raise BenchError(f"[[array]] {name} lacks {key}")
        if len(entry["pins"]) != len(entry["bits"]):
            raise BenchError(f"[[array]] {name} has {len(entry['pins'])} pins and {len(entry['bits'])} bits")
        found[short] = entry
    return found


def node(net: str, within: str = "xdut", ports: dict[str, str] | None = None) -> str:
    """Top-level name of a net of an instance, for v()."""
    net = net.lower()
    if ports is not None and net in ports:
        return ports[net]
    if within == "xdut" and net in (port.lower() for port in PORTS):
        return "0" if net == "vss" else net
    return f"{within}.{net}"


def judged(text: str, design: dict, corner: str) -> tuple[list[Device], dict[str, dict[str, int]]]:
    """Every group finger of the block and every conducting array mirror, with each array's unit counts."""
    cells = subcircuits(text)
    top = block(cells)
    groups = {item["name"].lower(): item for item in design.get("device", [])}
    if not groups:
        raise BenchError("the design holds no [[device]] groups")
    code = codes(design, corner)
    entries = arrays(design)

    # Group fingers, straight inside the block
    devices, fingers = [], {}
    for element in top.elements:
        if element.model not in KIT:
            continue
        group = element.name[1:].rsplit("_", 1)[0]
        if group not in groups:
            raise BenchError(f"{CELL} holds {element.name}, which belongs to no [[device]] group of the design")
        if len(element.nodes) != 4:
            raise BenchError(f"{element.name} has {len(element.nodes)} terminals, not 4")
        fingers[group] = fingers.get(group, 0) + 1
        devices.append(Device(element.name[1:], f"m.xdut.{element.name}.m{element.model}", KIT[element.model], group,
                              node(element.nodes[0]), node(element.nodes[2])))
    for name, item in groups.items():
        if fingers.get(name, 0) != item.get("fingers"):
            raise BenchError(f"{CELL} holds {fingers.get(name, 0)} fingers of {name}, the design {item.get('fingers')}")

    # Array mirrors that conduct at the corner's code
    counts = {}
    for short, entry in entries.items():
        cell = entry["cell"].lower()
        instances = [element for element in top.elements if element.model == cell]
        if len(instances) != 1:
            raise BenchError(f"{CELL} holds {len(instances)} instances of {cell}, not 1")
        if cell not in cells:
            raise BenchError(f"the netlist holds no .subckt {cell}")
        instance, inner = instances[0], cells[cell]
        if len(instance.nodes) != len(inner.ports):
            raise BenchError(f"{instance.name} has {len(instance.nodes)} nodes for the {len(inner.ports)} ports of {cell}")
        ports = {port: node(net) for port, net in zip(inner.ports, instance.nodes)}
        wired = [ports.get(f"b{bit}") for bit in range(len(entry["bits"]))]
        if wired != [node(net) for net in entry["bits"]]:
            raise BenchError(f"{instance.name} takes its bits from {wired}, the design names {entry['bits']}")
        within = f"xdut.{instance.name}"
        counts[short] = {"ref": 0, "base": 0}
        for element in inner.elements:
            if element.model not in KIT or not element.name.endswith("_mirror"):
                continue
            unit = UNIT.match(element.name)
            if not unit:
                raise BenchError(f"{cell} holds the mirror {element.name}, which is no reference, base, bit or dummy unit")
            if unit["dummy"]:
                continue
            if unit["always"]:
                counts[short][unit["always"]] += 1
            elif int(unit["bit"]) >= len(entry["bits"]):
                raise BenchError(f"{cell} holds {element.name} of bit {unit['bit']}, beyond its {len(entry['bits'])} bits")
            elif not code[short] >> int(unit["bit"]) & 1:
                continue
            devices.append(Device(f"{entry['name']}.{element.name[1:]}", f"m.{within}.{element.name}.m{element.model}",
                                  KIT[element.model], entry["name"], node(element.nodes[0], within, ports),
                                  node(element.nodes[2], within, ports)))
        if not counts[short]["ref"] or not counts[short]["base"]:
            raise BenchError(f"{cell} holds {counts[short]['ref']} reference and {counts[short]['base']} base mirrors")
    return devices, counts


# Figures from the printed values

def margin(label: str, kind: str, vds: float, vdsat: float, across: float) -> float:
    """VDS - VDsat in volts, once the printed vds agrees with the node voltages across the device.

    The kit prints a pfet's vds and vdsat as positive magnitudes. Either sign convention is
    taken, but only after the drain and source voltages show the device the right way round.
    """
    sense = 1 if kind == "nfet" else -1
    if across * sense < 0 or (kind == "nfet" and vds < 0):
        raise BenchError(f"{label} ({kind}) has vds {vds:.4g} V ({across:.4g} V from its nodes), the wrong sense for its kind")
    if abs(abs(vds) - abs(across)) > SENSE_TOLERANCE_V + 0.01 * abs(across):
        raise BenchError(f"{label}: ngspice printed vds {vds:.4g} V, but its nodes are {across:.4g} V apart")
    if vds * vdsat < 0:
        raise BenchError(f"{label}: vds {vds:.4g} V and vdsat {vdsat:.4g} V have opposite signs")
    return abs(vds) - abs(vdsat)


def read(text: str, devices: list[Device], values: tuple[str, ...],
         prefix: str = "opbench") -> tuple[dict[str, tuple[float, ...]], dict[str, float]]:
    """Device lines and named values from the deck's echo lines; anything short, garbled, repeated or extra fails."""
    found, named = {}, {}
    line_form = re.compile(rf"^{prefix}\s+(\w+)\s+(\S+)((?:\s+\S+)*)\s*$")
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"^error\b", stripped, re.IGNORECASE) or "Error:" in stripped:
            raise BenchError(f"ngspice reported {stripped!r}")
        if not stripped.lower().startswith(prefix):
            continue
        match = line_form.match(stripped)
        if not match:
            raise BenchError(f"unparsed line {stripped!r}")
        kind, name, rest = match.groups()
        try:
            numbers = tuple(float(word) for word in rest.split())
        except ValueError:
            raise BenchError(f"ngspice printed {stripped!r}, which holds something other than numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"ngspice printed {stripped!r}, which is not finite")
        if name in found or name in named:
            raise BenchError(f"ngspice printed {name} twice")
        if kind == "device" and len(numbers) == 4:
            found[name] = numbers
        elif kind == "value" and len(numbers) == 1:
            named[name] = numbers[0]
        else:
            raise BenchError(f"unparsed line {stripped!r}")
    missing = [device.label for device in devices if device.label not in found]
    missing += [name for name in values if name not in named]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise BenchError(f"the simulation printed no {shown}")
    return found, named


def least_margin(devices: list[Device], found: dict[str, tuple[float, ...]]) -> tuple[float, Device, int]:
    if not devices:
        raise BenchError("no device to judge")
    worst = None
    for device in devices:
        vds, vdsat, _, across = found[device.label]
        value = margin(device.label, device.kind, vds, vdsat, across)
        if worst is None or value < worst[0]:
            worst = (value, device)
    return worst[0], worst[1], len(devices)


def supply(currents: dict[str, float]) -> float:
    """Current into VDD and IBIAS, and every current flowing into the block through another pin."""
    for pin in ("VDD", "IBIAS"):
        if pin not in currents:
            raise BenchError(f"no current of {pin} was read")
    return currents["VDD"] + currents["IBIAS"] + sum(max(0.0, value) for pin, value in currents.items()
                                                     if pin not in ("VDD", "IBIAS"))


def group_current(devices: list[Device], found: dict[str, tuple[float, ...]], group: str) -> float:
    """Magnitude of the summed drain current of a group's fingers."""
    currents = [found[device.label][2] for device in devices if device.group == group]
    if not currents:
        raise BenchError(f"no finger of {group} was simulated")
    if min(currents) < 0 < max(currents):
        raise BenchError(f"the fingers of {group} carry currents of both signs")
    return abs(sum(currents))


def loss_pct(out: float, reference: float, base: int, code: int, reference_units: int) -> float:
    expected = (base + code) * reference / reference_units
    if not expected > 0:
        raise BenchError(f"the expected array output is {expected:.4g}, so no loss can be worked out")
    return 100 * (1 - out / expected)


# Loop copy of the netlist

def loop_netlist(text: str, nodes: list[str]) -> str:
    """The netlist with cccta renamed and every gate and capacitor terminal on each node moved to <node>_b.

    The split nodes come out as extra ports, each node before its _b side.
    """
    moved = {name.lower() for name in nodes}
    touched, lines, inside = set(), [], False
    for raw in text.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside = True
            words[1] = LOOP_CELL
            lines.append(" ".join(words + [name for node in nodes for name in (node, f"{node}_b")]))
            continue
        if not inside:
            lines.append(raw)
            continue
        if keyword == ".ends":
            inside = False
            lines.append(f".ends {LOOP_CELL}" if len(words) > 1 else raw)
            continue
        if keyword.startswith("+"):
            raise BenchError(f"a continuation line inside {CELL} can't be rewritten: {raw!r}")
        model = next((word.lower() for word in reversed(words) if "=" not in word), "")
        if model in KIT and len(words) > 2 and words[2].lower() in moved:
            touched.add(words[2].lower())
            words[2] += "_b"
            raw = " ".join(words)
        elif model == CAPACITOR:
            for index in (1, 2):
                if words[index].lower() in moved:
                    touched.add(words[index].lower())
                    words[index] += "_b"
            raw = " ".join(words)
        lines.append(raw)
    if untouched := moved - touched:
        raise BenchError(f"no gate or capacitor sits on {', '.join(sorted(untouched))} inside {CELL}")
    return "\n".join(lines) + "\n"


def loop_nodes(design: dict) -> dict[str, str]:
    try:
        return {loop: loops.loop_node(design, loop) for loop in LOOPS}
    except (KeyError, PredictionError, loops.LoopError) as error:
        raise BenchError(f"the design's follower loops can't be found: {error}") from None


# Decks

def sources(design: dict, vdd: float, code: dict[str, int], x_source: str) -> list[str]:
    target, entries = design["target"], arrays(design)
    ibias = design.get("bias", {}).get("ibias_ua")
    if isinstance(ibias, bool) or not isinstance(ibias, (int, float)) or not 0 < ibias < math.inf:
        raise BenchError(f"the design's [bias] ibias_ua must be a positive number, not {ibias!r}")
    lines = ["* Supply, reference current and held pins", f"vdd VDD 0 {vdd}", f"vibias IBSUPPLY 0 {vdd}",
             f"iibias IBSUPPLY IBIAS {ibias}u"]
    lines += [f"v{pin.lower()} {pin} 0 {target['ref']}" for pin in HELD]
    lines.append(x_source)
    lines.append("* Trim pins at the corner's codes")
    driven = {}
    for short, entry in entries.items():
        for bit, pin in enumerate(entry["pins"]):
            driven[pin.upper()] = vdd if code[short] >> bit & 1 else 0
    if set(driven) != set(TRIM_PINS):
        raise BenchError(f"the design's arrays drive {', '.join(sorted(driven))}, not {', '.join(TRIM_PINS)}")
    lines += [f"v{pin.lower()} {pin} 0 {driven[pin]}" for pin in TRIM_PINS]
    return lines


def instance(cell: str = CELL, extra: tuple[str, ...] = ()) -> str:
    return "xdut " + " ".join(("0" if port == "VSS" else port) for port in PORTS) + "".join(f" {name}" for name in extra) \
        + f" {cell}"


def measure_lines(devices: list[Device], design: dict) -> list[str]:
    """Control lines that echo every device, the pin currents and the pin voltages."""
    entries = arrays(design)
    lines = []
    for index, device in enumerate(devices):
        across = " - ".join(f"v({name})" if name != "0" else "0" for name in (device.drain, device.source))
        lines += [f"let vds{index} = @{device.path}[vds]", f"let sat{index} = @{device.path}[vdsat]",
                  f"let id{index} = @{device.path}[id]", f"let across{index} = {across}",
                  f"echo opbench device {device.label} $&vds{index} $&sat{index} $&id{index} $&across{index}"]
    for pin in ("VDD", "IBIAS", *HELD, *TRIM_PINS):
        source = {"VDD": "vdd", "IBIAS": "vibias"}.get(pin, f"v{pin.lower()}")
        lines += [f"let in_{pin.lower()} = -i({source})", f"echo opbench value current_{pin.lower()} $&in_{pin.lower()}"]
    for name, net in (("ia_out_v", node(entries["ia"]["output"])), ("ib_out_v", node(entries["ib"]["output"])),
                      ("iaref_v", node(entries["ia"]["reference"])), ("ibref_v", node(entries["ib"]["reference"])),
                      ("ibias_v", "ibias")):
        lines += [f"let {name} = v({net})", f"echo opbench value {name} $&{name}"]
    return lines


def pin_currents(named: dict[str, float]) -> dict[str, float]:
    return {pin: named[f"current_{pin.lower()}"] for pin in ("VDD", "IBIAS", *HELD, *TRIM_PINS)}


CURRENT_VALUES = tuple(f"current_{pin.lower()}" for pin in ("VDD", "IBIAS", *HELD, *TRIM_PINS))
PIN_VALUES = ("ia_out_v", "ib_out_v", "iaref_v", "ibref_v", "ibias_v")


def op_deck(design: dict, devices: list[Device], header: str, netlist: str, corner: str, vdd: float) -> str:
    cap = design["target"]["source_cap_pf"]
    lines = [f"* rotor-trim op bench of {CELL} at {corner}", f".include {header}", f".include {netlist}", "",
             *sources(design, vdd, codes(design, corner), f"cx X 0 {cap}p"), "", instance(), "",
             ".control", "set num_threads=1", "op", *measure_lines(devices, design), "echo opbench value done 1",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(design: dict, header: str, netlist: str, corner: str, vdd: float) -> str:
    """Tian's double injection at each shunt gate of the block, the other loops closed."""
    nodes = loop_nodes(design)
    cap = design["target"]["source_cap_pf"]
    ports = tuple(name for net in nodes.values() for name in (net, f"{net}_b"))
    lines = [f"* rotor-trim loop gain of {CELL} at {corner}", f".include {header}", f".include {netlist}", "",
             *sources(design, vdd, codes(design, corner), f"cx X 0 {cap}p"), "", instance(LOOP_CELL, ports), "",
             "* Probes, the load side first"]
    for loop, net in nodes.items():
        lines += [f"vt_{loop} {net}_b {net} dc 0 ac 0", f"it_{loop} 0 {net} dc 0 ac 0"]
    lines += ["", ".control", "set num_threads=1"]
    for index, (loop, net) in enumerate(nodes.items()):
        lines += loops.tian(loop, net, 2 * index + 1)
    lines += ["echo opbench value done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text: str, folder: Path, name: str) -> str:
    """One ngspice process on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-n", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {name}.sp within {TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp; see {folder / (name + '.log')}")
    return result.stdout


def margins(folder: Path, design: dict) -> dict[str, dict[str, float]]:
    found = {}
    for loop in loop_nodes(design):
        try:
            found[loop] = loops.phase_margin(*loops.read_complex(folder / f"loop_{loop}.txt"))
        except loops.LoopError as error:
            raise BenchError(f"loop {loop}: {error}") from None
    return found


# The bench

def load_design(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"no design at {path}")
    try:
        design = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not a readable design: {error}") from None
    for key in ("target", "device", "trim", "bias", "array"):
        if key not in design:
            raise BenchError(f"{path} lacks [{key}]")
    return design


def environment() -> dict[str, str]:
    found = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; signoff runs this bench")
        found[key] = os.environ[key]
    # Name the files absolutely, because ngspice runs in SIGNOFF_DIR
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[key]).is_file():
            raise BenchError(f"{key} names {found[key]}, which is no file")
        found[key] = str(Path(found[key]).resolve())
    return found


def array_figures(design: dict, devices: list[Device], found: dict, counts: dict, code: dict[str, int]) -> dict[str, float]:
    figures = {"ia_reference_ua": group_current(devices, found, "b_prc") * 1e6,
               "ib_reference_ua": group_current(devices, found, "b_nref") * 1e6,
               "ia_out_ua": group_current(devices, found, "b_pa") * 1e6,
               "ib_out_ua": group_current(devices, found, "b_nb") * 1e6}
    for short in ARRAYS:
        table = design["trim"][short]
        base, units = table.get("base"), table.get("reference_units")
        if (base, units) != (counts[short]["base"], counts[short]["ref"]):
            raise BenchError(f"the design's [trim.{short}] has base {base} and {units} reference units, the netlist's "
                             f"array {counts[short]['base']} and {counts[short]['ref']}")
        figures[f"{short}_loss_pct"] = loss_pct(figures[f"{short}_out_ua"], figures[f"{short}_reference_ua"], base,
                                                code[short], units)
    return figures


def run(design_path: Path) -> int:
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]
    try:
        vdd = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
    design = load_design(design_path)
    netlist = Path(settings["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    devices, counts = judged(text, design, corner)
    code = codes(design, corner)
    print(f"op bench at {corner}: codes IA {code['ia']}, IB {code['ib']}; judging {len(devices)} devices", flush=True)

    # Operating point
    out = simulate(op_deck(design, devices, settings["SIGNOFF_HEADER"], str(netlist), corner, vdd), folder, "op")
    found, named = read(out, devices, (*CURRENT_VALUES, *PIN_VALUES, "done"))
    least, device, count = least_margin(devices, found)
    vds, vdsat = found[device.label][:2]
    print(f"least saturation margin: {device.label}, vds {vds:.4f} V, vdsat {vdsat:.4f} V", flush=True)
    currents = pin_currents(named)
    figures = {"min_sat_margin_mv": least * 1e3, "sat_devices": count, "idd_ua": supply(currents) * 1e6}
    figures.update({name: named[name] for name in PIN_VALUES})
    figures.update(array_figures(design, devices, found, counts, code))

    # Loop gain on the split copy
    (folder / "loop_cells.spice").write_text(loop_netlist(text, list(loop_nodes(design).values())))
    out = simulate(loop_deck(design, settings["SIGNOFF_HEADER"], str(folder / "loop_cells.spice"), corner, vdd),
                   folder, "loop")
    if "opbench value done 1" not in out:
        raise BenchError(f"the loop deck did not finish; see {folder / 'loop.log'}")
    found_margins = margins(folder, design)
    for loop, result in found_margins.items():
        print(f"loop {loop}: margin {result['margin_deg']:.2f} deg at {result['unity_hz'] / 1e6:.2f} MHz", flush=True)
    figures["phase_margin_deg"] = min(result["margin_deg"] for result in found_margins.values())

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# The block prediction check

def check_deck(design: dict, devices: list[Device], kit: Path, cells: list[Path]) -> str:
    process, temp = "tt", 27
    ref = design["target"]["ref"]
    lines = [f"* rotor-trim block prediction check at {process} {temp} C", f".lib {kit} {process}", f".temp {temp}",
             *[f".include {path}" for path in cells], "",
             *sources(design, design["target"]["vdd"], codes(design, CHECK_CORNER), "iix 0 X 0"), "", instance(), "",
             ".control", "set num_threads=1", "op", *measure_lines(devices, design),
             f"dc iix {-STEP_A} {STEP_A} {STEP_A}", f"let rx = (v(X)[2] - v(X)[0]) / {2 * STEP_A}",
             "echo opbench value rx_ohm $&rx",
             f"dc vz {ref - STEP_V} {ref + STEP_V} {STEP_V}",
             f"let gmop = (i(vop)[0] - i(vop)[2]) / {2 * STEP_V}", f"let gmon = (i(von)[2] - i(von)[0]) / {2 * STEP_V}",
             "echo opbench value gm_op_s $&gmop", "echo opbench value gm_on_s $&gmon",
             "echo opbench value done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_rows(predicted: dict, block: dict[str, float], ideal: dict[str, float]) -> list[tuple[Row, str]]:
    """Rows against the prediction, each with how far the block moves from the ideal-source deck."""
    rows = []
    for name, key, bar in (("Rx (kOhm)", "rx_kohm", RX_GM_BAR), ("gm of io+ (mA/V)", "gm_op_ma_v", RX_GM_BAR),
                           ("gm of io- (mA/V)", "gm_on_ma_v", RX_GM_BAR), ("supply (uA)", "idd_ua", CURRENT_BAR)):
        rows.append((relative(name, predicted[key], block[key], bar), moved(block[key], ideal.get(key))))
    for name in sorted(key for key in block if key.startswith("current ")):
        group = name.split()[1]
        rows.append((relative(f"{group} (uA)", predicted[name], block[name], CURRENT_BAR), moved(block[name], ideal.get(name))))
    return rows


def moved(block: float, ideal: float | None) -> str:
    return "" if ideal is None else f"{100 * (block / ideal - 1):+.2f} %"


def check(design_path: Path, netlist: Path, folder: Path) -> int:
    try:
        design = read_design(design_path, CHECK_CORNER)
    except PredictionError as error:
        raise BenchError(str(error)) from None
    for key in ("bias", "array", "trim"):
        if key not in design:
            raise BenchError(f"{design_path} lacks [{key}]")
    if not netlist.is_file():
        raise BenchError(f"no block netlist at {netlist}")
    cells = [netlist.parent / f"{entry['cell']}.spice" for entry in arrays(design).values()]
    for path in cells:
        if not path.is_file():
            raise BenchError(f"no array netlist at {path}")
    text = "\n".join(path.read_text() for path in (*cells, netlist))
    devices, _ = judged(text, design, CHECK_CORNER)
    predicted_tt = design["prediction"][CHECK_CORNER]
    total = predicted_tt.get("idd_ua", {}).get("total") if isinstance(predicted_tt.get("idd_ua"), dict) else None
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not total > 0:
        raise BenchError(f"the {CHECK_CORNER} prediction holds no idd_ua total")
    try:
        kit = library()
    except SweepError as error:
        raise BenchError(str(error)) from None

    # Block with its mirrors and arrays
    print(f"design {design_path}, block {netlist}; simulating at tt 27 C in {folder}", flush=True)
    # Include by absolute path, because ngspice runs in the run folder
    out = simulate(check_deck(design, devices, kit, [path.resolve() for path in (*cells, netlist)]), folder, "block")
    found, named = read(out, devices, (*CURRENT_VALUES, "rx_ohm", "gm_op_s", "gm_on_s", "done"))
    block = {"rx_kohm": named["rx_ohm"] / 1e3, "gm_op_ma_v": named["gm_op_s"] * 1e3, "gm_on_ma_v": named["gm_on_s"] * 1e3,
             "idd_ua": supply(pin_currents(named)) * 1e6}
    for group in predicted_tt["current_ua"]:
        block[f"current {group}"] = group_current(devices, found, group.lower()) * 1e6

    # Ideal-source prediction deck, for how far the real bias moves each figure
    print("simulating the ideal-source prediction deck for comparison", flush=True)
    folder_ideal = folder / "ideal"
    folder_ideal.mkdir(parents=True, exist_ok=True)
    try:
        text = ideal_deck(design, kit, CHECK_CORNER)
    except PredictionError as error:
        raise BenchError(str(error)) from None
    out = simulate(text, folder_ideal, "check")
    try:
        figures, currents = ideal_parse(out, [item["name"] for item in core(design)])
    except PredictionError as error:
        raise BenchError(str(error)) from None
    ideal = {"rx_kohm": figures["rx_ohm"] / 1e3, "gm_op_ma_v": figures["gm_op_s"] * 1e3,
             "gm_on_ma_v": figures["gm_on_s"] * 1e3}
    ideal.update({f"current {name}": value * 1e6 for name, value in currents.items()})

    predicted = {"rx_kohm": predicted_tt["rx_kohm"], "gm_op_ma_v": predicted_tt["gm_ma_v"],
                 "gm_on_ma_v": predicted_tt["gm_ma_v"], "idd_ua": total}
    predicted.update({f"current {name}": value for name, value in predicted_tt["current_ua"].items()})
    rows = check_rows(predicted, block, ideal)
    print(f"{'figure':22} {'predicted':>10} {'simulated':>10} {'error':>9} {'bar':>6} {'moved by the bias':>18}")
    for row, shift in rows:
        print(f"{row.name:22} {row.predicted:10.4g} {row.simulated:10.4g} {row.error:>9} {row.bar:>6} {shift:>18} "
              f"{'' if row.passed else 'MISS'}")
    failed = [row for row, _ in rows if not row.passed]
    for row in failed:
        print(f"block prediction check failed: {row.name} {row.simulated:.4g} against {row.predicted:.4g} "
              f"({row.error}, bar {row.bar})")
    if failed:
        return 1
    print(f"block prediction check passed: {len(rows)} figures within their bars")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rotor_trim.opbench",
                                     description="Operating-point bench and block prediction check of the CCCTA.")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("run", help="the op bench, as signoff runs it at one corner")
    bench.add_argument("--design", type=Path, default=Path("build") / "design.toml", help="design (default: build/design.toml)")
    checker = commands.add_parser("check", help="the block against the design's predictions at tt 27 C")
    checker.add_argument("design", type=Path, help="design file that rotor-trim size wrote")
    checker.add_argument("--netlist", type=Path, default=Path("build") / "netlists" / "cccta.spice",
                         help="block netlist (default: build/netlists/cccta.spice); the arrays' netlists sit beside it")
    checker.add_argument("--out", type=Path, default=Path("build") / "prediction" / "block",
                         help="run folder (default: build/prediction/block)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            return run(arguments.design)
        return check(arguments.design, arguments.netlist, arguments.out)
    except BenchError as error:
        print(f"op bench failed: {error}" if arguments.command == "run" else f"block prediction check failed: {error}",
              file=sys.stderr)
        return 2 if arguments.command == "check" else 1


if __name__ == "__main__":
    sys.exit(main())
