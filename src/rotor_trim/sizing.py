"""CCCTA sizing by gm/ID"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import PROJECT, mismatch
from .circuit import CircuitError, check_target, load_spec
from .gmid import table as tables

# Corners of the specification
CORNERS = (("tt", "tt", 27), ("ss", "ss", 27), ("ff", "ff", 27), ("tt_cold", "tt", -40), ("tt_hot", "tt", 125))
CROSSINGS = (("ss_cold", "ss", -40), ("ss_hot", "ss", 125), ("ff_cold", "ff", -40), ("ff_hot", "ff", 125))

# Design targets inside the specification's limits
SUPPLY_LIMIT_A = 300e-6
OFFSET_TARGET_A = 0.8e-6
NONLINEARITY_TARGET_PCT = 0.7
BANDWIDTH_TARGET_HZ = 15e6
SWEEP_V = 0.05
SWEEP_POINTS = 21

# Trim range: the corner currents widened at each end, inside codes 3 from either end
RANGE_MARGIN = 0.10
LEAST_SPAN = 1.5 * (1 + RANGE_MARGIN) / (1 - RANGE_MARGIN)
CODE_MARGIN = 3

# Finger width, inside the 3 to 5 um bin of the tables
FINGER_UM = 4.0
FINGER_RANGE_UM = (3.0, 5.0)

MODELS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
SOLVE_TOLERANCE_V = 1e-6
SOLVE_STEPS = 60


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    """Equal fingers of one device in a topology."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    fingers: int
    finger_um: float
    l_um: float
    role: str

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "nfet" else "VDD"

    @property
    def w_um(self) -> float:
        return self.fingers * self.finger_um

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um


@dataclass
class Corner:
    name: str
    process: str
    temp: int
    folder: Path | None = None

    def table(self, kind: str) -> tables.Table:
        return tables.load(MODELS[kind], self.process, self.temp, self.folder)


def corners(folder: Path | None = None, crossings: bool = False) -> list[Corner]:
    """The specification's five corners, then the four process and temperature crossings if asked."""
    chosen = CORNERS + CROSSINGS if crossings else CORNERS
    return [Corner(name, process, temp, folder) for name, process, temp in chosen]


# Closed forms

def rx_ohm(gm_id: float, pair_current: float) -> float:
    """Rx of the x stage: the inverse gm of one signal device at half the pair current."""
    return 2 / (gm_id * pair_current)


def gm_siemens(gm_id: float, pair_current: float, output_share: float) -> float:
    """gm of the transconductor: both signal devices' gm, each scaled by its share to the output."""
    return output_share * gm_id * pair_current


def nonlinearity_pct(vin: np.ndarray, out: np.ndarray) -> float:
    """Largest deviation from the least-squares line over |slope| x the largest input."""
    garbled = "a nonlinearity needs three or more finite points of equal count"
    try:
        vin, out = np.asarray(vin, float), np.asarray(out, float)
    except (TypeError, ValueError):
        raise SizingError(garbled) from None
    if vin.ndim != 1 or vin.shape != out.shape or len(vin) < 3 or not np.all(np.isfinite(vin) & np.isfinite(out)):
        raise SizingError(garbled)
    if np.ptp(vin) == 0:
        raise SizingError("the input does not move, so it has no nonlinearity")
    slope, offset = np.polyfit(vin, out, 1)

    # Compare the fitted swing with the output level, because a flat output fits a slope of rounding noise
    if abs(slope) * np.ptp(vin) <= 1e-9 * np.max(np.abs(out)):
        raise SizingError("the output does not move with the input, so it has no nonlinearity")
    return float(100 * np.max(np.abs(out - (slope * vin + offset))) / (abs(slope) * np.max(np.abs(vin))))


def greatest(values: dict[str, float], what: str) -> tuple[str, float]:
    """The key and value of the greatest entry; an empty or non-numeric table is refused."""
    return _pick(values, what, max)


def least(values: dict[str, float], what: str) -> tuple[str, float]:
    """The key and value of the least entry; an empty or non-numeric table is refused."""
    return _pick(values, what, min)


def _pick(values: dict[str, float], what: str, pick) -> tuple[str, float]:
    if not values:
        raise SizingError(f"no {what} to compare")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{what} of {key} is {value!r}, not a number")
    key = pick(values, key=values.get)
    return key, float(values[key])


# Device lookups

def current(corner: Corner, group: Group, vgs: float, vds: float, vsb: float) -> tables.Point:
    point = corner.table(group.kind).at_vgs(vgs, group.l_um, vds, vsb)
    return point


def gate_voltage(corner: Corner, group: Group, amps: float, vds: float, vsb: float) -> tables.Point:
    return corner.table(group.kind).at_current(amps / group.w_um, group.l_um, vds, vsb)


def diode(corner: Corner, group: Group, amps: float) -> tables.Point:
    """A diode-connected device: VGS equals VDS."""
    vgs = 0.9
    for _ in range(SOLVE_STEPS):
        point = gate_voltage(corner, group, amps, vgs, 0.0)
        if abs(point.vgs - vgs) < SOLVE_TOLERANCE_V:
            return point
        vgs = point.vgs
    raise SizingError(f"{group.name} at {corner.name}: the diode voltage did not settle")


# Flipped-voltage-follower half

_last: dict = {}

@dataclass
class Half:
    """One follower loop: follower, shunt, and the signal device that shares its source."""

    follower: Group
    shunt: Group
    signal: list[tuple[Group, str]]  # a part, with the held node or the pfet diode that its drain sees
    diodes: dict[str, Group] = field(default_factory=dict)


def solve_half(corner: Corner, half: Half, bias: float, follower_gate: float, signal_gate: float,
               held: dict[str, float], vdd: float) -> dict:
    """Node voltages and currents of one half at a corner, from the tables."""
    # Start from the last solution of this half, because sweeps move it little
    key = (corner.name, corner.folder, half.follower, half.shunt, tuple(half.signal), tuple(half.diodes.items()))
    source, drain, diode_nodes = _last.get(key, (0.25, 0.6, {name: vdd - 1.0 for name in half.diodes}))
    for _ in range(SOLVE_STEPS):
        follower = gate_voltage(corner, half.follower, bias, max(drain - source, 0.0), source)
        new_source = follower_gate - follower.vgs
        if not 0 < new_source < vdd:
            raise SizingError(f"{half.follower.name} at {corner.name}: its source would sit at {new_source:.3f} V")

        # Signal parts at the shared source
        parts = {}
        for group, node in half.signal:
            vds = (held[node] if node in held else diode_nodes[node]) - new_source
            if vds <= 0:
                raise SizingError(f"{group.name} at {corner.name}: no VDS left ({vds:.3f} V)")
            point = current(corner, group, signal_gate - new_source, vds, new_source)
            parts[group.name] = (point, point.id_per_um * group.w_um, vds)

        # pfet diodes fed by the parts that drain into them
        new_nodes = {}
        for node, group in half.diodes.items():
            amps = sum(parts[part.name][1] for part, sink in half.signal if sink == node)
            new_nodes[node] = vdd - diode(corner, group, amps).vgs

        shunt_current = bias + sum(amps for _, amps, _ in parts.values())
        shunt = gate_voltage(corner, half.shunt, shunt_current, new_source, 0.0)
        change = max([abs(new_source - source), abs(shunt.vgs - drain)]
                     + [abs(new_nodes[node] - diode_nodes[node]) for node in new_nodes])
        source, drain, diode_nodes = new_source, shunt.vgs, new_nodes
        if change < SOLVE_TOLERANCE_V:
            break
    else:
        raise SizingError(f"{half.follower.name} at {corner.name}: the follower loop did not settle")

    _last[key] = (source, drain, dict(diode_nodes))
    return {"source": source, "drain": drain, "diodes": diode_nodes, "parts": parts,
            "follower": follower, "shunt": shunt, "shunt_current": shunt_current,
            "names": (half.follower.name, half.shunt.name)}


def copy_current(corner: Corner, copy: Group, diode_node: float, drain: float, vdd: float) -> tables.Point:
    return current(corner, copy, vdd - diode_node, vdd - drain, 0.0)


# Topology of the chosen candidate

@dataclass
class Sizes:
    """Device groups of both stages and the design choices that made them."""

    groups: dict[str, Group]
    choices: dict[str, float]

    def __getitem__(self, name: str) -> Group:
        return self.groups[name]


def fingers_for(width_um: float) -> int:
    return max(1, round(width_um / FINGER_UM))


def group(name: str, kind: str, drain: str, gate: str, source: str, fingers: int, l_um: float,
          role: str, finger_um: float = FINGER_UM) -> Group:
    if not FINGER_RANGE_UM[0] <= finger_um <= FINGER_RANGE_UM[1]:
        raise SizingError(f"{name}: a finger of {finger_um:.3f} um is outside the tables' "
                          f"{FINGER_RANGE_UM[0]:g} to {FINGER_RANGE_UM[1]:g} um bin")
    return Group(name, kind, drain, gate, source, fingers, round(finger_um, 3), l_um, role)


def x_halves(sizes: Sizes) -> tuple[Half, Half]:
    """The follower loop on Y (signal device MA from X) and on X (signal device MB from Y)."""
    g = sizes.groups
    on_y = Half(g["x_fy"], g["x_ny"], [(g["x_ma_x"], "X"), (g["x_ma_z"], "Z")])
    on_x = Half(g["x_fx"], g["x_nx"], [(g["x_mb"], "xpd")], {"xpd": g["x_pd"]})
    return on_y, on_x


def g_halves(sizes: Sizes) -> tuple[Half, Half]:
    """The follower loop on Z (signal device MN from REF) and on REF (signal device MP from Z)."""
    g = sizes.groups
    on_z = Half(g["g_fp"], g["g_np"], [(g["g_mn_out"], "ON"), (g["g_mn_fb"], "gpn")], {"gpn": g["g_dn"]})
    on_ref = Half(g["g_fn"], g["g_nn"], [(g["g_mp_out"], "OP"), (g["g_mp_fb"], "gpp")], {"gpp": g["g_dp"]})
    return on_z, on_ref


def solve_x(corner: Corner, sizes: Sizes, ia: float, vx: float, target: dict) -> dict:
    """x stage with Y at REF, X at vx and Z at REF."""
    ref, vdd = target["ref"], target["vdd"]
    on_y, on_x = x_halves(sizes)
    held = {"X": vx, "Z": ref}
    y_side = solve_half(corner, on_y, ia, ref, vx, held, vdd)
    x_side = solve_half(corner, on_x, ia, vx, ref, held, vdd)
    pd_node = x_side["diodes"]["xpd"]
    px = copy_current(corner, sizes["x_px"], pd_node, vx, vdd)
    pz = copy_current(corner, sizes["x_pz"], pd_node, ref, vdd)
    into_x = y_side["parts"]["x_ma_x"][1] - px.id_per_um * sizes["x_px"].w_um
    into_z = y_side["parts"]["x_ma_z"][1] - pz.id_per_um * sizes["x_pz"].w_um
    return {"y": y_side, "x": x_side, "px": px, "pz": pz, "ix": into_x, "iz": into_z, "vx": vx}


def solve_g(corner: Corner, sizes: Sizes, ib: float, vz: float, target: dict) -> dict:
    """Transconductor with OP and ON held at REF."""
    ref, vdd = target["ref"], target["vdd"]
    on_z, on_ref = g_halves(sizes)
    held = {"OP": ref, "ON": ref}
    z_side = solve_half(corner, on_z, ib, vz, ref, held, vdd)
    ref_side = solve_half(corner, on_ref, ib, ref, vz, held, vdd)
    cp = copy_current(corner, sizes["g_cp"], ref_side["diodes"]["gpp"], ref, vdd)
    cn = copy_current(corner, sizes["g_cn"], z_side["diodes"]["gpn"], ref, vdd)
    into_op = ref_side["parts"]["g_mp_out"][1] - cn.id_per_um * sizes["g_cn"].w_um
    into_on = z_side["parts"]["g_mn_out"][1] - cp.id_per_um * sizes["g_cp"].w_um
    return {"z": z_side, "ref": ref_side, "cp": cp, "cn": cn, "iop": into_op, "ion": into_on}


def x_pair(solution: dict) -> tuple[float, float]:
    """gm/ID and the total current of the x stage's signal pair at the operating point."""
    parts = solution["y"]["parts"]
    ma = parts["x_ma_x"][1] + parts["x_ma_z"][1]
    mb = solution["x"]["parts"]["x_mb"][1]
    gm = (parts["x_ma_x"][0].gm_id * parts["x_ma_x"][1] + parts["x_ma_z"][0].gm_id * parts["x_ma_z"][1]
          + solution["x"]["parts"]["x_mb"][0].gm_id * mb)
    return gm / (ma + mb), ma + mb


def g_pair(solution: dict) -> tuple[float, float]:
    """gm/ID and the total current of the transconductor's signal pair at the operating point."""
    parts = {**solution["z"]["parts"], **solution["ref"]["parts"]}
    total = sum(amps for _, amps, _ in parts.values())
    gm = sum(point.gm_id * amps for point, amps, _ in parts.values())
    return gm / total, total


def predicted_rx(corner: Corner, sizes: Sizes, ia: float, target: dict) -> float:
    gm_id, pair = x_pair(solve_x(corner, sizes, ia, target["ref"], target))
    return rx_ohm(gm_id, pair)


def output_share(sizes: Sizes) -> float:
    out, fb = sizes["g_mp_out"].w_um, sizes["g_mp_fb"].w_um
    return out / (out + fb)


def solve_bias(figure, wanted: float, guess: float, what: str, reach: float = 8.0) -> float:
    """The bias at which a monotonic figure equals wanted, by bisection on a log scale.

    The bracket grows from the guess by 1.5x a step, and stops on a side where the tables end.
    """
    def checked(bias: float) -> float:
        value = figure(bias)
        if not math.isfinite(value):
            raise SizingError(f"{what}: the figure is {value} at {bias * 1e6:.4g} uA")
        return value

    low = high = guess
    at_low = at_high = checked(guess)
    while (at_low - wanted) * (at_high - wanted) > 0:
        grown = False
        for side in ("low", "high"):
            trial = low / 1.5 if side == "low" else high * 1.5
            if not guess / reach <= trial <= guess * reach:
                continue
            try:
                value = checked(trial)
            except tables.TableError:
                continue
            grown = True
            if side == "low":
                low, at_low = trial, value
            else:
                high, at_high = trial, value
            if (at_low - wanted) * (at_high - wanted) <= 0:
                break
        if not grown:
            raise SizingError(f"{what}: the target {wanted:.4g} lies outside {at_low:.4g} to {at_high:.4g}, "
                              f"which the bias range {low * 1e6:.3g} to {high * 1e6:.3g} uA gives")
    for _ in range(60):
        if high / low - 1 < 1e-6:
            break
        middle = math.sqrt(low * high)
        at_middle = checked(middle)
        if (at_low - wanted) * (at_middle - wanted) <= 0:
            high, at_high = middle, at_middle
        else:
            low, at_low = middle, at_middle
    return math.sqrt(low * high)


# Sizing of the chosen candidate

X_GM_ID = 12.0
G_GM_IDS = (14.0, 12.0, 10.0, 8.0)
G_LENGTHS_UM = (0.5, 1.0, 2.0)
SHUNT_GM_ID, SHUNT_L_UM = 15.0, 0.5
PFET_GM_ID = 10.0
G_PFET_L_UM = 0.5
BIAS_PFET_GM_ID = 12.0
BIAS_L_UM = 1.0
FOLLOWER_RATIO = 5
LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
OUTPUT_PARTS, FEEDBACK_PARTS = 3, 1

# Copy balance in whole fingers: the error allowed, and how far the diodes may grow for it
COPY_ROUNDING = 0.002
COPY_DIODE_MOST = 8

# Operating points that the first sizing assumes, before the loops are solved
SIGNAL_VDS, SIGNAL_VSB = 0.7, 0.25
SHUNT_VDS = 0.25


def density(corner: Corner, kind: str, gm_id: float, l_um: float, vds: float, vsb: float = 0.0) -> tables.Point:
    return corner.table(kind).at_gmid(gm_id, l_um, vds, vsb)


def x_groups(nominal: Corner, rx: float, l_signal: float, l_pfet: float) -> tuple[dict[str, Group], float]:
    """x-stage groups at a signal length and a pfet length, and the IA that the first sizing gives."""
    # Rx falls as the inverse of the pair current
    quiescent = rx_ohm(X_GM_ID, 1.0) / rx / 2
    point = density(nominal, "nfet", X_GM_ID, l_signal, SIGNAL_VDS, SIGNAL_VSB)
    half = max(1, round(quiescent / 2 / point.id_per_um / FINGER_UM))
    followers = max(1, round(2 * half / FOLLOWER_RATIO))
    ia = quiescent * followers / (2 * half)
    shunt = density(nominal, "nfet", SHUNT_GM_ID, SHUNT_L_UM, SHUNT_VDS)
    shunt_fingers = fingers_for((ia + quiescent) / shunt.id_per_um)
    pfet = density(nominal, "pfet", PFET_GM_ID, l_pfet, 0.8)
    copy = max(1, round(quiescent / 2 / pfet.id_per_um / FINGER_UM))
    groups = [
        group("x_fy", "nfet", "xdy", "Y", "xsy", followers, l_signal, "follower on Y"),
        group("x_fx", "nfet", "xdx", "X", "xsx", followers, l_signal, "follower on X"),
        group("x_ny", "nfet", "xsy", "xdy", "VSS", shunt_fingers, SHUNT_L_UM, "shunt of the Y follower"),
        group("x_nx", "nfet", "xsx", "xdx", "VSS", shunt_fingers, SHUNT_L_UM, "shunt of the X follower"),
        group("x_ma_x", "nfet", "X", "X", "xsy", half, l_signal, "signal device from X, half to X"),
        group("x_ma_z", "nfet", "Z", "X", "xsy", half, l_signal, "signal device from X, half to Z"),
        group("x_mb", "nfet", "xpd", "Y", "xsx", 2 * half, l_signal, "signal device from Y"),
        group("x_pd", "pfet", "xpd", "xpd", "VDD", 2 * copy, l_pfet, "pfet diode of the Y signal device"),
        group("x_px", "pfet", "X", "xpd", "VDD", copy, l_pfet, "pfet copy into X"),
        group("x_pz", "pfet", "Z", "xpd", "VDD", copy, l_pfet, "pfet copy into Z"),
    ]
    return {item.name: item for item in groups}, ia


def g_groups(nominal: Corner, gm: float, gm_id: float, l_signal: float) -> tuple[dict[str, Group], float]:
    """Transconductor groups at a gm/ID and a signal length, and the IB that the first sizing gives."""
    share = OUTPUT_PARTS / (OUTPUT_PARTS + FEEDBACK_PARTS)
    quiescent = gm / (2 * share * gm_id)
    point = density(nominal, "nfet", gm_id, l_signal, SIGNAL_VDS, SIGNAL_VSB)
    part = max(1, round(quiescent / (OUTPUT_PARTS + FEEDBACK_PARTS) / point.id_per_um / FINGER_UM))
    signal = part * (OUTPUT_PARTS + FEEDBACK_PARTS)
    followers = max(1, round(signal / FOLLOWER_RATIO))
    ib = quiescent * followers / signal
    shunt = density(nominal, "nfet", SHUNT_GM_ID, SHUNT_L_UM, SHUNT_VDS)
    shunt_fingers = fingers_for((ib + quiescent) / shunt.id_per_um)
    pfet = density(nominal, "pfet", PFET_GM_ID, G_PFET_L_UM, 0.8)
    diode_fingers = max(1, round(quiescent / (OUTPUT_PARTS + FEEDBACK_PARTS) / pfet.id_per_um / FINGER_UM))
    groups = [
        group("g_fp", "nfet", "gdp", "Z", "gsp", followers, l_signal, "follower on Z"),
        group("g_fn", "nfet", "gdn", "REF", "gsn", followers, l_signal, "follower on REF"),
        group("g_np", "nfet", "gsp", "gdp", "VSS", shunt_fingers, SHUNT_L_UM, "shunt of the Z follower"),
        group("g_nn", "nfet", "gsn", "gdn", "VSS", shunt_fingers, SHUNT_L_UM, "shunt of the REF follower"),
        group("g_mp_out", "nfet", "OP", "Z", "gsn", OUTPUT_PARTS * part, l_signal, "signal device from Z, into OP"),
        group("g_mp_fb", "nfet", "gpp", "Z", "gsn", FEEDBACK_PARTS * part, l_signal, "signal device from Z, into its pfet diode"),
        group("g_mn_out", "nfet", "ON", "REF", "gsp", OUTPUT_PARTS * part, l_signal, "signal device from REF, into ON"),
        group("g_mn_fb", "nfet", "gpn", "REF", "gsp", FEEDBACK_PARTS * part, l_signal, "signal device from REF, into its pfet diode"),
        group("g_dp", "pfet", "gpp", "gpp", "VDD", FEEDBACK_PARTS * diode_fingers, G_PFET_L_UM, "pfet diode fed from Z"),
        group("g_dn", "pfet", "gpn", "gpn", "VDD", FEEDBACK_PARTS * diode_fingers, G_PFET_L_UM, "pfet diode fed from REF"),
        group("g_cp", "pfet", "ON", "gpp", "VDD", OUTPUT_PARTS * diode_fingers, G_PFET_L_UM, "pfet copy into ON"),
        group("g_cn", "pfet", "OP", "gpn", "VDD", OUTPUT_PARTS * diode_fingers, G_PFET_L_UM, "pfet copy into OP"),
    ]
    return {item.name: item for item in groups}, ib


def widen(sizes: Sizes, names: tuple[str, ...], scale: float) -> Sizes:
    groups = dict(sizes.groups)
    for name in names:
        item = groups[name]
        groups[name] = group(item.name, item.kind, item.drain, item.gate, item.source, item.fingers,
                             item.l_um, item.role, item.finger_um * scale)
    return Sizes(groups, sizes.choices)


def refinger(sizes: Sizes, names: tuple[str, ...], fingers: int) -> Sizes:
    groups = dict(sizes.groups)
    for name in names:
        item = groups[name]
        groups[name] = group(item.name, item.kind, item.drain, item.gate, item.source, fingers, item.l_um, item.role)
    return Sizes(groups, sizes.choices)


def copy_ratio(nominal: Corner, sizes: Sizes, ib: float, target: dict) -> float:
    """Copy width over diode width at which io+ carries no standing current, from the tables."""
    for _ in range(4):
        g = solve_g(nominal, sizes, ib, target["ref"], target)
        wanted = g["ref"]["parts"]["g_mp_out"][1]
        given = g["cn"].id_per_um * sizes["g_cn"].w_um
        sizes = widen(sizes, ("g_cp", "g_cn"), wanted / given)
    return sizes["g_cn"].w_um / sizes["g_dn"].w_um


def balance_copies(nominal: Corner, sizes: Sizes, ia: float, ib: float, target: dict) -> Sizes:
    """Size the pfet copies so that no output carries a standing current at the nominal corner.

    The copies sit at VSD = VDD - REF while their diodes sit at their own VSG, so a plain ratio
    leaves a standing current that the class-AB common-mode current turns into nonlinearity.
    The transconductor's copies and diodes keep the tables' finger width and take the ratio
    in whole fingers, because a finger of another width draws a current that the tables don't
    scale to (a 4.232 um pfet finger at L = 0.5 um draws 1.1 % less than 4.232 / 4 of a 4 um one).
    The x stage's copies are widened, because X takes up any ratio error and Z copies X.
    """
    ref = target["ref"]
    for _ in range(4):
        x = solve_x(nominal, sizes, ia, ref, target)
        wanted = x["y"]["parts"]["x_ma_x"][1]
        given = x["px"].id_per_um * sizes["x_px"].w_um
        sizes = widen(sizes, ("x_px", "x_pz"), wanted / given)

    # Whole fingers: the fewest diode fingers whose copy count lands within COPY_ROUNDING
    least_diode = sizes["g_dn"].fingers
    best = None
    for diode_fingers in range(least_diode, COPY_DIODE_MOST * least_diode + 1):
        trial = refinger(sizes, ("g_dp", "g_dn"), diode_fingers)
        trial = refinger(trial, ("g_cp", "g_cn"), OUTPUT_PARTS * diode_fingers // FEEDBACK_PARTS)
        ratio = copy_ratio(nominal, trial, ib, target)
        copies = max(1, round(ratio * diode_fingers))
        error = abs(copies / (ratio * diode_fingers) - 1)
        if best is None or error < best[0]:
            best = (error, diode_fingers, copies)
        if error <= COPY_ROUNDING:
            break
    _, diode_fingers, copies = best
    sizes = refinger(sizes, ("g_dp", "g_dn"), diode_fingers)
    return refinger(sizes, ("g_cp", "g_cn"), copies)


# Trim

@dataclass(frozen=True)
class Trim:
    """A binary-weighted trim: the current at code c is (base + c) x lsb."""

    name: str
    bits: int
    base: int
    lsb: float
    needed: dict[str, float]
    codes: dict[str, int]
    lsbs: dict[str, float] = field(default_factory=dict)

    def at(self, code: int) -> float:
        return (self.base + code) * self.lsb

    def delivered(self, corner: str) -> float:
        """The current at a corner's own code and LSB."""
        return (self.base + self.codes[corner]) * self.lsbs.get(corner, self.lsb)

    @property
    def span(self) -> float:
        return self.at(2**self.bits - 1) / self.at(0)


def code_window(bits: int) -> tuple[int, int]:
    return CODE_MARGIN, 2**bits - 1 - CODE_MARGIN


def trim_range(name: str, needed: dict[str, float], bits: int) -> tuple[int, float]:
    """Even base and LSB that put every needed current, widened by RANGE_MARGIN, inside the code window."""
    if not needed:
        raise SizingError(f"{name}: no corner currents to trim")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0)
           for value in needed.values()):
        raise SizingError(f"{name}: the corner currents must be positive numbers, not {needed}")
    low_code, high_code = code_window(bits)
    if high_code <= low_code:
        raise SizingError(f"{name}: {bits} bits leave no trim range between the {CODE_MARGIN} codes kept free at either end")
    low = least(needed, f"{name} current")[1] * (1 - RANGE_MARGIN)
    high = greatest(needed, f"{name} current")[1] * (1 + RANGE_MARGIN)
    span = high / low
    steps = high_code - low_code

    # Largest even base whose code window spans the widened range
    most = steps / (span - 1) - low_code if span > 1 else math.inf
    base = 2 * math.floor(min(most, 2**bits * 4) / 2)
    if base < 2:
        raise SizingError(f"{name}: the corners need a span of {span:.3f} with {RANGE_MARGIN:.0%} at each end, "
                          f"more than codes {low_code} to {high_code} of {bits} bits can give with a base of 2 units")
    lsb = math.sqrt(high / (base + high_code) * low / (base + low_code))
    return base, lsb


def trim_codes(name: str, needed: dict[str, float], bits: int, base: int, lsb: float) -> dict[str, int]:
    """The nearest code of every corner, refused outside the code window."""
    low_code, high_code = code_window(bits)
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float)) or not (math.isfinite(lsb) and lsb > 0):
        raise SizingError(f"{name}: an LSB of {lsb!r} A can't set codes")
    codes = {}
    for corner, amps in needed.items():
        if isinstance(amps, bool) or not isinstance(amps, (int, float)) or not (math.isfinite(amps) and amps > 0):
            raise SizingError(f"{name}: {corner} needs {amps!r}, not a positive current")
        code = round(amps / lsb - base)
        if not low_code <= code <= high_code:
            raise SizingError(f"{name}: {corner} needs code {code} ({amps * 1e6:.3f} uA), outside codes "
                              f"{low_code} to {high_code}, which leave the trim no margin for extraction and mirror loss")
        codes[corner] = code
    return codes


def make_trim(name: str, needed: dict[str, float], bits: int) -> Trim:
    base, lsb = trim_range(name, needed, bits)
    return Trim(name, bits, base, lsb, dict(needed), trim_codes(name, needed, bits, base, lsb))


def trimmed_ia(corner: Corner, sizes: Sizes, target: dict, guess: float) -> float:
    rx = target["rx_kohm"] * 1e3
    return solve_bias(lambda ia: predicted_rx(corner, sizes, ia, target), rx, guess,
                      f"IA for Rx = {rx / 1e3:g} kOhm at {corner.name}")


def slope_gm(corner: Corner, sizes: Sizes, ib: float, target: dict) -> float:
    """dio+/dvz of the table model at vz = 0, which holds the output conductances that the closed form leaves out."""
    step = 1e-3
    plus = solve_g(corner, sizes, ib, target["ref"] + step, target)["iop"]
    minus = solve_g(corner, sizes, ib, target["ref"] - step, target)["iop"]
    return (plus - minus) / (2 * step)


def trimmed_ib(corner: Corner, sizes: Sizes, target: dict, guess: float) -> float:
    # Trim on the output slope, because the closed form reads about 1 % high against ngspice
    gm = target["gm_ma_v"] * 1e-3
    return solve_bias(lambda ib: slope_gm(corner, sizes, ib, target), gm, guess,
                      f"IB for gm = {gm * 1e3:g} mA/V at {corner.name}")


# Predictions at one corner

def open_x(corner: Corner, sizes: Sizes, ia: float, target: dict) -> tuple[float, dict]:
    """X voltage with no current into X, and the x stage's operating point there."""
    ref = target["ref"]
    low, high = ref - 0.1, ref + 0.1
    at_low, at_high = (solve_x(corner, sizes, ia, v, target)["ix"] for v in (low, high))
    if at_low * at_high > 0:
        raise SizingError(f"x stage at {corner.name}: X has no balance point within 0.1 V of REF")
    for _ in range(40):
        middle = (low + high) / 2
        at_middle = solve_x(corner, sizes, ia, middle, target)["ix"]
        if at_low * at_middle <= 0:
            high = middle
        else:
            low, at_low = middle, at_middle
        if high - low < 1e-6:
            break
    vx = (low + high) / 2
    return vx, solve_x(corner, sizes, ia, vx, target)


def group_sigma(group: Group) -> float:
    """Sigma of the mean threshold shift of a group's fingers, from the kit's mismatch term."""
    try:
        return mismatch.vth_sigma(MODELS[group.kind], group.finger_um, group.l_um) / math.sqrt(group.fingers)
    except mismatch.MismatchError as error:
        raise SizingError(f"{group.name}: {error}") from None


def x_offset_sigma(solution: dict, sizes: Sizes) -> float:
    """Sigma of iz with X open: the X/Z split of the nfet signal device and of the pfet copies.

    A shift common to both halves moves X and cancels, so only the differences count.
    """
    point, amps, _ = solution["y"]["parts"]["x_ma_z"]
    nfet = point.gm_id * amps * math.hypot(group_sigma(sizes["x_ma_x"]), group_sigma(sizes["x_ma_z"]))
    copy = solution["pz"].gm_id * solution["pz"].id_per_um * sizes["x_pz"].w_um
    pfet = copy * math.hypot(group_sigma(sizes["x_px"]), group_sigma(sizes["x_pz"]))
    return math.hypot(nfet, pfet)


def output_sigma(g: dict, sizes: Sizes) -> dict[str, dict[str, float]]:
    """Sigma of io+ and io- at vz = 0 by group, each threshold shift times its gain to the output.

    A follower's shift moves the shared source of the signal devices by the same amount, because
    its shunt holds its current. A diode's shift moves its copy's gate.
    """
    parts = {**g["z"]["parts"], **g["ref"]["parts"]}

    def gm(name: str) -> float:
        point, amps, _ = parts[name]
        return point.gm_id * amps

    cp = g["cp"].gm_id * g["cp"].id_per_um * sizes["g_cp"].w_um
    cn = g["cn"].gm_id * g["cn"].id_per_um * sizes["g_cn"].w_um
    ratio_p = g["cp"].id_per_um * sizes["g_cp"].w_um / parts["g_mp_fb"][1]
    ratio_n = g["cn"].id_per_um * sizes["g_cn"].w_um / parts["g_mn_fb"][1]
    gains = {
        "io+": {"g_fn": gm("g_mp_out"), "g_mp_out": gm("g_mp_out"), "g_fp": ratio_n * gm("g_mn_fb"),
                "g_mn_fb": ratio_n * gm("g_mn_fb"), "g_dn": cn, "g_cn": cn},
        "io-": {"g_fp": gm("g_mn_out"), "g_mn_out": gm("g_mn_out"), "g_fn": ratio_p * gm("g_mp_fb"),
                "g_mp_fb": ratio_p * gm("g_mp_fb"), "g_dp": cp, "g_cp": cp},
    }
    return {output: {name: gain * group_sigma(sizes[name]) for name, gain in by_group.items()}
            for output, by_group in gains.items()}


def x_response(corner: Corner, solution: dict, sizes: Sizes) -> dict[str, float]:
    """Small-signal parts of the x stage: the direct and mirrored conductance at X, the mirror pole
    and the capacitance that the stage adds at X.

    The X follower's gate-source capacitance is left out, because its source follows X.
    """
    point, amps, _ = solution["y"]["parts"]["x_ma_x"]
    direct = point.gm_id * amps
    mb_point, mb_amps, _ = solution["x"]["parts"]["x_mb"]
    share = solution["px"].id_per_um * sizes["x_px"].w_um / mb_amps
    mirrored = share * mb_point.gm_id * mb_amps
    at_x = solution["x"]["follower"].cgg_per_um * sizes["x_fx"].w_um
    at_x -= solution["x"]["follower"].cgs_per_um * sizes["x_fx"].w_um
    for name in ("x_ma_x", "x_ma_z"):
        at_x += solution["y"]["parts"][name][0].cgg_per_um * sizes[name].w_um
    pd = diode(corner, sizes["x_pd"], mb_amps)
    at_mirror = pd.cgg_per_um * sizes["x_pd"].w_um
    at_mirror += (solution["px"].cgg_per_um * sizes["x_px"].w_um + solution["pz"].cgg_per_um * sizes["x_pz"].w_um)
    mirror_hz = pd.gm_id * pd.id_per_um * sizes["x_pd"].w_um / (2 * math.pi * at_mirror)
    return {"direct_s": direct, "mirrored_s": mirrored, "mirror_hz": mirror_hz, "stage_cap_f": at_x}


def izix_response(parts: dict[str, float], source_cap_f: float, follower_hz: tuple[float, float] = (math.inf, math.inf),
                  frequency: np.ndarray | None = None) -> dict[str, float]:
    """-3 dB point and peaking of iz/ix with a source capacitance at X.

    Half of ix reaches Z through the X/Z split of the signal device and half through the pfet
    mirror, so the mirror pole brings a zero at twice its frequency. The Y and X followers track
    their gates only up to their loops' unity-gain frequencies, which makes X look inductive and
    extends the band.
    """
    from . import loops

    if frequency is None:
        frequency = np.logspace(5, 10, 5001)
    s = 2j * np.pi * frequency
    on_y, on_x = (1 + s / (2 * math.pi * hz) if math.isfinite(hz) else 1 for hz in follower_hz)
    stage = (parts["direct_s"] / on_y
             + parts["mirrored_s"] / (on_x * (1 + s / (2 * math.pi * parts["mirror_hz"]))))
    try:
        found = loops.bandwidth(frequency, stage / (s * (source_cap_f + parts["stage_cap_f"]) + stage))
    except loops.LoopError as error:
        raise SizingError(f"iz/ix has no -3 dB point: {error}") from None
    return {"bw_hz": found["bw_hz"], "peaking_db": found["peaking_db"]}


def branch_currents(x: dict, g: dict, sizes: Sizes, ia: float, ib: float) -> dict[str, float]:
    currents = {"x_fy": ia, "x_fx": ia, "x_ny": x["y"]["shunt_current"], "x_nx": x["x"]["shunt_current"]}
    for name, (_, amps, _) in {**x["y"]["parts"], **x["x"]["parts"]}.items():
        currents[name] = amps
    currents["x_pd"] = currents["x_mb"]
    currents["x_px"] = x["px"].id_per_um * sizes["x_px"].w_um
    currents["x_pz"] = x["pz"].id_per_um * sizes["x_pz"].w_um
    currents.update({"g_fp": ib, "g_fn": ib, "g_np": g["z"]["shunt_current"], "g_nn": g["ref"]["shunt_current"]})
    for name, (_, amps, _) in {**g["z"]["parts"], **g["ref"]["parts"]}.items():
        currents[name] = amps
    currents["g_dp"] = currents["g_mp_fb"]
    currents["g_dn"] = currents["g_mn_fb"]
    currents["g_cp"] = g["cp"].id_per_um * sizes["g_cp"].w_um
    currents["g_cn"] = g["cn"].id_per_um * sizes["g_cn"].w_um
    return currents


def margins(x: dict, g: dict, sizes: Sizes, target: dict) -> dict[str, float]:
    """VDS less VDsat of every group at the operating point (V); a negative margin leaves saturation."""
    vdd, ref = target["vdd"], target["ref"]
    found = {}
    for side in (x["y"], x["x"], g["z"], g["ref"]):
        follower, shunt = side["names"]
        found[follower] = side["drain"] - side["source"] - side["follower"].vdsat
        found[shunt] = side["source"] - side["shunt"].vdsat
        for name, (point, _, vds) in side["parts"].items():
            found[name] = vds - point.vdsat
    found["x_px"] = vdd - x["vx"] - x["px"].vdsat
    found["x_pz"] = vdd - ref - x["pz"].vdsat
    found["g_cp"] = vdd - ref - g["cp"].vdsat
    found["g_cn"] = vdd - ref - g["cn"].vdsat
    return found


def group_gm_ids(corner: Corner, x: dict, g: dict, sizes: Sizes, currents: dict[str, float]) -> dict[str, float]:
    found = {}
    for side in (x["y"], x["x"], g["z"], g["ref"]):
        follower, shunt = side["names"]
        found[follower] = side["follower"].gm_id
        found[shunt] = side["shunt"].gm_id
        found.update({name: point.gm_id for name, (point, _, _) in side["parts"].items()})
    for name in ("x_pd", "g_dp", "g_dn"):
        found[name] = diode(corner, sizes[name], currents[name]).gm_id
    found.update({"x_px": x["px"].gm_id, "x_pz": x["pz"].gm_id, "g_cp": g["cp"].gm_id, "g_cn": g["cn"].gm_id})
    return found


# Bias distribution

# Trim-array pin limits ("Pin voltages and output compliance" in the design notes)
# A pfet diode can't hold the IA pin at 0.66 V at -40 C, where even a weakly inverted pfet needs
# VSG >= 1.135 V. Below 0.66 V the array loses current through its mirror's output conductance
# (3.0 to 3.5 % at 0.3 V), which the 10 % trim-range margin absorbs, so the pin is held at 0.3 V.
IA_PIN_LEAST_V = 0.30
IA_PIN_FULL_V = 0.66
IB_PIN_MOST_V = 1.159
IB_MIRROR_DRAIN_V = 0.279


def bias_groups(nominal: Corner, ia: float, ib: float, reference: Reference) -> dict[str, Group]:
    """Mirrors that carry the array outputs to the followers, then the IBIAS chain; DC only."""
    pfet = density(nominal, "pfet", BIAS_PFET_GM_ID, BIAS_L_UM, 0.8)
    nfet = density(nominal, "nfet", SHUNT_GM_ID, BIAS_L_UM, 0.6)
    pa = fingers_for(ia / pfet.id_per_um)
    pb = fingers_for(ib / pfet.id_per_um)
    nb = fingers_for(ib / nfet.id_per_um)
    items = [
        group("b_pa", "pfet", "ba", "ba", "VDD", pa, BIAS_L_UM, "pfet diode fed by the IA array"),
        group("b_pay", "pfet", "xdy", "ba", "VDD", pa, BIAS_L_UM, "IA into the Y follower"),
        group("b_pax", "pfet", "xdx", "ba", "VDD", pa, BIAS_L_UM, "IA into the X follower"),
        group("b_nb", "nfet", "bb", "bb", "VSS", nb, BIAS_L_UM, "nfet diode fed by the IB array"),
        group("b_nbc", "nfet", "bp", "bb", "VSS", nb, BIAS_L_UM, "nfet copy that feeds the IB pfet diode"),
        group("b_pb", "pfet", "bp", "bp", "VDD", pb, BIAS_L_UM, "pfet diode of IB"),
        group("b_pbp", "pfet", "gdp", "bp", "VDD", pb, BIAS_L_UM, "IB into the Z follower"),
        group("b_pbn", "pfet", "gdn", "bp", "VDD", pb, BIAS_L_UM, "IB into the REF follower"),
    ]
    found = {item.name: item for item in items}
    found.update(reference_groups(reference.diode, reference.ia_copy, reference.ib_copy, reference.pfet))
    return found


def bias_margins(corner: Corner, bias: dict[str, Group], ia: float, ib: float, x: dict, g: dict,
                 reference: Reference, target: dict) -> dict[str, float]:
    vdd = target["vdd"]
    found = {}
    pa = diode(corner, bias["b_pa"], ia)
    found["IA array output"] = vdd - pa.vgs - IA_PIN_LEAST_V
    found["ia_pin_v"] = vdd - pa.vgs
    for name, node in (("b_pay", x["y"]["drain"]), ("b_pax", x["x"]["drain"])):
        point = current(corner, bias[name], pa.vgs, vdd - node, 0.0)
        found[name] = vdd - node - point.vdsat
    nb = diode(corner, bias["b_nb"], ib)
    found["IB array output"] = IB_PIN_MOST_V - nb.vgs
    found["ib_pin_v"] = nb.vgs
    pb = diode(corner, bias["b_pb"], ib)
    copy = current(corner, bias["b_nbc"], nb.vgs, vdd - pb.vgs, 0.0)
    found["b_nbc"] = vdd - pb.vgs - copy.vdsat
    for name, node in (("b_pbp", g["z"]["drain"]), ("b_pbn", g["ref"]["drain"])):
        point = current(corner, bias[name], pb.vgs, vdd - node, 0.0)
        found[name] = vdd - node - point.vdsat

    # IBIAS chain, each copy at the drain voltage that its load gives it
    nodes = reference.nodes[corner.name]
    for name, amps, drain in (("b_nd", None, nodes["ibias_v"]),
                              ("b_nref", reference.ib_reference[corner.name], nodes["ibref_v"]),
                              ("b_nra", reference.ia_pull[corner.name], nodes["bra_v"])):
        point = gate_voltage(corner, bias[name], amps if amps is not None else target["ibias_ua"] * 1e-6, drain, 0.0)
        found[name] = drain - point.vdsat
    found["b_pra"] = vdd - nodes["bra_v"] - diode(corner, bias["b_pra"], reference.ia_pull[corner.name]).vdsat
    copy = current(corner, bias["b_prc"], vdd - nodes["bra_v"], vdd - nodes["iaref_v"], 0.0)
    found["b_prc"] = vdd - nodes["iaref_v"] - copy.vdsat
    found["ibref_v"] = nodes["ibref_v"]
    return found


# Reference currents from IBIAS

# The IBIAS diode and its copies run in weak inversion at about 60 nA a finger, where a copy's
# current still moves with its VDS. Each copy is therefore worked out at its own drain voltage,
# and the ratio is chosen from those currents at all nine points, never from the finger counts.
REFERENCE_L_UM = 4.0
REFERENCE_DIODE_MOST = 24
REFERENCE_COPY_MOST = 64
REFERENCE_PFET_FINGERS = 2
BIT_PINS = {"ia": "TA", "ib": "TB"}
ARRAY_NETS = {"ia": ("trim_ia", "IAREF", "ba"), "ib": ("trim_ib", "IBREF", "bb")}


@dataclass(frozen=True)
class Reference:
    """Finger counts of the IBIAS diode and its copies, and what they deliver at each point."""

    diode: int
    ia_copy: int
    ib_copy: int
    pfet: int
    ia_reference: dict[str, float]
    ib_reference: dict[str, float]
    ia_pull: dict[str, float]
    pulldown: dict[str, float]
    nodes: dict[str, dict[str, float]]


def reference_groups(diode_fingers: int, ia_copy: int, ib_copy: int, pfet: int) -> dict[str, Group]:
    items = [
        group("b_nd", "nfet", "IBIAS", "IBIAS", "VSS", diode_fingers, REFERENCE_L_UM, "IBIAS diode"),
        group("b_nref", "nfet", "IBREF", "IBIAS", "VSS", ib_copy, REFERENCE_L_UM,
              "nfet copy that pulls the IB array's reference"),
        group("b_nra", "nfet", "bra", "IBIAS", "VSS", ia_copy, REFERENCE_L_UM,
              "nfet copy that pulls the IA reference from b_pra"),
        group("b_pra", "pfet", "bra", "bra", "VDD", pfet, REFERENCE_L_UM, "pfet diode of the IA reference"),
        group("b_prc", "pfet", "IAREF", "bra", "VDD", pfet, REFERENCE_L_UM, "pfet copy into the IA array's reference"),
    ]
    return {item.name: item for item in items}


def pulldown_group() -> Group:
    return group("pulldown", "nfet", "PIN", "IBIAS", "VSS", 1, REFERENCE_L_UM, "weak pull-down of a trim pin")


def array_unit(kind: str, unit: dict) -> Group:
    """One array unit's mirror device, looked up per um of width like every group."""
    return Group("unit", kind, "", "", "", 1, float(unit["mirror_w"]), float(unit["mirror_l"]), "array unit")


def _settle(update, start: float, what: str) -> float:
    value = start
    for _ in range(SOLVE_STEPS):
        found = update(value)
        if abs(found - value) < SOLVE_TOLERANCE_V:
            return found
        value = found
    raise SizingError(f"{what} did not settle")


def ib_branch(corner: Corner, copy: Group, gate: float, units: int, unit: Group, vdd: float) -> tuple[float, float]:
    """The IB reference and b_nref's drain, which sits one pfet unit diode below VDD."""
    def drain(volts: float) -> float:
        amps = current(corner, copy, gate, volts, 0.0).id_per_um * copy.w_um
        return vdd - diode(corner, unit, amps / units).vgs
    ibref = _settle(drain, vdd / 2, f"the IB reference at {corner.name}")
    return current(corner, copy, gate, ibref, 0.0).id_per_um * copy.w_um, ibref


def ia_branch(corner: Corner, groups: dict[str, Group], gate: float, units: int, unit: Group,
              vdd: float) -> tuple[float, float, float, float]:
    """The IA reference through b_nra, b_pra and b_prc into the nfet unit diodes."""
    pull, pfet_diode, copy = groups["b_nra"], groups["b_pra"], groups["b_prc"]

    def bra_node(volts: float) -> float:
        amps = current(corner, pull, gate, volts, 0.0).id_per_um * pull.w_um
        return vdd - diode(corner, pfet_diode, amps).vgs
    bra = _settle(bra_node, vdd / 2, f"the IA reference mirror at {corner.name}")
    pulled = current(corner, pull, gate, bra, 0.0).id_per_um * pull.w_um

    def pin(volts: float) -> float:
        amps = current(corner, copy, vdd - bra, vdd - volts, 0.0).id_per_um * copy.w_um
        return diode(corner, unit, amps / units).vgs
    iaref = _settle(pin, vdd / 3, f"the IA reference at {corner.name}")
    delivered = current(corner, copy, vdd - bra, vdd - iaref, 0.0).id_per_um * copy.w_um
    return delivered, pulled, bra, iaref


def reference_point(corner: Corner, groups: dict[str, Group], ibias: float, units: dict[str, int],
                    unit_sizes: dict[str, dict], vdd: float) -> dict[str, float]:
    """Currents and node voltages of the IBIAS chain at one point, each copy at its own VDS."""
    gate = diode(corner, groups["b_nd"], ibias).vgs
    unit_a, unit_b = array_unit("nfet", unit_sizes["ia"]), array_unit("pfet", unit_sizes["ib"])
    ib_reference, ibref = ib_branch(corner, groups["b_nref"], gate, units["ib"], unit_b, vdd)
    ia_reference, pulled, bra, iaref = ia_branch(corner, groups, gate, units["ia"], unit_a, vdd)
    pulldown = current(corner, pulldown_group(), gate, vdd, 0.0).id_per_um * pulldown_group().w_um
    return {"ia_reference": ia_reference, "ib_reference": ib_reference, "ia_pull": pulled, "pulldown": pulldown,
            "ibias_v": gate, "ibref_v": ibref, "bra_v": bra, "iaref_v": iaref}


def code_slack(needed: dict[str, float], lsbs: dict[str, float], bits: int, base: int) -> float:
    """The least distance, in codes, from any point's widened need to the edge of the code window."""
    low_code, high_code = code_window(bits)
    return min(min((1 - RANGE_MARGIN) * needed[name] / lsbs[name] - (base + low_code),
                   (base + high_code) - (1 + RANGE_MARGIN) * needed[name] / lsbs[name]) for name in needed)


def choose_reference(widest: list[Corner], ibias: float, needed: dict[str, dict[str, float]], bits: int,
                     units: dict[str, int], unit_sizes: dict[str, dict], vdd: float, log=print) -> tuple[Reference, dict[str, int]]:
    """The most centred finger counts from IBIAS to both references, at the largest base that any reaches."""
    bases = {key: trim_range(key.upper(), needed[key], bits)[0] for key in ("ia", "ib")}
    pfet = REFERENCE_PFET_FINGERS

    # LSB of each copy at every point, each at its own VDS
    gates = {}
    unit = {"ia": array_unit("nfet", unit_sizes["ia"]), "ib": array_unit("pfet", unit_sizes["ib"])}

    def ratios(diode_fingers: int, copy: str, fingers: int) -> dict[str, float]:
        groups = reference_groups(diode_fingers, fingers, fingers, pfet)
        found = {}
        for corner in widest:
            if (corner.name, diode_fingers) not in gates:
                gates[(corner.name, diode_fingers)] = diode(corner, groups["b_nd"], ibias).vgs
            gate = gates[(corner.name, diode_fingers)]
            if copy == "ib":
                amps = ib_branch(corner, groups["b_nref"], gate, units["ib"], unit["ib"], vdd)[0]
            else:
                amps = ia_branch(corner, groups, gate, units["ia"], unit["ia"], vdd)[0]
            found[corner.name] = amps / units[copy]
        return found

    while True:
        best = {}
        for key in ("ia", "ib"):
            ideal = math.sqrt(min(needed[key].values()) * max(needed[key].values())) / (bases[key] + 2**bits / 2)
            for diode_fingers in range(1, REFERENCE_DIODE_MOST + 1):
                guess = ideal * units[key] * diode_fingers / ibias
                for fingers in range(max(1, math.floor(0.9 * guess)), min(REFERENCE_COPY_MOST, math.ceil(1.1 * guess)) + 1):
                    lsbs = ratios(diode_fingers, key, fingers)
                    slack = code_slack(needed[key], lsbs, bits, bases[key])
                    best.setdefault(key, {})
                    if slack > best[key].get(diode_fingers, (-math.inf,))[0]:
                        best[key][diode_fingers] = (slack, fingers)

        # Take the diode count whose worse side is most centred, then the fewest fingers
        scored = []
        for diode_fingers in range(1, REFERENCE_DIODE_MOST + 1):
            sides = [best.get(key, {}).get(diode_fingers) for key in ("ia", "ib")]
            if None in sides:
                continue
            score = min(side[0] for side in sides)
            scored.append((round(score, 1), -(diode_fingers + sides[0][1] + sides[1][1]), diode_fingers, sides))
        feasible = [item for item in scored if item[0] >= 0]
        if feasible:
            _, _, diode_fingers, sides = max(feasible)
            break

        # Lower the base of every side that no finger count centres
        lowered = False
        for key in ("ia", "ib"):
            if max((side[0] for side in best.get(key, {}).values()), default=-math.inf) < 0 and bases[key] > 2:
                bases[key] -= 2
                lowered = True
                log(f"no IBIAS ratio fits {key.upper()} at a base of {bases[key] + 2}; trying {bases[key]}")
        if not lowered:
            raise SizingError(f"no ratio of up to {REFERENCE_DIODE_MOST} diode and {REFERENCE_COPY_MOST} copy fingers "
                              f"from IBIAS = {ibias * 1e6:g} uA reaches every point's IA and IB with a "
                              f"{RANGE_MARGIN:.0%} margin, even at a base of 2 units")

    groups = reference_groups(diode_fingers, sides[0][1], sides[1][1], pfet)
    points = {corner.name: reference_point(corner, groups, ibias, units, unit_sizes, vdd) for corner in widest}
    reference = Reference(diode_fingers, sides[0][1], sides[1][1], pfet,
                          {name: point["ia_reference"] for name, point in points.items()},
                          {name: point["ib_reference"] for name, point in points.items()},
                          {name: point["ia_pull"] for name, point in points.items()},
                          {name: point["pulldown"] for name, point in points.items()},
                          {name: {key: point[key] for key in ("ibias_v", "ibref_v", "bra_v", "iaref_v")}
                           for name, point in points.items()})
    return reference, bases


def reference_trims(reference: Reference, bases: dict[str, int], needed: dict[str, dict[str, float]], bits: int,
                    units: dict[str, int]) -> dict[str, Trim]:
    trims = {}
    for key, delivered in (("ia", reference.ia_reference), ("ib", reference.ib_reference)):
        lsbs = {name: amps / units[key] for name, amps in delivered.items()}
        codes = {}
        low_code, high_code = code_window(bits)
        for name, amps in needed[key].items():
            code = round(amps / lsbs[name] - bases[key])
            if not low_code <= code <= high_code:
                raise SizingError(f"{key.upper()}: {name} needs code {code}, outside codes {low_code} to {high_code}")
            codes[name] = code
        trims[key] = Trim(key.upper(), bits, bases[key], lsbs["tt"], dict(needed[key]), codes, lsbs)
    return trims


def ibias_reach(trims: dict[str, Trim], ibias: float, bits: int) -> dict[str, float]:
    """The IBIAS range over which codes 0 to 2^bits - 1 still reach every point, and the narrower one
    that keeps codes within the window with the trim range's margin."""
    low_code, high_code = code_window(bits)
    reach, margin = [0.0, math.inf], [0.0, math.inf]
    for trim in trims.values():
        for name, amps in trim.needed.items():
            lsb = trim.lsbs[name]
            reach[0] = max(reach[0], amps / (lsb * (trim.base + 2**bits - 1)))
            reach[1] = min(reach[1], amps / (lsb * trim.base))
            margin[0] = max(margin[0], (1 + RANGE_MARGIN) * amps / (lsb * (trim.base + high_code)))
            margin[1] = min(margin[1], (1 - RANGE_MARGIN) * amps / (lsb * (trim.base + low_code)))
    return {"reach_least_ua": reach[0] * ibias * 1e6, "reach_most_ua": reach[1] * ibias * 1e6,
            "margin_least_ua": margin[0] * ibias * 1e6, "margin_most_ua": margin[1] * ibias * 1e6}


# One corner

def predict(corner: Corner, sizes: Sizes, ia: float, ib: float, target: dict) -> dict:
    """Every predicted figure at a corner at the given IA and IB; the bandwidth takes the followers
    as ideal until the compensation runs give their loops' unity-gain frequencies."""
    ref = target["ref"]
    vx, x = open_x(corner, sizes, ia, target)
    gm_id, pair = x_pair(x)
    rx = rx_ohm(gm_id, pair)
    step = 1e-3
    plus, minus = solve_x(corner, sizes, ia, vx + step, target), solve_x(corner, sizes, ia, vx - step, target)
    rx_model = 2 * step / (plus["ix"] - minus["ix"])
    izix = (plus["iz"] - minus["iz"]) / (plus["ix"] - minus["ix"])
    parts = x_response(corner, x, sizes)
    response = izix_response(parts, target["source_cap_pf"] * 1e-12)

    g = solve_g(corner, sizes, ib, ref, target)
    g_gm_id, g_total = g_pair(g)
    gm = gm_siemens(g_gm_id, g_total, output_share(sizes))
    sweep = np.linspace(-SWEEP_V, SWEEP_V, SWEEP_POINTS)
    swept = [solve_g(corner, sizes, ib, ref + value, target) for value in sweep]
    op = np.array([item["iop"] for item in swept])
    on = np.array([item["ion"] for item in swept])

    currents = branch_currents(x, g, sizes, ia, ib)
    output_sigmas = output_sigma(g, sizes)
    return {
        "gm_id": group_gm_ids(corner, x, g, sizes, currents),
        "ia_ua": ia * 1e6, "ib_ua": ib * 1e6,
        "rx_kohm": rx / 1e3, "rx_model_kohm": rx_model / 1e3, "x_gm_id": gm_id, "vx_v": vx,
        "gm_ma_v": gm * 1e3, "gm_op_model_ma_v": np.polyfit(sweep, op, 1)[0] * 1e3,
        "gm_on_model_ma_v": -np.polyfit(sweep, on, 1)[0] * 1e3, "g_gm_id": g_gm_id,
        "izix": izix, "mirror_pole_mhz": parts["mirror_hz"] / 1e6, "stage_cap_pf": parts["stage_cap_f"] * 1e12,
        "bw_izix_mhz": response["bw_hz"] / 1e6, "peaking_izix_db": response["peaking_db"], "x_parts": parts,
        "nl_op_pct": nonlinearity_pct(sweep, op), "nl_on_pct": nonlinearity_pct(sweep, on),
        "op_standing_ua": op[SWEEP_POINTS // 2] * 1e6, "on_standing_ua": on[SWEEP_POINTS // 2] * 1e6,
        "offset_z_3sigma_ua": 3 * x_offset_sigma(x, sizes) * 1e6, "offset_z_mean_ua": x["iz"] * 1e6,
        "offset_z_ua": (abs(x["iz"]) + 3 * x_offset_sigma(x, sizes)) * 1e6,
        "op_sigma_ua": math.hypot(*output_sigmas["io+"].values()) * 1e6,
        "on_sigma_ua": math.hypot(*output_sigmas["io-"].values()) * 1e6, "output_sigmas": output_sigmas,
        "currents": currents, "margins": margins(x, g, sizes, target), "x": x, "g": g,
    }


# Compensation of the x-stage follower loops

# A MIM capacitor from gate to drain of each x-stage shunt. The kit's MIM figures are
# sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_nom.spice and parameters_cap_low.spice.
# The bottom plate sits on the follower source, which the loop holds. The margins are taken
# with the capacitor at its low value, drawn as the nominal square of equal capacitance,
# because the tt, ss and ff sections hold the MIM at nominal.
MIM_MODEL = "cap_mim_m3_1"
MIM_F_PER_UM2, MIM_GROW_UM = 2e-15, 0.15
MIM_LOW_F_PER_UM2, MIM_LOW_GROW_UM = 1.78e-15, 0.055
MIM_HIGH_F_PER_UM2, MIM_HIGH_GROW_UM = 2.23e-15, 0.245
MIM_SIDES_UM = (5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0)
LOOP_MARGIN_TARGET_DEG = 55.0
SOURCE_CAP_RANGE_PF = (1.5, 6.0)
COMPENSATED = (("x_cy", "xdy", "xsy", "x_ny"), ("x_cx", "xdx", "xsx", "x_nx"))
COMPENSATED_LOOPS = ("x_y", "x_x")


def mim_farad(side_um: float) -> float:
    return MIM_F_PER_UM2 * (side_um + MIM_GROW_UM) ** 2


def mim_equal_side(side_um: float, per_um2: float, grow_um: float) -> float:
    """The nominal square whose capacitance equals a square's value at a MIM corner."""
    return round(math.sqrt(per_um2 * (side_um + grow_um) ** 2 / MIM_F_PER_UM2) - MIM_GROW_UM, 3)


def mim_low_side(side_um: float) -> float:
    return mim_equal_side(side_um, MIM_LOW_F_PER_UM2, MIM_LOW_GROW_UM)


def mim_high_side(side_um: float) -> float:
    return mim_equal_side(side_um, MIM_HIGH_F_PER_UM2, MIM_HIGH_GROW_UM)


def compensation_capacitors(side_um: float) -> list[dict]:
    return [{"name": name, "model": MIM_MODEL, "top": top, "bottom": bottom, "w_um": side_um, "l_um": side_um,
             "count": 1, "value_ff": mim_farad(side_um) * 1e15, "role": f"compensation, gate to drain of {shunt}"}
            for name, top, bottom, shunt in COMPENSATED]


def compensate(design: Design, runs: Path, log=print) -> None:
    """The least MIM square whose x-stage loops keep the target margin at every corner and crossing
    and at both ends of the source capacitance range, then every loop and the bandwidths at the
    design's source capacitance.

    The transconductor's loops don't see X, so they are run once, with the chosen square.
    """
    import tomllib

    from . import loops
    from .gmid.sweep import SweepError, library

    least_pf, most_pf = SOURCE_CAP_RANGE_PF
    try:
        kit = library()
    except SweepError as error:
        raise SizingError(str(error)) from None
    names = list(design.predictions)

    def margins(folder: Path, caps: tuple[float, ...], chosen: tuple[str, ...]) -> dict[tuple[str, str, float], dict]:
        written = tomllib.loads(design_toml(design, "the compensation runs"))
        jobs = {folder / f"{corner}_{cap:g}pf": loops.loop_deck(written, kit, corner, cap, chosen)
                for corner in names for cap in caps}
        loops.run_all(jobs)
        found = {}
        for corner in names:
            for cap in caps:
                for loop in chosen:
                    path = folder / f"{corner}_{cap:g}pf" / f"loop_{loop}.txt"
                    found[(loop, corner, cap)] = loops.phase_margin(*loops.read_complex(path))
        return found

    # Try the squares from the least
    tried = []
    try:
        for side in MIM_SIDES_UM:
            design.capacitors = compensation_capacitors(mim_low_side(side))
            found = margins(runs / f"mim_{side:g}um", (least_pf, most_pf), COMPENSATED_LOOPS)
            where, margin = least({key: item["margin_deg"] for key, item in found.items()}, "phase margin")
            tried.append((side, margin, where))
            log(f"compensation {mim_farad(side) * 1e15:.0f} fF ({side:g} um square, "
                f"{mim_farad(mim_low_side(side)) * 1e15:.0f} fF at its low corner): least margin "
                f"{margin:.1f} degrees, loop {where[0]} at {where[1]} with {where[2]:g} pF at X")
            if margin >= LOOP_MARGIN_TARGET_DEG:
                break
        else:
            raise SizingError(f"no MIM square up to {MIM_SIDES_UM[-1]:g} um gives the follower loops "
                              f"{LOOP_MARGIN_TARGET_DEG:g} degrees (the sizing's target inside the 45 degrees "
                              f"that the loops must keep); the largest gives {margin:.1f} degrees, loop {where[0]} "
                              f"at {where[1]} with {where[2]:g} pF at X")

        # Bandwidth with the followers' loops at the design's source capacitance
        design.capacitors = compensation_capacitors(side)
        cap = design.target["source_cap_pf"]
        at_design = margins(runs / "design", (cap,), tuple(loops.LOOPS))
    except loops.LoopError as error:
        raise SizingError(f"compensation: {error}") from None

    # Hold every loop, the transconductor's too, to the target at the design's source capacitance
    where_design, margin_design = least({key: item["margin_deg"] for key, item in at_design.items()}, "phase margin")
    if margin_design < LOOP_MARGIN_TARGET_DEG:
        raise SizingError(f"loop {where_design[0]} keeps {margin_design:.1f} degrees at {where_design[1]} with "
                          f"{cap:g} pF at X, under the sizing's target of {LOOP_MARGIN_TARGET_DEG:g} degrees")

    for corner in names:
        found = design.predictions[corner]
        for loop in loops.LOOPS:
            found[f"loop_{loop}_margin_deg"] = at_design[(loop, corner, cap)]["margin_deg"]
            found[f"loop_{loop}_unity_mhz"] = at_design[(loop, corner, cap)]["unity_hz"] / 1e6
        follower_hz = tuple(at_design[(loop, corner, cap)]["unity_hz"] for loop in ("x_y", "x_x"))
        response = izix_response(found["x_parts"], cap * 1e-12, follower_hz)
        found["bw_izix_mhz"] = response["bw_hz"] / 1e6
        found["peaking_izix_db"] = response["peaking_db"]
    design.compensation = {
        "model": MIM_MODEL, "side_um": side, "value_ff": mim_farad(side) * 1e15,
        "margin_target_deg": LOOP_MARGIN_TARGET_DEG, "source_cap_least_pf": least_pf, "source_cap_most_pf": most_pf,
        "least_margin_deg": margin, "least_margin_at": f"{where[0]} {where[1]} {where[2]:g} pF",
        "tried": ", ".join(f"{item[0]:g} um {item[1]:.1f} deg" for item in tried),
    }


# Whole design

@dataclass
class Design:
    target: dict
    sizes: Sizes
    bias: dict[str, Group]
    trims: dict[str, Trim]
    ibias: float
    ib_reference: float
    predictions: dict[str, dict]
    searched: list[dict]
    reference_units: dict[str, int]
    capacitors: list[dict] = field(default_factory=list)
    compensation: dict = field(default_factory=dict)
    reference: Reference | None = None
    unit_sizes: dict = field(default_factory=dict)


def read_target(spec: dict) -> dict:
    target = check_target(spec)
    target = dict(target)
    target.setdefault("source_cap_pf", 2.0)
    target.setdefault("ibias_ua", 1.0)
    return target


def bias_currents(corner: str, ia: float, ib: float, ibias: float, reference: Reference) -> dict[str, float]:
    """Currents of the bias groups, taking every follower copy as equal to its diode."""
    found = {name: ia for name in ("b_pa", "b_pay", "b_pax")}
    found.update({name: ib for name in ("b_nb", "b_nbc", "b_pb", "b_pbp", "b_pbn")})
    found.update({"b_nd": ibias, "b_nref": reference.ib_reference[corner], "b_nra": reference.ia_pull[corner],
                  "b_pra": reference.ia_pull[corner], "b_prc": reference.ia_reference[corner]})
    return found


def idd(currents: dict[str, float], sizes: Sizes, ia: float, ib: float, ibias: float, ib_reference: float,
        ia_reference: float = 0.0, ia_pull: float = 0.0, pulldowns: float = 0.0) -> dict[str, float]:
    """Supply current by line: the VDD branches, the IBIAS current and the pull-downs of the trim
    pins driven high, which their drivers supply."""
    lines = {
        "x stage pfet diode and copies": sum(currents[name] for name in ("x_pd", "x_px", "x_pz")),
        "transconductor pfet diodes and copies": sum(currents[name] for name in ("g_dp", "g_dn", "g_cp", "g_cn")),
        "IA into the two x-stage followers": 2 * ia,
        "IB into the two transconductor followers": 2 * ib,
        "IA array output (its pfet diode)": ia,
        "IB array output and its pfet diode": 2 * ib,
        "IB array reference": ib_reference,
        "IA reference mirror (b_pra and b_prc)": ia_pull + ia_reference,
        "IBIAS": ibias,
        "pull-downs of the trim pins driven high": pulldowns,
    }
    lines["total"] = sum(lines.values())
    return lines


# Specification limits that the x-stage targets sit inside (offset_z at 3 sigma, bw_izix)
OFFSET_LIMIT_A = 1e-6
BANDWIDTH_LIMIT_HZ = 10e6


def nearest_x(tried: list[dict]) -> tuple[dict | None, dict | None]:
    """The x stage that meets the offset target with the most bandwidth, and the one that meets the
    bandwidth target with the least offset; None on a side that no stage reaches."""
    if not tried:
        raise SizingError("no x stage was tried, so none can be named")
    for item in tried:
        for key in ("l_signal", "l_pfet", "offset_3sigma_ua", "bw_mhz"):
            value = item.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"an x stage tried has {key} = {value!r}, not a number")
    offset_side = [item for item in tried if item["offset_3sigma_ua"] <= OFFSET_TARGET_A * 1e6]
    bandwidth_side = [item for item in tried if item["bw_mhz"] * 1e6 >= BANDWIDTH_TARGET_HZ]
    return (max(offset_side, key=lambda item: item["bw_mhz"], default=None),
            min(bandwidth_side, key=lambda item: item["offset_3sigma_ua"], default=None))


def x_refusal(tried: list[dict]) -> str:
    """Why no x stage fits: the binding target and the nearest stage on each side."""
    offset_ua, bandwidth_mhz = OFFSET_TARGET_A * 1e6, BANDWIDTH_TARGET_HZ / 1e6
    by_offset, by_bandwidth = nearest_x(tried)
    if by_offset is None and by_bandwidth is None:
        binding = "no stage meets either target"
    elif by_offset is None:
        binding = "the offset binds, because no stage meets it"
    elif by_bandwidth is None:
        binding = "the bandwidth binds, because no stage meets it"
    else:
        binding = "the two bind together, because every stage that meets one misses the other"

    def stage(item: dict) -> str:
        return (f"signal L = {item['l_signal']:g} um with pfet L = {item['l_pfet']:g} um "
                f"({item['offset_3sigma_ua']:.2f} uA, {item['bw_mhz']:.1f} MHz")

    sides = []
    if by_offset is not None:
        short = 100 * (1 - by_offset["bw_mhz"] / bandwidth_mhz)
        sides.append(f"the stage that meets the offset with the most bandwidth is {stage(by_offset)}, "
                     f"{short:.1f} % short of {bandwidth_mhz:g} MHz)")
    if by_bandwidth is not None:
        over = 100 * (by_bandwidth["offset_3sigma_ua"] / offset_ua - 1)
        sides.append(f"the stage that meets the bandwidth with the least offset is {stage(by_bandwidth)}, "
                     f"{over:.1f} % over {offset_ua:g} uA)")
    return (f"no x stage meets both of the sizing's targets, a z offset of {offset_ua:g} uA or less at 3 sigma "
            f"and an iz/ix bandwidth of {bandwidth_mhz:g} MHz or more, which sit inside the specification's "
            f"{OFFSET_LIMIT_A * 1e6:g} uA (offset_z) and {BANDWIDTH_LIMIT_HZ / 1e6:g} MHz (bw_izix); {binding}"
            + "".join(f"; {side}" for side in sides))


def choose_x(nominal: Corner, target: dict) -> tuple[dict[str, Group], float, list[dict]]:
    """The x stage of least gate area that meets the offset and bandwidth targets at the nominal corner."""
    rx = target["rx_kohm"] * 1e3
    tried = []
    for l_signal in LENGTHS_UM:
        for l_pfet in LENGTHS_UM:
            groups, ia = x_groups(nominal, rx, l_signal, l_pfet)
            sizes = Sizes(groups, {})
            vx, x = open_x(nominal, sizes, ia, target)
            found = {"l_signal": l_signal, "l_pfet": l_pfet, "ia_ua": ia * 1e6,
                     "offset_3sigma_ua": 3 * x_offset_sigma(x, sizes) * 1e6,
                     "area_um2": sum(item.area_um2 for item in groups.values())}
            # Take the followers as ideal here, because their loops are compensated later and only widen the band
            parts = x_response(nominal, x, sizes)
            found["bw_mhz"] = izix_response(parts, target["source_cap_pf"] * 1e-12)["bw_hz"] / 1e6
            found["fits"] = found["offset_3sigma_ua"] <= OFFSET_TARGET_A * 1e6 and found["bw_mhz"] * 1e6 >= BANDWIDTH_TARGET_HZ
            tried.append(found)

            # Stop lengthening the pfets once the bandwidth is lost, because it only falls further
            if found["bw_mhz"] * 1e6 < BANDWIDTH_TARGET_HZ:
                break
    fitting = [item for item in tried if item["fits"]]
    if not fitting:
        raise SizingError(x_refusal(tried))
    chosen = min(fitting, key=lambda item: item["area_um2"])
    groups, ia = x_groups(nominal, rx, chosen["l_signal"], chosen["l_pfet"])
    return groups, ia, tried


def choose_g(every: list[Corner], x_groups_chosen: dict[str, Group], ia: float, target: dict) -> tuple[Sizes, float, list[dict]]:
    """The transconductor of least current whose nonlinearity after trim meets the target at every corner."""
    nominal = every[0]
    gm = target["gm_ma_v"] * 1e-3
    tried = []
    for gm_id in G_GM_IDS:
        for l_signal in G_LENGTHS_UM:
            try:
                groups, ib = g_groups(nominal, gm, gm_id, l_signal)
            except tables.TableError:
                continue
            sizes = balance_copies(nominal, Sizes({**x_groups_chosen, **groups}, {}), ia, ib, target)
            found = {"gm_id": gm_id, "l_signal": l_signal, "nl_pct": {}}
            worst = 0.0
            try:
                for corner in sorted(every, key=lambda item: item.name != "tt_cold"):
                    trimmed = trimmed_ib(corner, sizes, target, ib)
                    prediction = g_nonlinearity(corner, sizes, trimmed, target)
                    found["nl_pct"][corner.name] = prediction
                    worst = greatest(found["nl_pct"], "nonlinearity")[1]
                    if worst > NONLINEARITY_TARGET_PCT:
                        break
            except (tables.TableError, SizingError) as error:
                found["error"] = str(error)
                worst = math.inf
            found["worst_nl_pct"] = worst
            found["quiescent_ua"] = gm / (2 * output_share(sizes) * gm_id) * 1e6
            found["fits"] = worst <= NONLINEARITY_TARGET_PCT
            tried.append(found)
            if found["fits"]:
                sizes.choices["g_gm_id"] = gm_id
                return sizes, ib, tried
    best = min(tried, key=lambda item: item["worst_nl_pct"])
    raise SizingError(f"no transconductor keeps the nonlinearity at {NONLINEARITY_TARGET_PCT:g} % or less at every "
                      f"corner after trim; the best is {best['worst_nl_pct']:.2f} % at gm/ID {best['gm_id']:g}, "
                      f"L = {best['l_signal']:g} um")


def g_nonlinearity(corner: Corner, sizes: Sizes, ib: float, target: dict) -> float:
    sweep = np.linspace(-SWEEP_V, SWEEP_V, SWEEP_POINTS)
    swept = [solve_g(corner, sizes, ib, target["ref"] + value, target) for value in sweep]
    return max(nonlinearity_pct(sweep, [item["iop"] for item in swept]),
               nonlinearity_pct(sweep, [item["ion"] for item in swept]))


def check_reach(target: dict) -> None:
    """Refuse targets whose signal pairs alone would draw more than the supply-current row allows,
    trims too short to hold the spread of the corners, and a source capacitance outside the range
    over which the compensation is chosen."""
    least_pf, most_pf = SOURCE_CAP_RANGE_PF
    if not least_pf <= target["source_cap_pf"] <= most_pf:
        raise SizingError(f"a source capacitance of {target['source_cap_pf']:g} pF at X is outside the "
                          f"{least_pf:g} to {most_pf:g} pF over which the compensation is chosen")
    low_code, high_code = code_window(target["bits"])
    if high_code <= low_code or (2 + high_code) / (2 + low_code) < LEAST_SPAN:
        raise SizingError(f"{target['bits']} bits leave codes {low_code} to {high_code}, which can't span "
                          f"{LEAST_SPAN:g}x, the least that the corners need with {RANGE_MARGIN:.0%} at each end")
    rx = target["rx_kohm"] * 1e3
    x_pair = rx_ohm(X_GM_ID, 1.0) / rx
    g_pair = target["gm_ma_v"] * 1e-3 / (OUTPUT_PARTS / (OUTPUT_PARTS + FEEDBACK_PARTS) * max(G_GM_IDS))
    if x_pair + g_pair > SUPPLY_LIMIT_A:
        raise SizingError(f"Rx = {target['rx_kohm']:g} kOhm and gm = {target['gm_ma_v']:g} mA/V are out of reach: "
                          f"the signal pairs alone need {x_pair * 1e6:.0f} + {g_pair * 1e6:.0f} uA at gm/ID "
                          f"{X_GM_ID:g} and {max(G_GM_IDS):g}, more than the {SUPPLY_LIMIT_A * 1e6:.0f} uA supply current "
                          "of the specification")


def check_supply(lines: dict[str, float]) -> None:
    """Refuse a design whose supply current at tt, the total of its idd lines, is over the limit."""
    if not isinstance(lines, dict) or "total" not in lines:
        raise SizingError("the supply current at tt has no total to hold to the limit")
    parts = {name: amps for name, amps in lines.items() if name != "total"}
    if not parts:
        raise SizingError("the supply current at tt has a total but no lines")

    # Refuse a value that is not a number, so that a garbled table never passes
    greatest(lines, "supply current")
    total = float(lines["total"])
    if not math.isclose(total, sum(parts.values()), rel_tol=1e-9, abs_tol=1e-12):
        raise SizingError(f"the supply current at tt totals {total * 1e6:.3f} uA, but its lines add up to "
                          f"{sum(parts.values()) * 1e6:.3f} uA")
    if total <= SUPPLY_LIMIT_A:
        return

    # Name the three largest lines, largest first
    largest = sorted(parts.items(), key=lambda item: item[1], reverse=True)[:3]
    named = ", ".join(f"{name} ({amps * 1e6:.1f} uA)" for name, amps in largest)
    raise SizingError(f"the sized design draws {total * 1e6:.1f} uA from the supply at tt, more than the "
                      f"{SUPPLY_LIMIT_A * 1e6:.0f} uA that the specification allows there; the largest lines are {named}")


def size(spec_path: str | Path, folder: Path | None = None, log=print, runs: Path | None = None) -> Design:
    spec = load_spec(spec_path)
    target = read_target(spec)
    check_reach(target)
    every = corners(folder)
    widest = corners(folder, crossings=True)
    nominal = every[0]
    bits = target["bits"]
    try:
        log("sizing the x stage for offset and bandwidth")
        x_chosen, ia, x_tried = choose_x(nominal, target)
        log("sizing the transconductor for nonlinearity after trim")
        sizes, ib, g_tried = choose_g(every, x_chosen, ia, target)

        # Trim currents at every corner
        log("trimming IA and IB at every corner")
        needed = {"ia": {corner.name: trimmed_ia(corner, sizes, target, ia) for corner in widest},
                  "ib": {corner.name: trimmed_ib(corner, sizes, target, ib) for corner in widest}}

        # Reference ratios from the specification's IBIAS, then the codes from what they deliver
        log(f"choosing the reference ratios from IBIAS = {target['ibias_ua']:g} uA")
        units = {key: int(spec[f"trim_{key}"]["reference_units"]) for key in ("ia", "ib")}
        unit_sizes = {key: spec[f"trim_{key}"] for key in ("ia", "ib")}
        ibias = target["ibias_ua"] * 1e-6
        reference, bases = choose_reference(widest, ibias, needed, bits, units, unit_sizes, target["vdd"], log)
        trims = reference_trims(reference, bases, needed, bits, units)
        bias = bias_groups(nominal, trims["ia"].delivered("tt"), trims["ib"].delivered("tt"), reference)

        predictions = {}
        for corner in widest:
            log(f"predicting {corner.name}")
            ia_code = trims["ia"].delivered(corner.name)
            ib_code = trims["ib"].delivered(corner.name)
            found = predict(corner, sizes, ia_code, ib_code, target)
            bias_found = bias_margins(corner, bias, ia_code, ib_code, found["x"], found["g"], reference, target)
            found["ia_pin_v"] = bias_found.pop("ia_pin_v")
            found["ib_pin_v"] = bias_found.pop("ib_pin_v")
            found["ibref_v"] = bias_found.pop("ibref_v")
            found["margins"].update(bias_found)
            found["currents"].update(bias_currents(corner.name, ia_code, ib_code, ibias, reference))
            high = sum(bin(trims[key].codes[corner.name]).count("1") for key in ("ia", "ib"))
            found["idd"] = idd(found["currents"], sizes, ia_code, ib_code, ibias, reference.ib_reference[corner.name],
                               reference.ia_reference[corner.name], reference.ia_pull[corner.name],
                               high * reference.pulldown[corner.name])
            found["ibias_v"] = reference.nodes[corner.name]["ibias_v"]
            found["iaref_v"] = reference.nodes[corner.name]["iaref_v"]
            found["pulldown_ua"] = reference.pulldown[corner.name] * 1e6
            predictions[corner.name] = found

            # Refuse before the other corners, because the specification sets the supply current at tt only
            if corner.name == "tt":
                check_supply(found["idd"])
    except tables.TableError as error:
        raise SizingError(f"the gm/ID tables can't reach this design: {error}") from None
    sizes.choices.update({"x_gm_id": X_GM_ID, "follower_ratio": FOLLOWER_RATIO})
    design = Design(target, sizes, bias, trims, ibias, reference.ib_reference["tt"], predictions, x_tried + g_tried,
                    units, reference=reference, unit_sizes=unit_sizes)
    compensate(design, runs or PROJECT / "build" / "compensation", log)
    return design


# Design file

def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return repr(round(float(value), 6))
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def design_toml(design: Design, source: str) -> str:
    """The design as TOML: targets, groups, trims and the predictions at every corner."""
    lines = [f"# rotor-trim design, written by rotor-trim size from {source}", ""]
    lines += ["[source]", f"spec = {_value(source)}", ""]
    lines.append("[target]")
    lines += [f"{key} = {_value(value)}" for key, value in design.target.items()]

    lines += ["", "[topology]", 'name = "fvf"',
              f"x_gm_id = {_value(X_GM_ID)}", f"g_gm_id = {_value(design.sizes.choices.get('g_gm_id', 0.0))}",
              f"follower_ratio = {FOLLOWER_RATIO}", f"output_share = {_value(output_share(design.sizes))}"]

    lines += ["", "[bias]", f"ibias_ua = {_value(design.ibias * 1e6)}"]
    reference = design.reference
    if reference is not None:
        lines += [f"ia_reference_ua = {_value(reference.ia_reference['tt'] * 1e6)}",
                  f"ib_reference_ua = {_value(reference.ib_reference['tt'] * 1e6)}",
                  f"diode_fingers = {reference.diode}", f"ia_copy_fingers = {reference.ia_copy}",
                  f"ib_copy_fingers = {reference.ib_copy}"]
        reach = ibias_reach(design.trims, design.ibias, design.target["bits"])
        lines += [f"ibias_{key} = {_value(value)}" for key, value in reach.items()]
    else:
        lines.append(f"ib_reference_ua = {_value(design.ib_reference * 1e6)}")
    for key, trim in design.trims.items():
        lines += ["", f"[trim.{key}]", f"bits = {trim.bits}", f"base = {trim.base}",
                  f"lsb_ua = {_value(trim.lsb * 1e6)}", f"span = {_value(trim.span)}",
                  f"reference_units = {design.reference_units[key]}"]
        lines += [f"code_{corner} = {code}" for corner, code in trim.codes.items()]
        lines += [f"needed_{corner}_ua = {_value(amps * 1e6)}" for corner, amps in trim.needed.items()]
        lines += [f"lsb_{corner}_ua = {_value(amps * 1e6)}" for corner, amps in trim.lsbs.items()]

    # Trim inputs and arrays of the block
    if reference is not None:
        inverter = design.unit_sizes["ib"]
        pull = pulldown_group()
        lines += ["", "[input]", 'cell = "trim_input"', f"pulldown_finger_um = {_value(pull.finger_um)}",
                  f"pulldown_l_um = {_value(pull.l_um)}",
                  f"inverter_nfet_w_um = {_value(float(inverter.get('inverter_nfet_w', 0.42)))}",
                  f"inverter_pfet_w_um = {_value(float(inverter.get('inverter_pfet_w', 0.84)))}",
                  f"inverter_l_um = {_value(float(inverter.get('inverter_l', 0.15)))}",
                  f"pulldown_ua = {_value(reference.pulldown['tt'] * 1e6)}"]
        for key, trim in design.trims.items():
            name, reference_net, output = ARRAY_NETS[key]
            pins = [f"{BIT_PINS[key]}{bit}" for bit in range(trim.bits)]
            lines += ["", "[[array]]", f'name = "{name}"', f'cell = "{name}_b{trim.bits}"',
                      f'reference = "{reference_net}"', f'output = "{output}"',
                      "pins = [" + ", ".join(f'"{pin}"' for pin in pins) + "]",
                      "bits = [" + ", ".join(f'"{pin.lower()}_buffered"' for pin in pins) + "]"]

    if design.compensation:
        lines += ["", "[compensation]"]
        lines += [f"{key} = {_value(value)}" for key, value in design.compensation.items()]
    for item in design.capacitors:
        lines += ["", "[[capacitor]]"] + [f"{key} = {_value(value)}" for key, value in item.items()]

    for stage, groups in (("core", design.sizes.groups), ("bias", design.bias)):
        for item in groups.values():
            lines += ["", "[[device]]", f'name = "{item.name}"', f'stage = "{stage}"', f'kind = "{item.kind}"',
                      f'drain = "{item.drain}"', f'gate = "{item.gate}"', f'source = "{item.source}"',
                      f'bulk = "{item.bulk}"', f"fingers = {item.fingers}", f"finger_um = {_value(item.finger_um)}",
                      f"l_um = {_value(item.l_um)}", f"role = {_value(item.role)}"]

    for corner, found in design.predictions.items():
        lines += ["", f"[prediction.{corner}]"]
        lines += [f"{key} = {_value(value)}" for key, value in found.items()
                  if isinstance(value, (int, float, np.floating))]
        lines += ["", f"[prediction.{corner}.current_ua]"]
        lines += [f"{name} = {_value(amps * 1e6)}" for name, amps in found["currents"].items()]
        lines += ["", f"[prediction.{corner}.gm_id]"]
        lines += [f"{name} = {_value(value)}" for name, value in found["gm_id"].items()]
        lines += ["", f"[prediction.{corner}.margin_v]"]
        lines += [f'"{name}" = {_value(volts)}' for name, volts in found["margins"].items()]
        lines += ["", f"[prediction.{corner}.idd_ua]"]
        lines += [f'"{name}" = {_value(amps * 1e6)}' for name, amps in found["idd"].items()]
    return "\n".join(lines) + "\n"


# Printed summary

SUMMARY_ROWS = (
    ("IA (uA)", "ia_ua", "{:.3f}"), ("IB (uA)", "ib_ua", "{:.3f}"),
    ("Rx (kOhm)", "rx_kohm", "{:.3f}"), ("gm (mA/V)", "gm_ma_v", "{:.4f}"),
    ("iz/ix at DC", "izix", "{:.4f}"), ("iz/ix -3 dB (MHz)", "bw_izix_mhz", "{:.1f}"),
    ("nonlinearity io+ (%)", "nl_op_pct", "{:.2f}"), ("nonlinearity io- (%)", "nl_on_pct", "{:.2f}"),
    ("iz/ix peaking (dB)", "peaking_izix_db", "{:.2f}"),
    ("loop x_y margin (deg)", "loop_x_y_margin_deg", "{:.1f}"), ("loop x_x margin (deg)", "loop_x_x_margin_deg", "{:.1f}"),
    ("loop g_z margin (deg)", "loop_g_z_margin_deg", "{:.1f}"), ("loop g_ref margin (deg)", "loop_g_ref_margin_deg", "{:.1f}"),
    ("z offset mean (uA)", "offset_z_mean_ua", "{:+.3f}"), ("z offset 3 sigma (uA)", "offset_z_3sigma_ua", "{:.2f}"),
    ("io+ at vz = 0 (uA)", "op_standing_ua", "{:+.2f}"), ("io+ sigma (uA)", "op_sigma_ua", "{:.2f}"),
    ("io- at vz = 0 (uA)", "on_standing_ua", "{:+.2f}"), ("io- sigma (uA)", "on_sigma_ua", "{:.2f}"),
    ("IA array pin (V)", "ia_pin_v", "{:.3f}"), ("IB array pin (V)", "ib_pin_v", "{:.3f}"),
)


def summary(design: Design) -> str:
    names = list(design.predictions)
    lines = [f"topology fvf: nfet class-AB pairs on flipped voltage followers, REF {design.target['ref']:g} V", ""]

    # Trims
    lines.append(f"{'trim':6} {'base':>5} {'LSB (uA)':>9} {'span':>6}  codes " + " ".join(f"{name:>8}" for name in names))
    for trim in design.trims.values():
        lines.append(f"{trim.name:6} {trim.base:5d} {trim.lsb * 1e6:9.4f} {trim.span:6.3f}        "
                     + " ".join(f"{trim.codes[name]:8d}" for name in names))
    if design.reference is not None:
        found = design.reference
        reach = ibias_reach(design.trims, design.ibias, design.target["bits"])
        lines.append(f"IBIAS {design.ibias * 1e6:g} uA into {found.diode} diode fingers; IA reference "
                     f"{found.ia_reference['tt'] * 1e6:.3f} uA from {found.ia_copy}, IB reference "
                     f"{found.ib_reference['tt'] * 1e6:.3f} uA from {found.ib_copy} (at tt)")
        lines.append(f"IBIAS reaches every point from {reach['reach_least_ua']:.3f} to {reach['reach_most_ua']:.3f} uA, "
                     f"and keeps the {RANGE_MARGIN:.0%} margin from {reach['margin_least_ua']:.3f} to "
                     f"{reach['margin_most_ua']:.3f} uA")
    else:
        lines.append(f"IBIAS {design.ibias * 1e6:.3f} uA, IB array reference {design.ib_reference * 1e6:.3f} uA")
    if design.compensation:
        found = design.compensation
        lines.append(f"compensation {found['value_ff']:.0f} fF {found['model']} ({found['side_um']:g} um square) gate to "
                     f"drain of x_ny and x_nx: least margin {found['least_margin_deg']:.1f} degrees "
                     f"({found['least_margin_at']}) over {found['source_cap_least_pf']:g} to "
                     f"{found['source_cap_most_pf']:g} pF at X")
    lines.append("")

    # Groups
    nominal = design.predictions["tt"]
    lines.append(f"{'group':9} {'kind':4} {'fingers':>7} {'W (um)':>7} {'L (um)':>6} {'gm/ID':>6} {'I (uA)':>8}  role")
    for item in design.sizes.groups.values():
        lines.append(f"{item.name:9} {item.kind:4} {item.fingers:7d} {item.w_um:7.2f} {item.l_um:6.2f} "
                     f"{nominal['gm_id'][item.name]:6.2f} {nominal['currents'][item.name] * 1e6:8.2f}  {item.role}")
    for item in design.bias.values():
        amps = nominal["currents"].get(item.name)
        shown = f"{amps * 1e6:8.3f}" if amps is not None else f"{'':>8}"
        lines.append(f"{item.name:9} {item.kind:4} {item.fingers:7d} {item.w_um:7.2f} {item.l_um:6.2f} "
                     f"{'':>6} {shown}  {item.role}")
    lines.append("")

    # Predictions at every corner
    lines.append(f"{'prediction':24} " + " ".join(f"{name:>8}" for name in names))
    for label, key, form in SUMMARY_ROWS:
        lines.append(f"{label:24} " + " ".join(f"{form.format(design.predictions[name][key]):>8}" for name in names))
    lines.append(f"{'supply current (uA)':24} "
                 + " ".join(f"{design.predictions[name]['idd']['total'] * 1e6:8.1f}" for name in names))
    for output in ("io+", "io-"):
        by_group = sorted(nominal["output_sigmas"][output].items(), key=lambda item: -item[1])
        lines.append(f"{output} sigma at tt from " + ", ".join(f"{name} {amps * 1e6:.2f}" for name, amps in by_group) + " uA")
    tightest = {name: least(found["margins"], "saturation margin") for name, found in design.predictions.items()}
    lines.append(f"{'least margin (mV)':24} " + " ".join(f"{tightest[name][1] * 1e3:8.0f}" for name in names))
    lines.append(f"{'  at':24} " + " ".join(f"{tightest[name][0][:8]:>8}" for name in names))
    return "\n".join(lines) + "\n"
