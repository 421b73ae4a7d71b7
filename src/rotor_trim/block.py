"""CCCTA block netlist"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .netlist import _number

PORTS = ("VDD", "VSS", "REF", "IBIAS", "Y", "X", "Z", "OP", "ON",
         "TA0", "TA1", "TA2", "TA3", "TA4", "TB0", "TB1", "TB2", "TB3", "TB4")
SIGNAL_PORTS = PORTS[:9]
TRIM_PINS = PORTS[9:]
INPUT_CELL = "trim_input"
INPUT_PORTS = ("VDD", "VSS", "BIAS", "PIN", "OUT")

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CAPACITOR_MODELS = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}

DEVICE_KEYS = ("name", "stage", "kind", "drain", "gate", "source", "bulk", "fingers", "finger_um", "l_um")
CAPACITOR_KEYS = ("name", "model", "top", "bottom", "w_um", "l_um", "count")
ARRAY_KEYS = ("name", "cell", "reference", "output", "pins", "bits")
INPUT_KEYS = ("cell", "pulldown_finger_um", "pulldown_l_um", "inverter_nfet_w_um", "inverter_pfet_w_um", "inverter_l_um")

# Refuse a larger count, because a garbled one would fill memory with instance lines
MOST_UNITS = 1000

WORD = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
MULTIPLIER = re.compile(r"\bm\s*=", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class BlockError(Exception):
    pass


class CheckError(BlockError):
    pass


# Design

def read_design(path: str | Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no design at {path}; run rotor-trim size first")
    try:
        design = tomllib.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError:
        raise BlockError(f"{path} is not a design: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path} is not a design: not valid TOML ({error})") from None
    try:
        check_design(design)
    except BlockError as error:
        raise BlockError(f"{path}: {error}") from None
    return design


def _table(item, where: str, keys: tuple[str, ...]) -> dict:
    if not isinstance(item, dict):
        raise BlockError(f"{where} must be a table, not {item!r}")
    missing = [key for key in keys if key not in item]
    if missing:
        raise BlockError(f"{where} lacks {', '.join(missing)}")
    return item


def _word(value, where: str) -> str:
    if not isinstance(value, str) or not WORD.match(value):
        raise BlockError(f"{where} must be a name of letters, digits and _ that begins with a letter, not {value!r}")
    return value


def _length(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise BlockError(f"{where} must be a positive number of um, not {value!r}")
    if abs(round(value, 3) - value) > 1e-9:
        raise BlockError(f"{where} is {value!r}, finer than the 1 nm the netlist prints")
    return float(value)


def _count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BlockError(f"{where} must be a whole number (a TOML integer) of 1 or more, not {value!r}")
    if value > MOST_UNITS:
        raise BlockError(f"{where} is {value}, more than the {MOST_UNITS} units a group the netlister writes")
    return value


def _list(design: dict, key: str, required: bool = True) -> list:
    if key not in design and required:
        raise BlockError(f"the design has no [[{key}]]")
    items = design.get(key, [])
    if not isinstance(items, list) or (required and not items):
        raise BlockError(f"[[{key}]] must be {'a non-empty' if required else 'an'} array of tables")
    return items


def check_design(design: dict) -> None:
    """Refuse a design the netlist can't be written from."""
    nets = set()
    names = []

    # Device groups
    for index, group in enumerate(_list(design, "device")):
        where = f"[[device]] {index + 1}"
        _table(group, where, DEVICE_KEYS)
        where = f"[[device]] {group['name']!r}"
        _word(group["name"], f"{where} name")
        if not isinstance(group["stage"], str):
            raise BlockError(f"{where} stage must be a string, not {group['stage']!r}")
        if group["kind"] not in MODELS:
            raise BlockError(f"{where} has an unknown kind {group['kind']!r}; the kinds are {', '.join(MODELS)}")
        for key in ("drain", "gate", "source", "bulk"):
            nets.add(_word(group[key], f"{where} {key}"))
        names += [f"{group['name']}_{finger}" for finger in range(_count(group["fingers"], f"{where} fingers"))]
        _length(group["finger_um"], f"{where} finger_um")
        _length(group["l_um"], f"{where} l_um")

    # Capacitor units
    for index, capacitor in enumerate(_list(design, "capacitor", required=False)):
        _table(capacitor, f"[[capacitor]] {index + 1}", CAPACITOR_KEYS)
        where = f"[[capacitor]] {capacitor['name']!r}"
        _word(capacitor["name"], f"{where} name")
        if capacitor["model"] not in CAPACITOR_MODELS:
            raise BlockError(f"{where} has an unknown model {capacitor['model']!r}; "
                             f"the models are {', '.join(CAPACITOR_MODELS)}")
        for key in ("top", "bottom"):
            nets.add(_word(capacitor[key], f"{where} {key}"))
        names += [f"{capacitor['name']}_{unit}" for unit in range(_count(capacitor["count"], f"{where} count"))]
        _length(capacitor["w_um"], f"{where} w_um")
        _length(capacitor["l_um"], f"{where} l_um")

    # Trim arrays
    pins = []
    bits = []
    for index, array in enumerate(_list(design, "array")):
        _table(array, f"[[array]] {index + 1}", ARRAY_KEYS)
        where = f"[[array]] {array['name']!r}"
        names.append(_word(array["name"], f"{where} name"))
        _word(array["cell"], f"{where} cell")
        if array["cell"] in (INPUT_CELL, "cccta", *MODELS.values(), *CAPACITOR_MODELS.values()):
            raise BlockError(f"{where} cell must be an array's own cell, not {array['cell']}")
        nets.add(_word(array["reference"], f"{where} reference"))
        nets.add(_word(array["output"], f"{where} output"))
        for key in ("pins", "bits"):
            if not isinstance(array[key], list) or not array[key]:
                raise BlockError(f"{where} {key} must be a non-empty list of names, not {array[key]!r}")
        if len(array["pins"]) != len(array["bits"]):
            raise BlockError(f"{where} has {len(array['pins'])} pins and {len(array['bits'])} bits")
        pins += [_word(pin, f"{where} pin") for pin in array["pins"]]
        bits += [_word(bit, f"{where} bit") for bit in array["bits"]]
    if tuple(pins) != TRIM_PINS:
        raise BlockError(f"the arrays' trim pins are {' '.join(pins)}, not {' '.join(TRIM_PINS)} in order")

    # Compare net names without case, as SPICE does, so that a bit net ta0 is the port TA0
    taken = {net.upper() for net in nets} | set(PORTS)
    if clash := [bit for bit in bits if bit.upper() in taken]:
        raise BlockError(f"array bits must be nets of their own, not {', '.join(clash)}")
    if len({bit.upper() for bit in bits}) != len(bits):
        raise BlockError(f"array bits repeat a net: {' '.join(bits)}")
    nets.update(bits)
    names += [f"in_{pin.lower()}" for pin in pins]

    # Trim input cell
    if "input" not in design:
        raise BlockError("the design has no [input]")
    cell = _table(design["input"], "[input]", INPUT_KEYS)
    if cell["cell"] != INPUT_CELL:
        raise BlockError(f"[input] cell must be {INPUT_CELL}, not {cell['cell']!r}")
    for key in INPUT_KEYS[1:]:
        _length(cell[key], f"[input] {key}")

    # Block ports and element names
    used = {net.upper() for net in nets}
    missing = [port for port in SIGNAL_PORTS if port not in used]
    if missing:
        raise BlockError(f"no group, capacitor or array uses the block ports {', '.join(missing)}")
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise BlockError(f"two elements would be named X{name} (SPICE names ignore case)")
        seen.add(name.lower())


# Netlist

def _mos(name: str, drain: str, gate: str, source: str, bulk: str, kind: str, width: float, length: float) -> str:
    return f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} w={_number(width)} l={_number(length)}"


def netlist(design: dict, source: str = "build/design.toml") -> str:
    cell = design["input"]
    lines = [f"* cccta: written by rotor_trim.block from {source}; rebuild with make, do not edit"]

    # Trim input, pull-down and two inverters
    lines += ["", f".subckt {INPUT_CELL} {' '.join(INPUT_PORTS)}",
              _mos("PULL", "PIN", "BIAS", "VSS", "VSS", "nfet", cell["pulldown_finger_um"], cell["pulldown_l_um"])]
    for stage, inner, outer in (("1", "PIN", "MID"), ("2", "MID", "OUT")):
        lines += [_mos(f"INV{stage}N", outer, inner, "VSS", "VSS", "nfet", cell["inverter_nfet_w_um"], cell["inverter_l_um"]),
                  _mos(f"INV{stage}P", outer, inner, "VDD", "VDD", "pfet", cell["inverter_pfet_w_um"], cell["inverter_l_um"])]
    lines += [f".ends {INPUT_CELL}", "", f".subckt cccta {' '.join(PORTS)}"]

    # Device groups as fingers
    for group in design["device"]:
        for finger in range(group["fingers"]):
            lines.append(_mos(f"{group['name']}_{finger}", group["drain"], group["gate"], group["source"], group["bulk"],
                              group["kind"], group["finger_um"], group["l_um"]))

    # Capacitor units, top plate first
    for capacitor in design.get("capacitor", []):
        for unit in range(capacitor["count"]):
            lines.append(f"X{capacitor['name']}_{unit} {capacitor['top']} {capacitor['bottom']} "
                         f"{CAPACITOR_MODELS[capacitor['model']]} "
                         f"w={_number(capacitor['w_um'])} l={_number(capacitor['l_um'])}")

    # Trim arrays and their inputs
    for array in design["array"]:
        lines.append(f"X{array['name']} VDD VSS {array['reference']} {array['output']} "
                     f"{' '.join(array['bits'])} {array['cell']}")
    for array in design["array"]:
        for pin, bit in zip(array["pins"], array["bits"]):
            lines.append(f"Xin_{pin.lower()} VDD VSS IBIAS {pin} {bit} {INPUT_CELL}")
    lines.append(".ends cccta")
    return "\n".join(lines) + "\n"


# Check of the written text

def parse(text: str) -> dict[str, tuple[tuple[str, ...], list[list[str]]]]:
    """Subcircuits of a netlist: ports and element lines split into words."""
    cells = {}
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and inside is None and len(words) >= 2:
            inside = words[1]
            if inside in cells:
                raise BlockError(f"line {number}: subcircuit {inside} is written twice")
            cells[inside] = (tuple(words[2:]), [])
        elif head == ".ends" and inside is not None and words[1:] in ([], [inside]):
            inside = None
        elif head.startswith("x") and inside is not None:
            cells[inside][1].append(words)
        else:
            raise BlockError(f"line {number} is not a kit device or subcircuit instance inside a subcircuit: {line.strip()}")
    if inside is not None:
        raise BlockError(f"subcircuit {inside} has no .ends")
    return cells


def _element(words: list[str]) -> tuple[list[str], str, dict[str, str]]:
    """Nodes, model and parameters of an instance line."""
    position = len(words)
    while position > 1 and "=" in words[position - 1]:
        position -= 1
    parameters = {}
    for word in words[position:]:
        match = PARAMETER.match(word)
        if not match:
            raise BlockError(f"{words[0]}: unreadable parameter {word!r}")
        if match.group(1).lower() in parameters:
            raise BlockError(f"{words[0]}: parameter {match.group(1)} is given twice")
        parameters[match.group(1).lower()] = match.group(2)
    if position < 2 or any("=" in word for word in words[:position]):
        raise BlockError(f"{words[0]}: unreadable instance {' '.join(words)}")
    return words[1:position - 1], words[position - 1], parameters


def check(text: str, design: dict) -> dict[str, int]:
    """Hold the netlist text to the design; returns the counts it found."""
    if MULTIPLIER.search(text):
        raise BlockError("the netlist holds an m= multiplier")
    cells = parse(text)
    if sorted(cells) != sorted(["cccta", INPUT_CELL]):
        raise BlockError(f"the netlist holds the subcircuits {', '.join(cells) or 'none'}, not cccta and {INPUT_CELL}")
    if cells["cccta"][0] != PORTS:
        raise BlockError(f"cccta ports are {' '.join(cells['cccta'][0])}, not {' '.join(PORTS)}")
    if cells[INPUT_CELL][0] != INPUT_PORTS:
        raise BlockError(f"{INPUT_CELL} ports are {' '.join(cells[INPUT_CELL][0])}, not {' '.join(INPUT_PORTS)}")

    # Allowed elements and their node counts
    kit = {model: 4 for model in MODELS.values()} | {model: 2 for model in CAPACITOR_MODELS.values()}
    project = {INPUT_CELL: len(INPUT_PORTS)} | {array["cell"]: 4 + len(array["bits"]) for array in design["array"]}
    found = {}
    counts = {"devices": 0, "capacitors": 0, "instances": 0}
    for cell, (_, elements) in cells.items():
        for words in elements:
            nodes, model, parameters = _element(words)
            if model in kit:
                if set(parameters) != {"w", "l"}:
                    raise BlockError(f"{cell} {words[0]}: parameters {', '.join(parameters) or 'none'}, not w and l")
                size = kit[model]
                if cell == "cccta":
                    counts["capacitors" if size == 2 else "devices"] += 1
            elif model in project and cell == "cccta":
                if parameters:
                    raise BlockError(f"{cell} {words[0]}: a project subcircuit takes no parameters")
                size = project[model]
                counts["instances"] += 1
            else:
                raise BlockError(f"{cell} {words[0]}: {model} is neither a kit device nor a project subcircuit")
            if len(nodes) != size:
                raise BlockError(f"{cell} {words[0]}: {len(nodes)} nodes on {model}, not {size}")
            key = (cell, words[0].lower())
            if key in found:
                raise BlockError(f"{cell} {words[0]} is written twice")
            found[key] = (nodes, model, parameters)

    # Expected elements from the design
    cell = design["input"]
    wanted = {(INPUT_CELL, "xpull"): (["PIN", "BIAS", "VSS", "VSS"], MODELS["nfet"],
                                      cell["pulldown_finger_um"], cell["pulldown_l_um"])}
    for stage, inner, outer in (("1", "PIN", "MID"), ("2", "MID", "OUT")):
        wanted[(INPUT_CELL, f"xinv{stage}n")] = ([outer, inner, "VSS", "VSS"], MODELS["nfet"],
                                                cell["inverter_nfet_w_um"], cell["inverter_l_um"])
        wanted[(INPUT_CELL, f"xinv{stage}p")] = ([outer, inner, "VDD", "VDD"], MODELS["pfet"],
                                                cell["inverter_pfet_w_um"], cell["inverter_l_um"])
    for group in design["device"]:
        name = group["name"]
        fingers = [key for key, written in found.items() if key[0] == "cccta" and written[1] in MODELS.values()
                   and re.fullmatch(rf"x{re.escape(name.lower())}_\d+", key[1])]
        if len(fingers) != group["fingers"]:
            raise BlockError(f"group {name} has {len(fingers)} fingers in the netlist, not {group['fingers']}")
        for finger in range(group["fingers"]):
            wanted[("cccta", f"x{name.lower()}_{finger}")] = (
                [group[key] for key in ("drain", "gate", "source", "bulk")], MODELS[group["kind"]],
                group["finger_um"], group["l_um"])
    for capacitor in design.get("capacitor", []):
        for unit in range(capacitor["count"]):
            wanted[("cccta", f"x{capacitor['name'].lower()}_{unit}")] = (
                [capacitor["top"], capacitor["bottom"]], CAPACITOR_MODELS[capacitor["model"]],
                capacitor["w_um"], capacitor["l_um"])
    for array in design["array"]:
        wanted[("cccta", f"x{array['name'].lower()}")] = (
            ["VDD", "VSS", array["reference"], array["output"], *array["bits"]], array["cell"], None, None)
        for pin, bit in zip(array["pins"], array["bits"]):
            wanted[("cccta", f"xin_{pin.lower()}")] = (["VDD", "VSS", "IBIAS", pin, bit], INPUT_CELL, None, None)

    # Compare element by element
    for key, (nodes, model, width, length) in wanted.items():
        if key not in found:
            raise BlockError(f"{key[0]} lacks {key[1]}")
        written = found[key]
        if written[0] != nodes or written[1] != model:
            raise BlockError(f"{key[0]} {key[1]}: {' '.join(written[0])} {written[1]}, not {' '.join(nodes)} {model}")
        if width is not None and (written[2]["w"], written[2]["l"]) != (_number(width), _number(length)):
            raise BlockError(f"{key[0]} {key[1]}: w={written[2]['w']} l={written[2]['l']}, "
                             f"not w={_number(width)} l={_number(length)}")
    extra = sorted(f"{key[0]} {key[1]}" for key in found if key not in wanted)
    if extra:
        raise BlockError(f"the netlist holds elements the design does not: {', '.join(extra)}")
    return counts


# Command

def write(design_path: str | Path, out: str | Path) -> dict[str, int]:
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    if Path(design_path).resolve() in (out.resolve(), partial.resolve()):
        raise BlockError(f"--out {out} would overwrite the design; name another netlist")
    design = read_design(design_path)
    text = netlist(design, str(design_path))
    out.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text(text)

    # Check the text as written, so that a netlister fault fails the build
    try:
        counts = check(partial.read_text(), design)
    except BlockError as error:
        partial.unlink()
        raise CheckError(f"the written netlist fails its check, so it is not kept: {error}") from None
    partial.replace(out)
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rotor_trim.block",
                                     description="Write the CCCTA block netlist from a design.")
    parser.add_argument("design", type=Path, help="design file that rotor-trim size wrote")
    parser.add_argument("--out", type=Path, default=Path("build") / "netlists" / "cccta.spice",
                        help="netlist (default: build/netlists/cccta.spice)")
    arguments = parser.parse_args(argv)
    try:
        counts = write(arguments.design, arguments.out)
    except CheckError as error:
        print(f"rotor-trim: {error}", file=sys.stderr)
        return 1
    except BlockError as error:
        print(f"rotor-trim: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"rotor-trim: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}: {counts['devices']} devices, {counts['capacitors']} capacitors, "
          f"{counts['instances']} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
