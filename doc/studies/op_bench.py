"""Second simulations of the op bench"""

from __future__ import annotations

import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

from rotor_trim import loops, opbench, prediction
from rotor_trim.gmid.sweep import library

CORNER = "tt"
IDD_BAR = 0.005
VDSAT_BAR = 0.4
MARGIN_BAR_DEG = 1.0


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def cells_text(netlist: Path, design: dict) -> str:
    """The block netlist, with the arrays' netlists from beside it where it lacks their subcircuits."""
    text = netlist.read_text()
    held = opbench.subcircuits(text)
    for entry in opbench.arrays(design).values():
        if entry["cell"].lower() not in held:
            text = (netlist.parent / f"{entry['cell']}.spice").read_text() + text
    return text


def every_device(text: str) -> list[tuple[str, str, str, str]]:
    """Path, kind, drain and source of every kit transistor below xdut."""
    cells = opbench.subcircuits(text)
    top = opbench.block(cells)
    found = []

    def walk(cell: opbench.Subcircuit, within: str, ports: dict[str, str]) -> None:
        for element in cell.elements:
            if element.model in opbench.KIT:
                drain, source = (opbench.node(net, within, ports) for net in (element.nodes[0], element.nodes[2]))
                found.append((f"m.{within}.{element.name}.m{element.model}", opbench.KIT[element.model], drain, source))
            elif element.model in cells:
                inner = cells[element.model]
                walk(inner, f"{within}.{element.name}",
                     {port: opbench.node(net, within, ports) for port, net in zip(inner.ports, element.nodes)})
            elif element.model != opbench.CAPACITOR:
                raise opbench.BenchError(f"{element.name} is an instance of {element.model}, which the netlist lacks")

    walk(top, "xdut", {port.lower(): "0" if port == "VSS" else port.lower() for port in opbench.PORTS})
    return found


def second_deck(design: dict, header: Path, netlist: Path, grounded: list, judged: list) -> str:
    """Drain currents of every device on VSS, the pin currents, and vgs and vth of every judged device."""
    cap = design["target"]["source_cap_pf"]
    vdd = design["target"]["vdd"]
    lines = [f"* rotor-trim op bench second simulation at {CORNER}", f".include {header}", f".include {netlist}", "",
             *opbench.sources(design, vdd, opbench.codes(design, CORNER), f"cx X 0 {cap}p"), "", opbench.instance(), "",
             ".control", "set num_threads=1", "op"]
    for index, (path, *_) in enumerate(grounded):
        lines += [f"let g{index} = @{path}[id]", f"echo opbench value grounded{index} $&g{index}"]
    for index, device in enumerate(judged):
        lines += [f"let vgs{index} = @{device.path}[vgs]", f"let vth{index} = @{device.path}[vth]",
                  f"let vds{index} = @{device.path}[vds]", f"let sat{index} = @{device.path}[vdsat]",
                  f"echo opbench device {device.label} $&vgs{index} $&vth{index} $&vds{index} $&sat{index}"]
    for pin in ("Z", "OP", "ON"):
        lines += [f"let in_{pin.lower()} = -i(v{pin.lower()})", f"echo opbench value current_{pin.lower()} $&in_{pin.lower()}"]
    lines += ["echo opbench value done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Check the op bench's figures against second simulations at tt 27 C.")
    parser.add_argument("design", type=Path)
    parser.add_argument("--netlist", type=Path, default=Path("build") / "netlists" / "cccta.spice",
                        help="block netlist; the arrays' netlists are taken from beside it where it lacks them")
    parser.add_argument("--out", type=Path, default=Path("build") / "studies" / "op_bench")
    parser.add_argument("--doc", type=Path, default=Path("doc") / "studies" / "op_bench.md")
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design = opbench.load_design(arguments.design)
    kit = library()

    # Write the header and cells as signoff does
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* {CORNER}\n.lib {kit} tt\n.temp 27\n.param vdd={design['target']['vdd']}\n")
    cells.write_text(cells_text(arguments.netlist, design))

    # Run the bench itself
    print(f"running the op bench at {CORNER} in {folder / 'bench'}", flush=True)
    (folder / "bench").mkdir(exist_ok=True)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder / "bench"), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": str(design["target"]["vdd"]),
                   "PYTHONPATH": "src"}
    result = subprocess.run([sys.executable, "-m", "rotor_trim.opbench", "run", "--design", str(arguments.design)],
                            capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr, flush=True)
    if result.returncode != 0:
        print("the op bench failed, so nothing can be compared", file=sys.stderr)
        return 1
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    bench_loops = {loop: (float(margin), float(unity)) for loop, margin, unity in
                   re.findall(r"^loop (\w+): margin (\S+) deg at (\S+) MHz$", result.stdout, re.MULTILINE)}

    # Second deck: currents to VSS and op-point values of the judged devices
    print("running the second operating point", flush=True)
    text = cells.read_text()
    grounded = [item for item in every_device(text) if item[3] == "0"]
    judged, _ = opbench.judged(text, design, CORNER)
    out = opbench.simulate(second_deck(design, header, cells, grounded, judged), folder / "second", "second")
    wanted = (*[f"grounded{index}" for index in range(len(grounded))], "current_z", "current_op", "current_on", "done")
    values, named = opbench.read(out, judged, wanted)
    to_vss = sum(named[f"grounded{index}"] for index in range(len(grounded)))
    leaving = {pin: max(0.0, -named[f"current_{pin.lower()}"]) for pin in ("Z", "OP", "ON")}
    branches = (to_vss + sum(leaving.values())) * 1e6
    idd_error = branches / figures["idd_ua"] - 1

    # Pick the most strongly inverted judged device and work out its margin by hand
    def overdrive(device):
        vgs, vth = values[device.label][:2]
        return abs(vgs) - abs(vth)

    chosen = max(judged, key=overdrive)
    vgs, vth, vds, vdsat = values[chosen.label]
    hand_vdsat = abs(vgs) - abs(vth)
    bench_values = opbench.read((folder / "bench" / "op.log").read_text(), judged,
                                (*opbench.CURRENT_VALUES, *opbench.PIN_VALUES, "done"))[0]
    bench_margin = opbench.margin(chosen.label, chosen.kind, *bench_values[chosen.label][:2], bench_values[chosen.label][3])
    hand_margin = abs(vds) - hand_vdsat
    vdsat_ratio = abs(vdsat) / hand_vdsat

    # Loop gain of the sizing's own deck at the same source capacitance
    cap = design["target"]["source_cap_pf"]
    print(f"running the sizing's loop deck at {cap:g} pF", flush=True)
    loops.run(loops.loop_deck(design, kit, CORNER, cap), folder / "sizing_loops")
    sizing_loops = {loop: loops.phase_margin(*loops.read_complex(folder / "sizing_loops" / f"loop_{loop}.txt"))
                    for loop in prediction.LOOPS}
    sizing_least = min(item["margin_deg"] for item in sizing_loops.values())
    margin_gap = figures["phase_margin_deg"] - sizing_least

    # Judge each comparison
    checks = {"idd": abs(idd_error) <= IDD_BAR,
              "vdsat": abs(vdsat_ratio - 1) <= VDSAT_BAR and (bench_margin > 0) == (hand_margin > 0),
              "margin": abs(margin_gap) <= MARGIN_BAR_DEG}

    command = f"PYTHONPATH=src .venv/bin/python doc/studies/op_bench.py {arguments.design} --netlist {arguments.netlist}"
    lines = ["# Op bench against second simulations", "",
             f"Made by `{command}` at commit {commit()} on {datetime.date.today().isoformat()}, at tt 27 C and "
             f"{design['target']['vdd']:g} V with the design's tt codes (IA {opbench.codes(design, CORNER)['ia']}, "
             f"IB {opbench.codes(design, CORNER)['ib']}). Each figure of the op bench is set against a simulation "
             "that reaches it another way. The runs are in build/studies/op_bench. The design file's first line reads: "
             f"\"{arguments.design.read_text().splitlines()[0].lstrip('# ')}\".", "",
             "## Supply current", "",
             "The op bench adds the currents into VDD and IBIAS and every current flowing into a signal or trim pin. "
             "The second simulation adds the drain currents of every transistor whose source sits on VSS "
             f"({len(grounded)} devices, arrays, trim inputs and switches included) and the currents that leave "
             f"through Z, OP and ON. They must agree within {100 * IDD_BAR:g} %.", "",
             "| figure | uA |", "|---|---:|",
             f"| op.idd_ua | {figures['idd_ua']:.3f} |",
             f"| drain currents into VSS | {to_vss * 1e6:.3f} |",
             *[f"| leaving through {pin} | {value * 1e6:.4f} |" for pin, value in leaving.items()],
             f"| sum of the branches | {branches:.3f} |",
             f"| difference | {100 * idd_error:+.3f} % |", "",
             "## Saturation margin of one device", "",
             f"The device is {chosen.label} ({chosen.kind}), the judged device with the largest VGS - VTH. Its margin is "
             "worked out again as VDS - (VGS - VTH) from the op-point values of the second simulation, so that a "
             f"VDsat off by a factor of 2 or of the wrong sign shows. VDsat must lie within {100 * VDSAT_BAR:g} % of "
             "VGS - VTH, which is wider than the long-channel ratio that BSIM4 applies, and both margins must have the same sign.",
             "", "| quantity | V |", "|---|---:|",
             f"| vgs | {vgs:.4f} |", f"| vth | {vth:.4f} |", f"| vds | {vds:.4f} |", f"| vdsat (ngspice) | {vdsat:.4f} |",
             f"| VGS - VTH | {hand_vdsat:.4f} |",
             f"| margin in the op bench | {bench_margin:.4f} |",
             f"| VDS - (VGS - VTH) | {hand_margin:.4f} |",
             f"| vdsat / (VGS - VTH) | {vdsat_ratio:.3f} |", "",
             "## Phase margin", "",
             f"The op bench breaks each loop inside the block netlist. The sizing's own deck (rotor_trim.loops.loop_deck, "
             f"ideal bias sources) is run at the same {cap:g} pF at X. The least margins must agree within "
             f"{MARGIN_BAR_DEG:g} degree.", "",
             "| loop | op bench (deg at MHz) | sizing deck (deg at MHz) |", "|---|---:|---:|",
             *[f"| {loop} | {bench_loops[loop][0]:.2f} at {bench_loops[loop][1]:.1f} | "
               f"{item['margin_deg']:.2f} at {item['unity_hz'] / 1e6:.1f} |" for loop, item in sizing_loops.items()],
             f"| least | {figures['phase_margin_deg']:.2f} | {sizing_least:.2f} |", "",
             "## Verdict", "",
             "| comparison | result |", "|---|---|",
             *[f"| {name} | {'agrees' if passed else 'DISAGREES'} |" for name, passed in checks.items()], ""]
    arguments.doc.write_text("\n".join(lines))
    print(f"wrote {arguments.doc}")
    for name, passed in checks.items():
        print(f"{name}: {'agrees' if passed else 'disagrees'}")
    return 0 if all(checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
