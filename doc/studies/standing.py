"""Standing output current over temperature"""

from __future__ import annotations

import argparse
import copy
import datetime
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from rotor_trim import block, calbench, loops, opbench
from rotor_trim.gmid.sweep import library
from rotor_trim.sizing import CORNERS

LIMIT_UA = 1.0
GROUPS = ("g_fp", "g_fn", "g_np", "g_nn", "g_mp_out", "g_mp_fb", "g_mn_out", "g_mn_fb", "g_dp", "g_dn", "g_cp", "g_cn")
MIRROR = ("g_dp", "g_dn", "g_cp", "g_cn")
SIGNAL = ("g_mp_out", "g_mp_fb", "g_mn_out", "g_mn_fb")
FOLLOWERS = ("g_fp", "g_fn")

# The op deck and the cal deck solve the same operating point, so io+ must agree closely
AGREE_UA = 0.005


class StudyError(Exception):
    pass


# Variants

@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    change: Callable[[dict], None]


def groups(design: dict, names: tuple[str, ...]) -> list[dict]:
    found = {item["name"]: item for item in design["device"]}
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"the design holds no group {', '.join(missing)}")
    return [found[name] for name in names]


def lengthen(names: tuple[str, ...], l_um: float) -> Callable[[dict], None]:
    """Set L and scale the finger counts by the same factor, so W/L and the current density stay."""
    def change(design: dict) -> None:
        for item in groups(design, names):
            scale = l_um / item["l_um"]
            fingers = item["fingers"] * scale
            if abs(fingers - round(fingers)) > 1e-9:
                raise StudyError(f"{item['name']}: {item['fingers']} fingers x {scale:g} is not a whole count")
            item["fingers"], item["l_um"] = int(round(fingers)), l_um
    return change


def fingers(counts: dict[str, int]) -> Callable[[dict], None]:
    def change(design: dict) -> None:
        for item in groups(design, tuple(counts)):
            item["fingers"] = counts[item["name"]]
    return change


def both(*changes: Callable[[dict], None]) -> Callable[[dict], None]:
    def change(design: dict) -> None:
        for step in changes:
            step(design)
    return change


VARIANTS = (
    Variant("design", "build/design.toml as it is", lambda design: None),
    Variant("balance_middle", "pfet mirror at L = 0.5 um with its ratio set for the middle of -40 to 125 C",
            fingers({"g_dp": 10, "g_dn": 10, "g_cp": 31, "g_cn": 31})),
    Variant("signal_2um", "signal devices and followers at L = 2 um, fingers doubled, pfet mirror as built",
            lengthen(SIGNAL + FOLLOWERS, 2.0)),
    Variant("mirror_1um", "pfet mirror at L = 1 um, fingers doubled, one copy finger fewer",
            both(lengthen(MIRROR, 1.0), fingers({"g_cp": 49, "g_cn": 49}))),
    Variant("mirror_1um_12", "pfet mirror at L = 1 um with 12 diode and 37 copy fingers, W/L 3/4 of the design's",
            both(lengthen(MIRROR, 1.0), fingers({"g_dp": 12, "g_dn": 12, "g_cp": 37, "g_cn": 37}))),
    Variant("mirror_2um", "pfet mirror at L = 2 um, fingers four times, two copy fingers fewer",
            both(lengthen(MIRROR, 2.0), fingers({"g_cp": 98, "g_cn": 98}))),
    Variant("mirror_1um_signal_2um", "mirror_1um and signal_2um together",
            both(lengthen(MIRROR, 1.0), fingers({"g_cp": 49, "g_cn": 49}), lengthen(SIGNAL + FOLLOWERS, 2.0))),
)


# Decks and runs

def header(folder: Path, process: str, temp: int) -> Path:
    path = folder / f"header_{process}_{temp}.spice"
    path.write_text(f"* {process} {temp} C\n.lib {library()} {process}\n.temp {temp}\n")
    return path


def cells(design: dict, folder: Path, name: str, source: Path) -> tuple[Path, str]:
    """The variant's block netlist beside includes of the array netlists, and the whole text for the op bench."""
    arrays = [source / f"{entry['cell']}.spice" for entry in opbench.arrays(design).values()]
    for path in arrays:
        if not path.is_file():
            raise StudyError(f"no array netlist at {path}")
    text = block.netlist(design, f"variant {name} of build/design.toml")
    block.check(text, design)
    path = folder / name / "cccta.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f".include {array.resolve()}\n" for array in arrays) + text)
    return path, "".join(array.read_text() for array in arrays) + text


def cal_point(design: dict, head: Path, netlist: Path, corner: str, folder: Path) -> dict[str, float]:
    out = opbench.simulate(calbench.deck(design, str(head), str(netlist.resolve()), corner, design["target"]["vdd"]), folder, "cal")
    try:
        named = calbench.read(out)
        nl = calbench.nonlinearity(folder / calbench.SWEEP_FILE, design["target"]["ref"])
        return calbench.figures(named, nl, calbench.response(folder / calbench.RESPONSE_FILE))
    except opbench.BenchError as error:
        raise StudyError(f"{folder}: {error}") from None


def op_deck(design: dict, devices: list, head: Path, netlist: Path, corner: str) -> str:
    """The op bench's operating point and device lines, then io+ over vz in AC."""
    cap = design["target"]["source_cap_pf"]
    lines = [f"* standing study op point of {opbench.CELL} at {corner}", f".include {head}", f".include {netlist.resolve()}",
             "", *opbench.sources(design, design["target"]["vdd"], opbench.codes(design, corner), f"cx X 0 {cap}p"), "",
             opbench.instance(), "", ".control", "set num_threads=1", "op", *opbench.measure_lines(devices, design),
             "alter vz ac = 1", loops.sweep(), "let gm = -i(vop)", "wrdata gm.txt gm", "echo opbench value done 1",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_point(design: dict, text: str, head: Path, netlist: Path, corner: str, folder: Path) -> dict:
    """Least saturation margin as the op bench judges it, id and VDS of finger 0 of every g_ group, and gm's -3 dB."""
    try:
        devices, _ = opbench.judged(text, design, corner)
        out = opbench.simulate(op_deck(design, devices, head, netlist, corner), folder, "op")
        found, named = opbench.read(out, devices, (*opbench.CURRENT_VALUES, *opbench.PIN_VALUES, "done"))
        least, device, _ = opbench.least_margin(devices, found)
        core = [item for item in devices if item.group in SIGNAL + MIRROR]
        least_core, device_core, _ = opbench.least_margin(core, found)
        idd = opbench.supply(opbench.pin_currents(named))
        gm_bw = loops.bandwidth(*loops.read_complex(folder / "gm.txt"))["bw_hz"]
    except opbench.BenchError as error:
        raise StudyError(f"{folder}: {error}") from None
    except loops.LoopError as error:
        raise StudyError(f"{folder}: io+ over vz: {error}") from None
    fingers = {}
    for group in GROUPS:
        label = f"{group}_0"
        if label not in found:
            raise StudyError(f"{folder}: the op deck printed no {label}")
        vds, _, current, _ = found[label]
        fingers[group] = (abs(current), abs(vds))
    return {"margin_mv": least * 1e3, "margin_device": device.label, "margin_core_mv": least_core * 1e3,
            "margin_core_device": device_core.label, "op_ua": named["current_op"] * 1e6,
            "on_ua": named["current_on"] * 1e6, "idd_ua": idd * 1e6, "gm_bw_mhz": gm_bw / 1e6, "fingers": fingers}


def loop_point(design: dict, head: Path, netlist: Path, corner: str, folder: Path) -> dict[str, float]:
    """Phase margin of the four follower loops as the op bench breaks them."""
    try:
        nodes = opbench.loop_nodes(design)
        split_cells = folder / "loop_cells.spice"
        folder.mkdir(parents=True, exist_ok=True)
        split_cells.write_text(opbench.loop_netlist(netlist.read_text(), list(nodes.values())))
        out = opbench.simulate(opbench.loop_deck(design, str(head), str(split_cells), corner, design["target"]["vdd"]), folder, "loop")
        if "opbench value done 1" not in out:
            raise StudyError(f"the loop deck did not finish; see {folder / 'loop.log'}")
        return {loop: found["margin_deg"] for loop, found in opbench.margins(folder, design).items()}
    except opbench.BenchError as error:
        raise StudyError(f"{folder}: {error}") from None


def counts(design: dict) -> dict[str, int]:
    return {item["name"]: item["fingers"] for item in groups(design, GROUPS)}


def split(found: dict, count: dict[str, int]) -> dict[str, float]:
    """io+ as the nfet copy error, the pfet copy error and the finger ratio, in uA.

    io+ = n_out i(mp_out) - n_cn i(cn), with i the current of one finger. Every finger of a
    group sits on the same nets, so each copy differs from its own diode side by VDS alone.
    """
    fingers = found["fingers"]
    out, fb = fingers["g_mp_out"][0], fingers["g_mp_fb"][0]
    copy, diode = fingers["g_cn"][0], fingers["g_dn"][0]
    n_out, n_cn = count["g_mp_out"], count["g_cn"]
    parts = {"nfet_ua": n_out * (out - fb) * 1e6, "pfet_ua": -n_cn * (copy - diode) * 1e6,
             "ratio_ua": (n_out * fb - n_cn * diode) * 1e6}
    parts["sum_ua"] = sum(parts.values())
    parts["nfet_pct"] = 100 * (out / fb - 1)
    parts["pfet_pct"] = 100 * (copy / diode - 1)
    parts["fb_ua"] = count["g_mn_fb"] * fingers["g_mn_fb"][0] * 1e6
    return parts


def point(design: dict, name: str, label: str, head: Path, netlist: Path, text: str, folder: Path) -> dict:
    where = folder / name / label
    cal = cal_point(design, head, netlist, label, where)
    op = op_point(design, text, head, netlist, label, where)
    op["loops"] = loop_point(design, head, netlist, label, where)
    if abs(cal["op_standing_ua"] - op["op_ua"]) > AGREE_UA:
        raise StudyError(f"{name} {label}: io+ reads {cal['op_standing_ua']:+.4f} uA in the cal deck and "
                         f"{op['op_ua']:+.4f} uA in the op deck")
    parts = split(op, counts(design))
    if abs(parts["sum_ua"] - op["op_ua"]) > AGREE_UA:
        raise StudyError(f"{name} {label}: the fingers give io+ = {parts['sum_ua']:+.4f} uA, the op deck "
                         f"{op['op_ua']:+.4f} uA")
    return {"cal": cal, "op": op, "split": parts}


# Report

def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "src", "build/design.toml"],
                           capture_output=True, text=True).stdout
    return head + (" with uncommitted changes to the package" if dirty.strip() else "")


def show_design(results: dict) -> None:
    print("\nfinger 0 of each transconductor group, design as built: id (uA) / VDS (V, magnitude)")
    print(f"{'group':10}" + "".join(f"{label:>18}" for label, *_ in CORNERS))
    for group in GROUPS:
        cells_text = [f"{results[label]['op']['fingers'][group][0] * 1e6:8.3f} / {results[label]['op']['fingers'][group][1]:.3f}"
                      for label, *_ in CORNERS]
        print(f"{group:10}" + "".join(f"{text:>18}" for text in cells_text))
    print("\nio+ at vz = 0 by copy, design as built")
    rows = (("mn_fb current (uA)", "fb_ua", "{:.3f}"), ("nfet copy out/fb - 1 (%)", "nfet_pct", "{:+.3f}"),
            ("pfet copy cn/dn - 1 (%)", "pfet_pct", "{:+.3f}"), ("nfet copy part (uA)", "nfet_ua", "{:+.3f}"),
            ("pfet copy part (uA)", "pfet_ua", "{:+.3f}"), ("finger ratio part (uA)", "ratio_ua", "{:+.3f}"),
            ("sum (uA)", "sum_ua", "{:+.3f}"))
    print(f"{'':26}" + "".join(f"{label:>10}" for label, *_ in CORNERS))
    for title, key, form in rows:
        print(f"{title:26}" + "".join(f"{form.format(results[label]['split'][key]):>10}" for label, *_ in CORNERS))
    print(f"{'io+ cal deck (uA)':26}" + "".join(f"{results[label]['cal']['op_standing_ua']:>+10.3f}" for label, *_ in CORNERS))
    print(f"{'io- cal deck (uA)':26}" + "".join(f"{results[label]['cal']['on_standing_ua']:>+10.3f}" for label, *_ in CORNERS))


def zeroing(result: dict, count: dict[str, int]) -> float:
    """Copy count that would zero io+.

    OP is held, so an added copy finger lowers io+ by one finger's current and moves nothing else.
    """
    fingers = result["op"]["fingers"]
    return count["g_mp_out"] * fingers["g_mp_out"][0] / fingers["g_cn"][0]


def worst_at(results: dict, count: dict[str, int], copies: float) -> float:
    """Worst io+ in uA over the corners with another copy count, the diode side as simulated."""
    found = [(zeroing(results[label], count) - copies) * results[label]["op"]["fingers"]["g_cn"][0] * 1e6
             for label, *_ in CORNERS]
    return max(found, key=abs)


def best_count(results: dict, count: dict[str, int]) -> tuple[int, float]:
    """Whole copy count of least worst |io+| over the corners, with that worst in uA."""
    needed = [zeroing(results[label], count) for label, *_ in CORNERS]
    worst = {trial: worst_at(results, count, trial) for trial in range(math.floor(min(needed)), math.ceil(max(needed)) + 1)}
    chosen = min(worst, key=lambda trial: abs(worst[trial]))
    return chosen, worst[chosen]


def area(design: dict, names: tuple[str, ...]) -> float:
    return sum(item["fingers"] * item["finger_um"] * item["l_um"] for item in groups(design, names))


def row(name: str, values: list[str]) -> str:
    return f"{name:22}" + "".join(f"{value:>10}" for value in values)


def show_variants(every: dict[str, dict], designs: dict[str, dict]) -> None:
    labels = [label for label, *_ in CORNERS]
    print(f"\nio+ at vz = 0 (uA), limit +-{LIMIT_UA:g} uA")
    print(row("variant", [*labels, "worst"]))
    for name, results in every.items():
        values = [results[label]["cal"]["op_standing_ua"] for label in labels]
        worst = max(values, key=abs)
        print(row(name, [f"{value:+.3f}" for value in (*values, worst)]) + ("" if abs(worst) <= LIMIT_UA else "  miss"))

    print("\ncopy fingers (g_cp, g_cn) that would zero io+, the whole count of least worst |io+| and its worst (uA),")
    print("and the worst (uA) with the count that zeroes io+ at tt 27 C")
    print(row("variant", [*labels, "built", "best", "worst", "27 C"]))
    for name, results in every.items():
        count = counts(designs[name])
        chosen, worst = best_count(results, count)
        print(row(name, [f"{zeroing(results[label], count):.2f}" for label in labels]
                  + [f"{count['g_cn']}", f"{chosen}", f"{worst:+.3f}",
                     f"{worst_at(results, count, zeroing(results['tt'], count)):+.3f}"]))

    print("\ncopy errors by variant (%): nfet out/fb - 1, pfet cn/dn - 1; VSG of g_dn and VDS of g_mp_fb (V)")
    for name, results in every.items():
        parts = [results[label]["split"] for label in labels]
        fingers = [results[label]["op"]["fingers"] for label in labels]
        print(row(name, [f"{part['nfet_pct']:+.2f}" for part in parts]) + "  nfet")
        print(row("", [f"{part['pfet_pct']:+.2f}" for part in parts]) + "  pfet")
        print(row("", [f"{found['g_dn'][1]:.3f}" for found in fingers]) + "  VSG g_dn")
        print(row("", [f"{found['g_mp_fb'][1]:.3f}" for found in fingers]) + "  VDS g_mp_fb")

    for title, key, form in (("gm of io+ (mA/V)", "gm_op_ma_v", "{:.4f}"), ("gm of io- (mA/V)", "gm_on_ma_v", "{:.4f}"),
                             ("nonlinearity io+ (%)", "nl_op_pct", "{:.3f}"), ("nonlinearity io- (%)", "nl_on_pct", "{:.3f}"),
                             ("iz/ix -3 dB (MHz)", "bw_izix_mhz", "{:.2f}"), ("supply current (uA)", "idd_ua", "{:.1f}"),
                             ("z offset (uA)", "iz_offset_ua", "{:+.4f}")):
        print(f"\n{title}")
        for name, results in every.items():
            print(row(name, [form.format(results[label]["cal"][key]) for label in labels]))
    print("\nio+ -3 dB over vz (MHz)")
    for name, results in every.items():
        print(row(name, [f"{results[label]['op']['gm_bw_mhz']:.1f}" for label in labels]))
    print("\nleast phase margin of the four follower loops (deg), and of g_z and g_ref")
    for name, results in every.items():
        print(row(name, [f"{min(results[label]['op']['loops'].values()):.1f}" for label in labels]))
        print(row("", [f"{results[label]['op']['loops']['g_z']:.1f}/{results[label]['op']['loops']['g_ref']:.1f}"
                       for label in labels]))
    for title, key, device in (("least saturation margin (mV), every judged device", "margin_mv", "margin_device"),
                               ("least saturation margin (mV), signal devices and pfet mirror", "margin_core_mv",
                                "margin_core_device")):
        print(f"\n{title}")
        for name, results in every.items():
            print(f"{name:22}" + "".join(f"{results[label]['op'][key]:>7.1f} {results[label]['op'][device]:<12}"
                                         for label in labels))
    print("\ngate area W x L (um2): pfet mirror, signal devices and followers, whole transconductor")
    for name, design in designs.items():
        print(row(name, [f"{area(design, MIRROR):.0f}", f"{area(design, SIGNAL + FOLLOWERS):.0f}",
                         f"{area(design, GROUPS):.0f}"]))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="io+ at vz = 0 of the design and of sizing variants at the five corners.")
    parser.add_argument("--design", type=Path, default=Path("build") / "design.toml")
    parser.add_argument("--arrays", type=Path, default=Path("build") / "netlists",
                        help="folder of trim_ia_b5.spice and trim_ib_b5.spice")
    parser.add_argument("--out", type=Path, default=Path("build") / "standing")
    parser.add_argument("--only", nargs="+", help="variants to run (default: all)")
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = [variant for variant in VARIANTS if not arguments.only or variant.name in arguments.only]
    if arguments.only and len(chosen) != len(set(arguments.only)):
        print(f"unknown variant among {' '.join(arguments.only)}; the variants are "
              f"{' '.join(variant.name for variant in VARIANTS)}", file=sys.stderr)
        return 2
    workers = max(1, len(os.sched_getaffinity(0)))
    print(f"standing current study at {commit()}, {datetime.date.today()}, {workers} ngspice at a time", flush=True)

    # Build every variant's design
    try:
        base = opbench.load_design(arguments.design)
        designs = {}
        for variant in chosen:
            design = copy.deepcopy(base)
            variant.change(design)
            block.check_design(design)
            designs[variant.name] = design
            changed = [f"{item['name']} {item['fingers']} x {item['finger_um']:g}/{item['l_um']:g}"
                       for item in groups(design, GROUPS) if item != next(old for old in base["device"]
                                                                           if old["name"] == item["name"])]
            print(f"{variant.name}: {variant.about}" + (f" ({', '.join(changed)})" if changed else ""), flush=True)
    except (StudyError, opbench.BenchError, block.BlockError) as error:
        print(f"standing study failed: {error}", file=sys.stderr)
        return 1

    # Write every header and netlist before the runs, so that no run reads a file being written
    try:
        heads = {label: header(folder, process, temp) for label, process, temp in CORNERS}
        netlists = {name: cells(design, folder, name, arguments.arrays) for name, design in designs.items()}
    except (StudyError, block.BlockError, opbench.BenchError) as error:
        print(f"standing study failed: {error}", file=sys.stderr)
        return 1

    # Run every variant at every corner, one ngspice a core of this process's affinity
    def task(job):
        name, corner = job
        result = point(designs[name], name, corner[0], heads[corner[0]], *netlists[name], folder)
        print(f"{name} {corner[0]}: io+ {result['cal']['op_standing_ua']:+.3f} uA", flush=True)
        return job, result

    jobs = [(variant.name, corner) for variant in chosen for corner in CORNERS]
    every = {variant.name: {} for variant in chosen}
    try:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for (name, corner), result in pool.map(task, jobs):
                every[name][corner[0]] = result
    except (StudyError, block.BlockError, opbench.BenchError) as error:
        print(f"standing study failed: {error}", file=sys.stderr)
        return 1

    if "design" in every:
        show_design(every["design"])
    show_variants(every, designs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
