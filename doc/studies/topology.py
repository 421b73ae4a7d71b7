"""Topology study of the CCCTA"""

from __future__ import annotations

import datetime
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "src") not in sys.path:
    sys.path.insert(0, str(ROOT / "src"))

from rotor_trim import sizing  # noqa: E402
from rotor_trim.gmid import table as tables  # noqa: E402

SPEC = ROOT / "specs" / "cccta.toml"
OUT = ROOT / "build" / "topology"
VDD = 1.8
SWEEP = np.linspace(-0.05, 0.05, 101)
SCREEN = np.linspace(-0.05, 0.05, 21)
STEP_V = 1e-3
NL_LIMIT_PCT = 1.0
IDD_LIMIT_A = 300e-6
HEADROOM = ("tt_cold", "ss", "tt_hot")
CORNER_LABELS = {"tt": "tt 27 C", "ss": "ss 27 C", "ff": "ff 27 C", "tt_cold": "tt -40 C", "tt_hot": "tt 125 C"}

# Choices of the two alternatives
X_PAIR_GM_ID, X_PAIR_L_UM = 18.0, 1.0
MIRROR_GM_IDS = (10.0, 8.0, 6.0)
SOURCE_GM_IDS = (8.0, 6.0)
TAIL_GM_ID, TAIL_L_UM = 15.0, 1.0
G_PFET_GM_ID, G_PFET_L_UM = 10.0, 0.5
LEG_GM_ID, LEG_L_UM = 10.0, 0.5
PAIR_GM_IDS = (16.0, 15.0, 14.0, 13.0, 12.0, 11.0, 10.0, 9.0, 8.0, 7.0, 6.0, 5.0)
PLAIN_LENGTHS_UM = (0.5, 1.0, 2.0)
SHARED_LENGTHS_UM = (0.15, 0.18)
MIRROR_LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
BANDWIDTH_TARGET_HZ = sizing.BANDWIDTH_TARGET_HZ

# Bias diodes run at a fraction of the tail they feed, so that the arrays and diodes cost little
BIAS_SHARE = 1 / 8

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


class StudyError(Exception):
    pass


# Device lookups

def amps(corner: sizing.Corner, device: sizing.Group, vgs: float, vds: float, vsb: float = 0.0) -> float:
    if vgs <= 0.05:
        return 0.0
    try:
        return sizing.current(corner, device, vgs, max(vds, 0.0), vsb).id_per_um * device.w_um
    except tables.TableError as error:
        # Treat a device far below threshold as off, which the bracket of the pair solver reaches
        if "no current" in str(error):
            return 0.0
        raise


def point(corner: sizing.Corner, device: sizing.Group, vgs: float, vds: float, vsb: float = 0.0) -> tables.Point:
    return sizing.current(corner, device, vgs, max(vds, 0.0), vsb)


def at_current(corner: sizing.Corner, device: sizing.Group, current: float, vds: float, vsb: float = 0.0) -> tables.Point:
    return sizing.gate_voltage(corner, device, current, vds, vsb)


def width_for(corner: sizing.Corner, kind: str, gm_id: float, l_um: float, current: float, vds: float,
              vsb: float = 0.0) -> tuple[int, float]:
    """Fingers and finger width inside the tables' 3 to 5 um bin; one 3 um finger at the least."""
    density = corner.table(kind).at_gmid(gm_id, l_um, vds, vsb)
    width = current / density.id_per_um
    fingers = max(1, math.ceil(width / sizing.FINGER_RANGE_UM[1]))
    return fingers, max(width / fingers, sizing.FINGER_RANGE_UM[0])


def root(function, low: float, high: float, tolerance: float = 1e-10, least: float = 1e-13) -> float:
    """Root of a monotonic function: false position (Illinois), with a bisection whenever it stalls."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise StudyError(f"no root between {low:.4f} and {high:.4f} ({at_low:.3g}, {at_high:.3g})")
    side = 0
    for step in range(200):
        width = abs(high - low)
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        if step % 4 == 3 or not min(low, high) < middle < max(low, high):
            middle = (low + high) / 2
        at_middle = function(middle)
        if abs(at_middle) <= least:
            return middle
        if at_middle * at_high < 0:
            low, at_low = high, at_high
            high, at_high = middle, at_middle
            side = 0
        else:
            high, at_high = middle, at_middle
            if side == 1:
                at_low /= 2
            side = 1
        if abs(high - low) < tolerance or abs(high - low) == width and width < 1e-6:
            return high
    raise StudyError("the root did not settle")


# Pair on an ideal tail

_last_source: dict = {}


def solve_pair(corner: sizing.Corner, left: sizing.Group, right: sizing.Group, gate_left: float, gate_right: float,
               tail: float, drains) -> dict:
    """Source node and drain currents of an nfet pair; drains(i_left, i_right) gives both drain voltages."""
    drain_left, drain_right = drains(tail / 2, tail / 2)
    for _ in range(40):
        def excess(source):
            return (amps(corner, left, gate_left - source, drain_left - source, source)
                    + amps(corner, right, gate_right - source, drain_right - source, source) - tail)

        # Start near the last solution of this pair, because sweeps and trims move it little
        key = (corner.name, left.name, left.fingers, left.l_um)
        near = _last_source.get(key)
        try:
            if near is None:
                raise StudyError("no earlier solution")
            source = root(excess, max(near - 0.01, 0.0), near + 0.01)
        except StudyError:
            source = root(excess, 0.0, min(0.6, min(gate_left, gate_right) - 0.1))
        _last_source[key] = source
        i_left = amps(corner, left, gate_left - source, drain_left - source, source)
        i_right = tail - i_left
        new_left, new_right = drains(i_left, i_right)
        change = max(abs(new_left - drain_left), abs(new_right - drain_right))
        drain_left, drain_right = new_left, new_right
        if change < 1e-7:
            break
    else:
        raise StudyError(f"{left.name} at {corner.name}: the pair's drains did not settle")
    return {"source": source, "left": i_left, "right": i_right, "drain_left": drain_left, "drain_right": drain_right,
            "point_left": point(corner, left, gate_left - source, drain_left - source, source),
            "point_right": point(corner, right, gate_right - source, drain_right - source, source)}


def diode_vgs(corner: sizing.Corner, device: sizing.Group, current: float) -> float:
    return sizing.diode(corner, device, current).vgs


def fed_diode(corner: sizing.Corner, copy: sizing.Group, copy_vgs: float, diode: sizing.Group,
              supply_side: bool) -> tuple[float, float]:
    """A copy that feeds a diode of the other kind: the copy current and the diode node voltage."""
    node = VDD / 2
    for _ in range(60):
        vds = VDD - node if supply_side else node
        current = amps(corner, copy, copy_vgs, vds)
        vgs = diode_vgs(corner, diode, current)
        new = vgs if supply_side else VDD - vgs
        if abs(new - node) < 1e-7:
            return current, new
        node = new
    raise StudyError(f"{diode.name} at {corner.name}: the diode fed by {copy.name} did not settle")


# Candidate model

@dataclass
class Candidate:
    name: str
    groups: dict[str, sizing.Group]
    choices: dict = field(default_factory=dict)

    def __getitem__(self, name: str) -> sizing.Group:
        return self.groups[name]


def make(name, kind, drain, gate, source, size: tuple[int, float], l_um, role) -> sizing.Group:
    fingers, finger_um = size
    return sizing.group(name, kind, drain, gate, source, fingers, l_um, role, finger_um)


# x stage of both alternatives: pair folded into nfet diodes, pfets as DC sources

def x_groups(nominal: sizing.Corner, target: dict, l_nfet: float, l_pfet: float, mirror_gm_id: float,
             source_gm_id: float) -> tuple[dict, float]:
    ia = 2 / (X_PAIR_GM_ID * target["rx_kohm"] * 1e3)
    pair = width_for(nominal, "nfet", X_PAIR_GM_ID, X_PAIR_L_UM, ia / 2, 0.5, 0.25)
    mirror = width_for(nominal, "nfet", mirror_gm_id, l_nfet, ia / 2, 0.8)
    source = width_for(nominal, "pfet", source_gm_id, l_pfet, ia, 0.8)
    tail = width_for(nominal, "nfet", TAIL_GM_ID, TAIL_L_UM, ia, 0.3)
    items = [
        make("x_m1", "nfet", "xd1", "Y", "xs", pair, X_PAIR_L_UM, "pair device on Y"),
        make("x_m2", "nfet", "xd2", "X", "xs", pair, X_PAIR_L_UM, "pair device on X"),
        make("x_tail", "nfet", "xs", "bna", "VSS", tail, TAIL_L_UM, "tail IA"),
        make("x_p1", "pfet", "xd1", "bpa", "VDD", source, l_pfet, "fold source IA on xd1"),
        make("x_p2", "pfet", "xd2", "bpa", "VDD", source, l_pfet, "fold source IA on xd2"),
        make("x_n1", "nfet", "xd1", "xd1", "VSS", mirror, l_nfet, "fold diode of the Y device"),
        make("x_n2", "nfet", "xd2", "xd2", "VSS", mirror, l_nfet, "fold diode of the X device"),
        make("x_n2c", "nfet", "xu", "xd2", "VSS", mirror, l_nfet, "copy of the X fold into the inverting leg"),
        make("x_pu", "pfet", "xu", "bpa", "VDD", source, l_pfet, "leg source IA"),
        make("x_n3", "nfet", "xu", "xu", "VSS", mirror, l_nfet, "leg diode"),
        make("x_n1x", "nfet", "X", "xd1", "VSS", mirror, l_nfet, "copy of the Y fold into X"),
        make("x_n3x", "nfet", "X", "xu", "VSS", mirror, l_nfet, "copy of the leg into X"),
        make("x_px", "pfet", "X", "bpa", "VDD", source, l_pfet, "output source IA into X"),
        make("x_n1z", "nfet", "Z", "xd1", "VSS", mirror, l_nfet, "copy of the Y fold into Z"),
        make("x_n3z", "nfet", "Z", "xu", "VSS", mirror, l_nfet, "copy of the leg into Z"),
        make("x_pz", "pfet", "Z", "bpa", "VDD", source, l_pfet, "output source IA into Z"),
    ]
    return {item.name: item for item in items}, ia


def solve_x(corner: sizing.Corner, groups: dict, ia: float, ref: float, vx: float) -> dict:
    """The folded x stage with Y and Z at REF and X held at vx; pfet sources ideal."""
    def drains(i_left, i_right):
        return diode_vgs(corner, groups["x_n1"], ia - i_left), diode_vgs(corner, groups["x_n2"], ia - i_right)

    pair = solve_pair(corner, groups["x_m1"], groups["x_m2"], ref, vx, ia, drains)
    d1, d2 = pair["drain_left"], pair["drain_right"]

    # Inverting leg: the copy of the X fold sinks from a source of IA, the rest fills the leg diode
    node = 0.8
    for _ in range(60):
        copy = amps(corner, groups["x_n2c"], d2, node)
        new = diode_vgs(corner, groups["x_n3"], ia - copy)
        if abs(new - node) < 1e-7:
            break
        node = new
    else:
        raise StudyError(f"x stage at {corner.name}: the inverting leg did not settle")
    leg = ia - copy
    out = {}
    for side, volts in (("x", vx), ("z", ref)):
        out[f"x_n1{side}"] = amps(corner, groups[f"x_n1{side}"], d1, volts)
        out[f"x_n3{side}"] = amps(corner, groups[f"x_n3{side}"], node, volts)
    ix = ia - out["x_n1x"] - out["x_n3x"]
    iz = ia - out["x_n1z"] - out["x_n3z"]
    currents = {"x_m1": pair["left"], "x_m2": pair["right"], "x_tail": ia, "x_p1": ia, "x_p2": ia,
                "x_n1": ia - pair["left"], "x_n2": ia - pair["right"], "x_n2c": copy, "x_pu": ia, "x_n3": leg,
                "x_px": ia, "x_pz": ia, **out}
    nodes = {"xs": pair["source"], "xd1": d1, "xd2": d2, "xu": node, "X": vx, "Z": ref}
    return {"pair": pair, "ix": ix, "iz": iz, "currents": currents, "nodes": nodes}


def x_rx(corner, groups, ia, ref) -> float:
    found = solve_x(corner, groups, ia, ref, ref)
    return sizing.rx_ohm(found["pair"]["point_right"].gm_id, ia)


def x_offset(corner: sizing.Corner, groups: dict, ia: float, ref: float) -> tuple[float, dict]:
    """Sigma of iz with X open: the X and Z copies of the nfet folds and the two pfet output sources."""
    found = solve_x(corner, groups, ia, ref, ref)
    nodes, currents = found["nodes"], found["currents"]
    terms = {}
    for name, gate in (("x_n1", "xd1"), ("x_n3", "xu")):
        copy = groups[f"{name}z"]
        gm = point(corner, copy, nodes[gate], ref).gm_id * currents[f"{name}z"]
        terms[f"{name}x / {name}z"] = gm * sizing.MISMATCH_V_UM["nfet"] / math.sqrt(copy.area_um2)
    source = groups["x_pz"]
    gm = at_current(corner, source, ia, VDD - ref).gm_id * ia
    terms["x_px / x_pz"] = gm * sizing.MISMATCH_V_UM["pfet"] / math.sqrt(source.area_um2)
    return math.sqrt(sum(value**2 for value in terms.values())), terms


def x_poles(corner, groups, ia, ref, target) -> dict[str, float]:
    """Poles of X (with the source capacitance) and of the three fold nodes, from cgg only."""
    found = solve_x(corner, groups, ia, ref, ref)
    nodes, currents = found["nodes"], found["currents"]
    rx = x_rx(corner, groups, ia, ref)
    at_x = target["source_cap_pf"] * 1e-12 + found["pair"]["point_right"].cgg_per_um * groups["x_m2"].w_um
    poles = {"X": 1 / (2 * math.pi * rx * at_x)}
    for node, diode, copies in (("xd1", "x_n1", ("x_n1x", "x_n1z")), ("xd2", "x_n2", ("x_n2c",)),
                                ("xu", "x_n3", ("x_n3x", "x_n3z"))):
        own = point(corner, groups[diode], nodes[node], nodes[node])
        load = own.cgg_per_um * groups[diode].w_um
        load += sum(point(corner, groups[copy], nodes[node], ref).cgg_per_um * groups[copy].w_um for copy in copies)
        poles[node] = own.gm_id * currents[diode] / (2 * math.pi * load)
    return poles


def bandwidth(poles: dict[str, float]) -> float:
    """Slowest path: X pole with the leg path (two fold poles) in series."""
    return 1 / math.sqrt(poles["X"] ** -2 + poles["xd2"] ** -2 + poles["xu"] ** -2)


def choose_x(nominal: sizing.Corner, target: dict) -> tuple[dict, float, dict]:
    """Mirrors of least area that meet the z offset and bandwidth targets at the nominal corner."""
    ref = target["ref"]
    options = []
    for mirror_gm_id in MIRROR_GM_IDS:
        for source_gm_id in SOURCE_GM_IDS:
            for l_nfet in MIRROR_LENGTHS_UM:
                for l_pfet in MIRROR_LENGTHS_UM:
                    try:
                        groups, ia = x_groups(nominal, target, l_nfet, l_pfet, mirror_gm_id, source_gm_id)
                    except tables.TableError:
                        continue
                    options.append((sum(item.area_um2 for item in groups.values()), groups, ia))

    # IA for Rx depends on the pair only, so it is trimmed once
    _, groups, ia = options[0]
    ia = sizing.solve_bias(lambda amps_a: x_rx(nominal, groups, amps_a, ref), target["rx_kohm"] * 1e3, ia,
                           "IA for Rx")

    # Walk up in area to the first that meets both targets
    best = None
    for area, groups, _ in sorted(options, key=lambda item: item[0]):
        sigma, _ = x_offset(nominal, groups, ia, ref)
        if 3 * sigma > sizing.OFFSET_TARGET_A:
            continue
        reach = bandwidth(x_poles(nominal, groups, ia, ref, target))
        if best is None or reach > best[0]:
            best = (reach, area, groups)
        if reach >= BANDWIDTH_TARGET_HZ:
            return groups, ia, {"area_um2": area, "bw_hz": reach, "offset_3sigma": 3 * sigma, "met": True}
    if best is None:
        raise StudyError(f"no folded x stage meets a z offset of {sizing.OFFSET_TARGET_A * 1e6:g} uA")
    reach, area, groups = best
    print(f"  no folded x stage meets both targets; the widest bandwidth at the offset target is "
          f"{reach / 1e6:.1f} MHz", flush=True)
    return groups, ia, {"area_um2": area, "bw_hz": reach, "met": False}


# Transconductor of "plain": one class-A pair on its own tail for each output

def plain_groups(nominal: sizing.Corner, target: dict, gm_id: float, l_um: float) -> tuple[dict, float]:
    ib = 2 * target["gm_ma_v"] * 1e-3 / gm_id
    pair = width_for(nominal, "nfet", gm_id, l_um, ib / 2, 0.5, 0.25)
    pfet = width_for(nominal, "pfet", G_PFET_GM_ID, G_PFET_L_UM, ib / 2, 0.8)
    tail = width_for(nominal, "nfet", TAIL_GM_ID, TAIL_L_UM, ib, 0.3)
    items = []
    for out, diode_gate, out_gate in (("op", "Z", "REF"), ("on", "REF", "Z")):
        node = out.upper()
        items += [
            make(f"{out}_m1", "nfet", f"{out}_d", diode_gate, f"{out}_s", pair, l_um, f"pair device on {diode_gate}, into the diode"),
            make(f"{out}_m2", "nfet", node, out_gate, f"{out}_s", pair, l_um, f"pair device on {out_gate}, into {node}"),
            make(f"{out}_tail", "nfet", f"{out}_s", "bnb", "VSS", tail, TAIL_L_UM, f"tail IB of the {node} pair"),
            make(f"{out}_dp", "pfet", f"{out}_d", f"{out}_d", "VDD", pfet, G_PFET_L_UM, "pfet diode"),
            make(f"{out}_cp", "pfet", node, f"{out}_d", "VDD", pfet, G_PFET_L_UM, f"pfet copy into {node}"),
        ]
    return {item.name: item for item in items}, ib


def solve_plain(corner: sizing.Corner, groups: dict, ib: float, ref: float, vz: float) -> dict:
    found = {"currents": {}, "nodes": {}}
    for out, gate_left, gate_right in (("op", vz, ref), ("on", ref, vz)):
        def drains(i_left, i_right, out=out):
            return VDD - diode_vgs(corner, groups[f"{out}_dp"], i_left), ref

        pair = solve_pair(corner, groups[f"{out}_m1"], groups[f"{out}_m2"], gate_left, gate_right, ib, drains)
        copy = amps(corner, groups[f"{out}_cp"], VDD - pair["drain_left"], VDD - ref)
        found[f"i{out}"] = copy - pair["right"]
        found["currents"].update({f"{out}_m1": pair["left"], f"{out}_m2": pair["right"], f"{out}_tail": ib,
                                  f"{out}_dp": pair["left"], f"{out}_cp": copy})
        found["nodes"].update({f"{out}_s": pair["source"], f"{out}_d": pair["drain_left"], out.upper(): ref})
    return found


# Transconductor of "shared": one short pair, both drain currents copied to both outputs

def shared_groups(nominal: sizing.Corner, target: dict, gm_id: float, l_um: float) -> tuple[dict, float]:
    ib = 2 * target["gm_ma_v"] * 1e-3 / gm_id
    pair = width_for(nominal, "nfet", gm_id, l_um, ib / 2, 0.4, 0.25)
    pfet = width_for(nominal, "pfet", G_PFET_GM_ID, G_PFET_L_UM, ib / 2, 0.8)
    leg = width_for(nominal, "nfet", LEG_GM_ID, LEG_L_UM, ib / 2, 0.8)
    tail = width_for(nominal, "nfet", TAIL_GM_ID, TAIL_L_UM, ib, 0.3)
    items = [
        make("s_m1", "nfet", "s_d1", "Z", "s_s", pair, l_um, "pair device on Z"),
        make("s_m2", "nfet", "s_d2", "REF", "s_s", pair, l_um, "pair device on REF"),
        make("s_tail", "nfet", "s_s", "bnb", "VSS", tail, TAIL_L_UM, "tail IB"),
        make("s_d1p", "pfet", "s_d1", "s_d1", "VDD", pfet, G_PFET_L_UM, "pfet diode of the Z device"),
        make("s_d2p", "pfet", "s_d2", "s_d2", "VDD", pfet, G_PFET_L_UM, "pfet diode of the REF device"),
        make("s_c1op", "pfet", "OP", "s_d1", "VDD", pfet, G_PFET_L_UM, "copy of the Z device into OP"),
        make("s_c2on", "pfet", "ON", "s_d2", "VDD", pfet, G_PFET_L_UM, "copy of the REF device into ON"),
        make("s_c1l", "pfet", "s_l1", "s_d1", "VDD", pfet, G_PFET_L_UM, "copy of the Z device into its leg"),
        make("s_c2l", "pfet", "s_l2", "s_d2", "VDD", pfet, G_PFET_L_UM, "copy of the REF device into its leg"),
        make("s_n1", "nfet", "s_l1", "s_l1", "VSS", leg, LEG_L_UM, "leg diode of the Z device"),
        make("s_n2", "nfet", "s_l2", "s_l2", "VSS", leg, LEG_L_UM, "leg diode of the REF device"),
        make("s_n2op", "nfet", "OP", "s_l2", "VSS", leg, LEG_L_UM, "leg copy of the REF device out of OP"),
        make("s_n1on", "nfet", "ON", "s_l1", "VSS", leg, LEG_L_UM, "leg copy of the Z device out of ON"),
    ]
    return {item.name: item for item in items}, ib


def solve_shared(corner: sizing.Corner, groups: dict, ib: float, ref: float, vz: float) -> dict:
    def drains(i_left, i_right):
        return (VDD - diode_vgs(corner, groups["s_d1p"], i_left), VDD - diode_vgs(corner, groups["s_d2p"], i_right))

    pair = solve_pair(corner, groups["s_m1"], groups["s_m2"], vz, ref, ib, drains)
    vsg1, vsg2 = VDD - pair["drain_left"], VDD - pair["drain_right"]
    leg1, node1 = fed_diode(corner, groups["s_c1l"], vsg1, groups["s_n1"], supply_side=True)
    leg2, node2 = fed_diode(corner, groups["s_c2l"], vsg2, groups["s_n2"], supply_side=True)
    currents = {"s_m1": pair["left"], "s_m2": pair["right"], "s_tail": ib, "s_d1p": pair["left"],
                "s_d2p": pair["right"], "s_c1l": leg1, "s_c2l": leg2, "s_n1": leg1, "s_n2": leg2,
                "s_c1op": amps(corner, groups["s_c1op"], vsg1, VDD - ref),
                "s_c2on": amps(corner, groups["s_c2on"], vsg2, VDD - ref),
                "s_n2op": amps(corner, groups["s_n2op"], node2, ref),
                "s_n1on": amps(corner, groups["s_n1on"], node1, ref)}
    nodes = {"s_s": pair["source"], "s_d1": pair["drain_left"], "s_d2": pair["drain_right"], "s_l1": node1,
             "s_l2": node2, "OP": ref, "ON": ref}
    return {"iop": currents["s_c1op"] - currents["s_n2op"], "ion": currents["s_c2on"] - currents["s_n1on"],
            "currents": currents, "nodes": nodes}


SOLVERS = {"plain": solve_plain, "shared": solve_shared}
MAKERS = {"plain": plain_groups, "shared": shared_groups}


def g_gm(solver, corner, groups, ib, ref) -> float:
    """Mean of gm of io+ and of -io- at vz = 0."""
    plus, minus = solver(corner, groups, ib, ref, ref + STEP_V), solver(corner, groups, ib, ref, ref - STEP_V)
    return ((plus["iop"] - minus["iop"]) - (plus["ion"] - minus["ion"])) / (4 * STEP_V)


def trimmed_ib(solver, corner, groups, ib, target) -> float:
    gm = target["gm_ma_v"] * 1e-3

    # Narrow the bracket when its top is more than the pair can carry with its gates at REF
    for span in (3.0, 2.0, 1.5):
        try:
            return sizing.solve_bias(lambda amps_b: g_gm(solver, corner, groups, amps_b, target["ref"]), gm,
                                     ib, f"IB for gm at {corner.name}", reach=span)
        except StudyError as error:
            failure = error
    raise failure


def g_sweep(solver, corner, groups, ib, ref, sweep=SWEEP) -> dict:
    swept = [solver(corner, groups, ib, ref, ref + value) for value in sweep]
    op = np.array([item["iop"] for item in swept])
    on = np.array([item["ion"] for item in swept])
    return {"nl_op_pct": sizing.nonlinearity_pct(sweep, op), "nl_on_pct": sizing.nonlinearity_pct(sweep, on),
            "gm_op": np.polyfit(sweep, op, 1)[0], "gm_on": -np.polyfit(sweep, on, 1)[0]}


def choose_g(name: str, every: dict, target: dict, lengths) -> tuple[dict, float, list]:
    """Per length, the highest gm/ID whose nonlinearity after trim at tt -40 C stays under the limit;
    then the length of least trimmed IB at tt 27 C."""
    solver, maker = SOLVERS[name], MAKERS[name]
    cold, nominal = every["tt_cold"], every["tt"]
    tried, passing = [], []
    for l_um in lengths:
        for gm_id in PAIR_GM_IDS:
            try:
                groups, ib = maker(nominal, target, gm_id, l_um)
                ib_cold = trimmed_ib(solver, cold, groups, ib, target)
                swept = g_sweep(solver, cold, groups, ib_cold, target["ref"], SCREEN)
                if max(swept["nl_op_pct"], swept["nl_on_pct"]) <= NL_LIMIT_PCT:
                    swept = g_sweep(solver, cold, groups, ib_cold, target["ref"])
            except (tables.TableError, sizing.SizingError, StudyError) as error:
                tried.append({"l_um": l_um, "gm_id": gm_id, "error": str(error)})
                print(f"  {name}: L {l_um:g} um, gm/ID {gm_id:g}: no solution ({error})", flush=True)
                continue
            worst = max(swept["nl_op_pct"], swept["nl_on_pct"])
            found = {"l_um": l_um, "gm_id": gm_id, "ib_cold_ua": ib_cold * 1e6, "nl_pct": worst}
            tried.append(found)
            print(f"  {name}: L {l_um:g} um, gm/ID {gm_id:g}: IB {ib_cold * 1e6:.1f} uA at tt -40 C, "
                  f"NL {worst:.3f} %", flush=True)
            if worst <= NL_LIMIT_PCT:
                ib_tt = trimmed_ib(solver, nominal, groups, ib, target)
                passing.append((ib_tt, l_um, gm_id))
                break
    if not passing:
        raise StudyError(f"{name}: no gm/ID on the list keeps the nonlinearity under {NL_LIMIT_PCT:g} %")
    ib_tt, l_um, gm_id = min(passing)
    groups, ib = maker(nominal, target, gm_id, l_um)
    return groups, ib, tried + [{"chosen": (l_um, gm_id)}]


# Headroom

def margin(corner, device: sizing.Group, vgs: float, vds: float, vsb: float = 0.0) -> tuple[float, float]:
    found = point(corner, device, vgs, vds, vsb)
    return vds, vds - found.vdsat


def source_margin(corner, device: sizing.Group, current: float, vds: float) -> tuple[float, float]:
    return vds, vds - at_current(corner, device, current, vds).vdsat


def x_margins(corner, groups, ia, ref) -> tuple[dict, dict]:
    found = solve_x(corner, groups, ia, ref, ref)
    nodes = found["nodes"]
    rows = {
        "x_tail": source_margin(corner, groups["x_tail"], ia, nodes["xs"]),
        "x_m1": margin(corner, groups["x_m1"], ref - nodes["xs"], nodes["xd1"] - nodes["xs"], nodes["xs"]),
        "x_m2": margin(corner, groups["x_m2"], ref - nodes["xs"], nodes["xd2"] - nodes["xs"], nodes["xs"]),
        "x_p1, x_p2": source_margin(corner, groups["x_p1"], ia, VDD - max(nodes["xd1"], nodes["xd2"])),
        "x_n1, x_n2 (diodes)": margin(corner, groups["x_n1"], nodes["xd1"], nodes["xd1"]),
        "x_n2c": margin(corner, groups["x_n2c"], nodes["xd2"], nodes["xu"]),
        "x_pu": source_margin(corner, groups["x_pu"], ia, VDD - nodes["xu"]),
        "x_n3 (diode)": margin(corner, groups["x_n3"], nodes["xu"], nodes["xu"]),
        "x_n1x, x_n1z": margin(corner, groups["x_n1x"], nodes["xd1"], ref),
        "x_n3x, x_n3z": margin(corner, groups["x_n3x"], nodes["xu"], ref),
        "x_px, x_pz": source_margin(corner, groups["x_px"], ia, VDD - ref),
    }
    return rows, nodes


def g_margins(name, corner, groups, ib, ref) -> tuple[dict, dict]:
    found = SOLVERS[name](corner, groups, ib, ref, ref)
    nodes = found["nodes"]
    if name == "plain":
        rows = {
            "op_tail, on_tail": source_margin(corner, groups["op_tail"], ib, nodes["op_s"]),
            "op_m1, on_m1": margin(corner, groups["op_m1"], ref - nodes["op_s"], nodes["op_d"] - nodes["op_s"], nodes["op_s"]),
            "op_m2, on_m2": margin(corner, groups["op_m2"], ref - nodes["op_s"], ref - nodes["op_s"], nodes["op_s"]),
            "op_dp, on_dp (diodes)": margin(corner, groups["op_dp"], VDD - nodes["op_d"], VDD - nodes["op_d"]),
            "op_cp, on_cp": margin(corner, groups["op_cp"], VDD - nodes["op_d"], VDD - ref),
        }
    else:
        rows = {
            "s_tail": source_margin(corner, groups["s_tail"], ib, nodes["s_s"]),
            "s_m1, s_m2": margin(corner, groups["s_m1"], ref - nodes["s_s"], nodes["s_d1"] - nodes["s_s"], nodes["s_s"]),
            "s_d1p, s_d2p (diodes)": margin(corner, groups["s_d1p"], VDD - nodes["s_d1"], VDD - nodes["s_d1"]),
            "s_c1op, s_c2on": margin(corner, groups["s_c1op"], VDD - nodes["s_d1"], VDD - ref),
            "s_c1l, s_c2l": margin(corner, groups["s_c1l"], VDD - nodes["s_d1"], VDD - nodes["s_l1"]),
            "s_n1, s_n2 (diodes)": margin(corner, groups["s_n1"], nodes["s_l1"], nodes["s_l1"]),
            "s_n2op, s_n1on": margin(corner, groups["s_n2op"], nodes["s_l2"], ref),
        }
    return rows, nodes


def pin_margins(corner, ia, ib) -> dict:
    """The trim-array pins, with bias diodes at BIAS_SHARE of the tails."""
    nominal_pfet = sizing.density(sizing.corners()[0], "pfet", sizing.BIAS_PFET_GM_ID, sizing.BIAS_L_UM, 0.8)
    nominal_nfet = sizing.density(sizing.corners()[0], "nfet", sizing.SHUNT_GM_ID, sizing.BIAS_L_UM, 0.6)
    pa = make("b_pa", "pfet", "ba", "ba", "VDD", (sizing.fingers_for(ia * BIAS_SHARE / nominal_pfet.id_per_um),
                                                  sizing.FINGER_UM), sizing.BIAS_L_UM, "")
    nb = make("b_nb", "nfet", "bnb", "bnb", "VSS", (sizing.fingers_for(ib * BIAS_SHARE / nominal_nfet.id_per_um),
                                                    sizing.FINGER_UM), sizing.BIAS_L_UM, "")
    ba = VDD - diode_vgs(corner, pa, ia * BIAS_SHARE)
    bb = diode_vgs(corner, nb, ib * BIAS_SHARE)
    return {"IA array output (node ba)": (ba, ba - sizing.IA_PIN_LEAST_V),
            "IB array output (node bnb)": (bb, sizing.IB_PIN_MOST_V - bb)}


# Alternatives end to end

def study_alternative(name: str, every: dict, target: dict, x_chosen: dict, ia_guess: float,
                      units: dict) -> dict:
    ref, solver = target["ref"], SOLVERS[name]
    print(f"sizing the {name} transconductor", flush=True)
    lengths = PLAIN_LENGTHS_UM if name == "plain" else SHARED_LENGTHS_UM
    g_chosen, ib_guess, tried = choose_g(name, every, target, lengths)

    # Trim at five corners; arrays carry BIAS_SHARE of the tails
    print(f"trimming the {name} candidate at five corners", flush=True)
    needed_a = {key: sizing.solve_bias(lambda amps_a, c=corner: x_rx(c, x_chosen, amps_a, ref),
                                       target["rx_kohm"] * 1e3, ia_guess, "IA")
                for key, corner in every.items()}
    needed_b = {key: trimmed_ib(solver, corner, g_chosen, ib_guess, target) for key, corner in every.items()}
    trims = {"ia": sizing.make_trim("IA", {k: v * BIAS_SHARE for k, v in needed_a.items()}, target["bits"]),
             "ib": sizing.make_trim("IB", {k: v * BIAS_SHARE for k, v in needed_b.items()}, target["bits"])}
    coded = {key: {"ia": trims["ia"].at(trims["ia"].codes[key]) / BIAS_SHARE,
                   "ib": trims["ib"].at(trims["ib"].codes[key]) / BIAS_SHARE} for key in every}
    ibias = units["ia"] * trims["ia"].lsb
    ib_reference = units["ib"] * trims["ib"].lsb

    # Current by line at tt
    ia, ib = coded["tt"]["ia"], coded["tt"]["ib"]
    g_tt = solver(every["tt"], g_chosen, ib, ref, ref)
    lines = {"x stage: fold sources, leg source, X and Z sources (5 x IA)": 5 * ia}
    if name == "plain":
        lines["OP pair, diode and copy side (tail IB)"] = g_tt["currents"]["op_dp"] + g_tt["currents"]["op_cp"]
        lines["ON pair, diode and copy side (tail IB)"] = g_tt["currents"]["on_dp"] + g_tt["currents"]["on_cp"]
    else:
        currents = g_tt["currents"]
        lines["pair into its two pfet diodes (tail IB)"] = currents["s_d1p"] + currents["s_d2p"]
        lines["pfet copies into the two leg diodes"] = currents["s_c1l"] + currents["s_c2l"]
        lines["pfet copies into OP and ON"] = currents["s_c1op"] + currents["s_c2on"]
    lines["IA array output, copy into the tail diode, copy into the source diode (3 x IA/8)"] = 3 * ia * BIAS_SHARE
    lines["IB array output into the tail diode (IB/8)"] = ib * BIAS_SHARE
    lines["IB array reference"] = ib_reference
    lines["IBIAS"] = ibias
    lines["total"] = sum(lines.values())

    # Nonlinearity at tt -40 C at the exactly trimmed IB
    cold = every["tt_cold"]
    swept = g_sweep(solver, cold, g_chosen, needed_b["tt_cold"], ref)

    # Offset and bandwidth at tt
    sigma, terms = x_offset(every["tt"], x_chosen, ia, ref)
    poles = x_poles(every["tt"], x_chosen, ia, ref, target)

    headroom = {}
    for key in HEADROOM:
        corner = every[key]
        rows, nodes = x_margins(corner, x_chosen, coded[key]["ia"], ref)
        g_rows, g_nodes = g_margins(name, corner, g_chosen, coded[key]["ib"], ref)
        rows.update(g_rows)
        rows.update(pin_margins(corner, coded[key]["ia"], coded[key]["ib"]))
        headroom[key] = {"rows": rows, "nodes": {**nodes, **g_nodes}}

    return {"name": name, "x": x_chosen, "g": g_chosen, "tried": tried, "needed_a": needed_a, "needed_b": needed_b,
            "coded": coded, "lines": lines, "swept": swept, "ib_cold": needed_b["tt_cold"],
            "ia_cold": needed_a["tt_cold"], "offset_3sigma": 3 * sigma, "offset_terms": terms, "poles": poles,
            "bw": bandwidth(poles), "headroom": headroom, "rx_tt": x_rx(every["tt"], x_chosen, ia, ref),
            "gm_tt": g_gm(solver, every["tt"], g_chosen, ib, ref)}


def study_fvf(design: sizing.Design, every: dict) -> dict:
    """The chosen design's own figures, and its nonlinearity again at 101 points and the exact IB."""
    target, ref = design.target, design.target["ref"]
    ib_cold = design.trims["ib"].needed["tt_cold"]
    swept = [sizing.solve_g(every["tt_cold"], design.sizes, ib_cold, ref + value, target) for value in SWEEP]
    op = np.array([item["iop"] for item in swept])
    on = np.array([item["ion"] for item in swept])
    predictions = design.predictions
    headroom = {}
    for key in HEADROOM:
        found = predictions[key]
        x, g = found["x"], found["g"]
        nodes = {"xsy": x["y"]["source"], "xdy": x["y"]["drain"], "xsx": x["x"]["source"], "xdx": x["x"]["drain"],
                 "xpd": x["x"]["diodes"]["xpd"], "X": x["vx"], "gsp": g["z"]["source"], "gdp": g["z"]["drain"],
                 "gsn": g["ref"]["source"], "gdn": g["ref"]["drain"], "gpp": g["ref"]["diodes"]["gpp"],
                 "gpn": g["z"]["diodes"]["gpn"]}
        headroom[key] = {"rows": {name: (None, value) for name, value in found["margins"].items()}, "nodes": nodes}
    nominal = predictions["tt"]
    return {"name": "fvf", "lines": dict(nominal["idd"]),
            "swept": {"nl_op_pct": sizing.nonlinearity_pct(SWEEP, op), "nl_on_pct": sizing.nonlinearity_pct(SWEEP, on),
                      "gm_op": np.polyfit(SWEEP, op, 1)[0], "gm_on": -np.polyfit(SWEEP, on, 1)[0]},
            "design_nl": (predictions["tt_cold"]["nl_op_pct"], predictions["tt_cold"]["nl_on_pct"]),
            "ib_cold": ib_cold, "ia_cold": design.trims["ia"].needed["tt_cold"],
            "offset_3sigma": nominal["offset_z_3sigma_ua"] * 1e-6, "bw": nominal["bw_izix_mhz"] * 1e6,
            "poles": {"X": 1 / (2 * np.pi * nominal["rx_kohm"] * 1e3
                                * (target["source_cap_pf"] + nominal["stage_cap_pf"]) * 1e-12),
                      "xpd": nominal["mirror_pole_mhz"] * 1e6},
            "headroom": headroom, "rx_tt": nominal["rx_kohm"] * 1e3, "gm_tt": nominal["gm_ma_v"] * 1e-3,
            "groups": design.sizes.groups}


# Decks at tt -40 C

def instances(groups) -> list[str]:
    """One instance a finger, because the kit's mismatch follows mult and not m."""
    lines = []
    for item in groups:
        nodes = [{"VSS": "0", "VDD": "vdd"}.get(node, node.lower())
                 for node in (item.drain, item.gate, item.source, item.bulk)]
        for finger in range(item.fingers):
            lines.append(f"x{item.name}_{finger} {' '.join(nodes)} sky130_fd_pr__{item.kind}_01v8 "
                         f"w={item.finger_um:g} l={item.l_um:g}")
    return lines


def deck(name: str, devices: list[sizing.Group], sources: list[str], ref: float) -> str:
    lines = [f"* {name} transconductor at tt -40 C, vz swept over +-50 mV in 101 points",
             f".lib {LIBRARY} tt", ".temp -40",
             f"vdd vdd 0 {VDD}", f"vref ref 0 {ref}", "vz z ref dc 0", "vop op ref dc 0", "von on ref dc 0",
             *sources, *instances(devices),
             ".control", "set num_threads=1", "dc vz -0.05 0.05 0.001", "wrdata sweep.txt i(vop) i(von)", ".endc",
             ".end", ""]
    return "\n".join(lines)


def alternative_deck(result: dict, ref: float) -> str:
    groups = result["g"]
    tails = [item for item in groups.values() if item.name.endswith("tail")]
    sources = [f"i{item.name} {item.drain.lower()} 0 dc {result['ib_cold']:.6e}" for item in tails]
    return deck(result["name"], [item for item in groups.values() if item not in tails], sources, ref)


def fvf_deck(result: dict, ref: float) -> str:
    ib, ia = result["ib_cold"], result["ia_cold"]
    sources = [f"ibp vdd gdp dc {ib:.6e}", f"ibn vdd gdn dc {ib:.6e}",
               f"iay vdd xdy dc {ia:.6e}", f"iax vdd xdx dc {ia:.6e}", f"vy y 0 {ref}"]
    return deck("fvf", list(result["groups"].values()), sources, ref)


def simulate(name: str, text: str) -> dict:
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-n", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=900)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode or not (folder / "sweep.txt").is_file():
        raise StudyError(f"ngspice failed on {name} (see {folder / 'ngspice.log'})")
    data = np.loadtxt(folder / "sweep.txt")
    if data.shape[0] != len(SWEEP):
        raise StudyError(f"{name}: the sweep gave {data.shape[0]} points, not {len(SWEEP)}")
    vz, op, on = data[:, 0], data[:, 1], data[:, 3]
    return {"nl_op_pct": sizing.nonlinearity_pct(vz, op), "nl_on_pct": sizing.nonlinearity_pct(vz, on),
            "gm_op": abs(np.polyfit(vz, op, 1)[0]), "gm_on": abs(np.polyfit(vz, on, 1)[0])}


# Report

def provenance() -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    state = " (with uncommitted changes)" if dirty else ""
    return f"commit {commit}{state} on {datetime.date.today().isoformat()}"


def ua(value: float) -> str:
    return f"{value * 1e6:.1f}"


def report(results: dict, simulated: dict) -> str:
    text = [f"Made by `PYTHONPATH=src .venv/bin/python doc/studies/topology.py` at {provenance()}.", ""]

    text += ["## Supply current at tt 27 C", ""]
    for name, result in results.items():
        text += [f"### {name}", "", "| line | uA |", "|---|---|"]
        for line, value in result["lines"].items():
            label = f"**{line}**" if line == "total" else line
            text.append(f"| {label} | {ua(value)} |")
        text.append("")

    text += ["## Headroom", ""]
    labels = " | ".join(CORNER_LABELS[key] for key in HEADROOM)
    for name, result in results.items():
        text += [f"### {name}", "", "VDS less VDsat (mV):", "", f"| device or pin | {labels} |", "|---|---|---|---|"]
        rows = result["headroom"][HEADROOM[0]]["rows"]
        for row in rows:
            cells = [f"{result['headroom'][key]['rows'][row][1] * 1e3:.0f}" for key in HEADROOM]
            text.append(f"| {row} | " + " | ".join(cells) + " |")
        text += ["", "| node | " + labels + " |", "|---|---|---|---|"]
        for node in result["headroom"][HEADROOM[0]]["nodes"]:
            cells = [f"{result['headroom'][key]['nodes'][node]:.3f}" for key in HEADROOM]
            text.append(f"| {node} | " + " | ".join(cells) + " |")
        text.append("")

    text += ["## Nonlinearity at tt -40 C after trim", "",
             "| candidate | IB (uA) | gm io+ table / ngspice (mA/V) | NL io+ table (%) | NL io+ ngspice (%) "
             "| NL io- table (%) | NL io- ngspice (%) |", "|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        swept, sim = result["swept"], simulated.get(name)
        sim_cells = (f"{sim['nl_op_pct']:.3f}", f"{sim['nl_on_pct']:.3f}", f"{sim['gm_op'] * 1e3:.3f}") if sim \
            else ("not run", "not run", "not run")
        text.append(f"| {name} | {ua(result['ib_cold'])} | {swept['gm_op'] * 1e3:.3f} / {sim_cells[2]} | "
                    f"{swept['nl_op_pct']:.3f} | {sim_cells[0]} | {swept['nl_on_pct']:.3f} | {sim_cells[1]} |")
    text.append("")

    text += ["## z offset and bandwidth at tt 27 C", "",
             "| candidate | 3 sigma (uA) | devices counted | Rx (kOhm) | iz/ix -3 dB (MHz) |", "|---|---|---|---|---|"]
    for name, result in results.items():
        counted = ", ".join(result.get("offset_terms", {"x_ma_x / x_ma_z": 0, "x_px / x_pz": 0}))
        text.append(f"| {name} | {result['offset_3sigma'] * 1e6:.2f} | {counted} | {result['rx_tt'] / 1e3:.3f} | "
                    f"{result['bw'] / 1e6:.1f} |")
    text.append("")
    return "\n".join(text)


def main() -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    every = {corner.name: corner for corner in sizing.corners()}
    print("sizing the fvf design with rotor_trim.sizing", flush=True)
    design = sizing.size(SPEC, log=lambda line: print(f"  {line}", flush=True))
    target = design.target
    units = design.reference_units

    print("sizing the folded x stage of the alternatives", flush=True)
    x_chosen, ia_guess, x_found = choose_x(every["tt"], target)
    print(f"  gate area {x_found['area_um2']:.0f} um2, iz/ix bandwidth {x_found['bw_hz'] / 1e6:.1f} MHz", flush=True)

    results = {name: study_alternative(name, every, target, x_chosen, ia_guess, units) for name in ("plain", "shared")}
    print("recomputing the fvf nonlinearity at 101 points", flush=True)
    results["fvf"] = study_fvf(design, every)

    print("simulating three decks at tt -40 C", flush=True)
    decks = {"plain": alternative_deck(results["plain"], target["ref"]),
             "shared": alternative_deck(results["shared"], target["ref"]),
             "fvf": fvf_deck(results["fvf"], target["ref"])}
    with ThreadPoolExecutor(len(decks)) as pool:
        simulated = dict(zip(decks, pool.map(lambda item: simulate(*item), decks.items())))

    # Choices of the alternatives for the record
    for name in ("plain", "shared"):
        chosen = results[name]["tried"][-1]["chosen"]
        pair = results[name]["g"]["op_m1" if name == "plain" else "s_m1"]
        print(f"{name}: pair L {chosen[0]:g} um, gm/ID {chosen[1]:g} at tt 27 C, {pair.fingers} x {pair.finger_um:g} um; "
              f"IB needed {', '.join(f'{k} {v * 1e6:.1f}' for k, v in results[name]['needed_b'].items())} uA; "
              f"IA needed {', '.join(f'{k} {v * 1e6:.1f}' for k, v in results[name]['needed_a'].items())} uA; "
              f"gm at tt {results[name]['gm_tt'] * 1e3:.3f} mA/V; poles "
              f"{', '.join(f'{k} {v / 1e6:.1f}' for k, v in results[name]['poles'].items())} MHz")
    for name in ("plain", "shared"):
        print(f"{name} transconductor: " + ", ".join(f"{g.name} {g.fingers}x{g.finger_um:.2f}/{g.l_um:g}"
                                                     for g in results[name]["g"].values()))
    print("x stage of the alternatives: " + ", ".join(f"{g.name} {g.fingers}x{g.finger_um:.2f}/{g.l_um:g}"
                                                       for g in x_chosen.values()))
    print(f"fvf: design NL at tt -40 C (21 points, code IB) io+ {results['fvf']['design_nl'][0]:.3f} %, "
          f"io- {results['fvf']['design_nl'][1]:.3f} %")
    text = report(results, simulated)
    (OUT / "tables.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
