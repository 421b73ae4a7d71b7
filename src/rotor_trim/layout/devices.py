"""Unit and inverter devices"""

from __future__ import annotations

from dataclasses import dataclass

from ..circuit import MAX_BITS, UnitSize
from .rules import GRID, nm, snap
from .shapes import Canvas

# Wire widths and pitches
STUB = nm("via.1a") + 2 * nm("via.4a")           # met1 stub from a contact to a track
TRACK = nm("via2.1a") + 2 * nm("via2.4")         # met2 track, wide enough for via2 at the strap
TRACK_PITCH = TRACK + nm("m2.2")
STRAP = nm("via2.1a") + 2 * nm("m3.4")           # met3 strap
STRAP_PITCH = STRAP + nm("m3.2")
TAP = nm("licon.1") + 2 * 85                     # tap row or ring, contacts in the middle

# Rail, IBIAS, IOUT, the always-on level and one track a bit
TRACKS = 4 + MAX_BITS

# Diff end that holds a contact row, and the reach of a gate contact beyond the diff
DIFF_END = max(nm("licon.11") + nm("licon.1") + nm("licon.5c"), nm("poly.7"))
GATE_CONTACT_SPACE = max(nm("licon.14"), nm("licon.9") + nm("nsd.5a"))
GATE_REACH = GATE_CONTACT_SPACE + nm("licon.1") + nm("licon.8a")
PAD_HEIGHT = nm("licon.1") + 2 * nm("licon.8")
PAD_GAP = 100

# Stub centres from the diff edges
GATE_STUB = GATE_CONTACT_SPACE + nm("licon.1") // 2
DIFF_STUB = 200
SLOT_MARGIN = 600

# Least unit diffusion: the source and drain stubs at its two ends, a met1 space apart
LEAST_UNIT_WIDTH = 2 * DIFF_STUB + STUB + nm("m1.2")

# npc opening over a gate contact, and the li1 over it, long enough for li.6
NPC_OPENING = nm("licon.1") + 2 * nm("licon.15")
GATE_LI = nm("licon.1") + 2 * 90


def _contact_count(width: int) -> int:
    return max(1, (width - 2 * nm("licon.5a") + nm("licon.2")) // (nm("licon.1") + nm("licon.2")))


def _contact_row(start: int, width: int) -> list[int]:
    """Centres of the licons across a diff of this width, centred on it."""
    count = _contact_count(width)
    pitch = nm("licon.1") + nm("licon.2")
    span = count * nm("licon.1") + (count - 1) * nm("licon.2")
    first = start + (width - span) // 2 // GRID * GRID + nm("licon.1") // 2
    return [first + index * pitch for index in range(count)]


def _overhang(length: int) -> int:
    """How far a contact pad stands out on each side of a short gate."""
    return snap(max(0, PAD_HEIGHT - length) / 2)


@dataclass(frozen=True)
class UnitGeometry:
    """One unit slot, in nm from the slot's lower left corner."""

    width: int
    pitch_x: int
    pitch_y: int
    diff_left: int
    diff_bottom: int
    diff_top: int
    mirror_gate: tuple[int, int]
    switch_gate: tuple[int, int]
    contacts: dict[str, tuple[int, int]]
    tracks: tuple[int, ...]

    @property
    def diff_right(self) -> int:
        return self.diff_left + self.width


def unit_geometry(size: UnitSize) -> UnitGeometry:
    width = nm_of(size.mirror_w, "mirror_w")
    mirror_length, switch_length = nm_of(size.mirror_l, "mirror_l"), nm_of(size.switch_l, "switch_l")
    if width < LEAST_UNIT_WIDTH:
        raise ValueError(f"mirror_w = {size.mirror_w:g} um is narrower than the unit drawing's least diffusion "
                         f"of {LEAST_UNIT_WIDTH / 1000:g} um")

    # Stack the source row, mirror gate, middle node, switch gate and drain row. The middle node is left
    # wide enough for a contact row, which only the dummies get, so that they can sit wholly on the rail.
    gap = snap(max(nm("poly.7"), nm("poly.2") + _overhang(mirror_length) + _overhang(switch_length),
                   2 * nm("licon.11") + nm("licon.1")))
    height = 2 * DIFF_END + mirror_length + gap + switch_length

    # Size the slot for the tracks above it and for row-to-row spacing
    first_track = TRACK_PITCH // 2 + 110
    pitch_y = max(2 * first_track + (TRACKS - 1) * TRACK_PITCH, height + 400)
    pitch_y = -(-pitch_y // 100) * 100
    bottom = (pitch_y - height) // 2 // GRID * GRID
    mirror = (bottom + DIFF_END, bottom + DIFF_END + mirror_length)
    switch = (mirror[1] + gap, mirror[1] + gap + switch_length)

    # Short gates bring the switch contact's npc level with the mirror contact's npc of the slot to the
    # right, so the slot is then widened until the two openings are npc.2 apart across
    left = SLOT_MARGIN
    rise = _middle(*switch) - _middle(*mirror)
    if rise - NPC_OPENING < nm("npc.2"):
        left = max(left, snap((2 * GATE_STUB + NPC_OPENING + nm("npc.2")) / 2))
    row = nm("licon.5c") + nm("licon.1") // 2
    contacts = {
        "source": (left + DIFF_STUB, bottom + row),
        "mirror": (left - GATE_STUB, _middle(*mirror)),
        "switch": (left + width + GATE_STUB, _middle(*switch)),
        "middle": (left + DIFF_STUB, _middle(mirror[1], switch[0])),
        "drain": (left + width - DIFF_STUB, bottom + height - row),
    }
    tracks = tuple(first_track + index * TRACK_PITCH for index in range(TRACKS))
    return UnitGeometry(width, width + 2 * left, pitch_y, left, bottom, bottom + height,
                        mirror, switch, contacts, tracks)


def nm_of(microns: float, key: str) -> int:
    value = round(microns * 1000)
    if value % GRID or abs(value - microns * 1000) > 1e-6:
        raise ValueError(f"{key} = {microns:g} um is off the {GRID} nm grid")
    return value


def _middle(low: int, high: int) -> int:
    return (low + high) // 2 // GRID * GRID


def draw_gate(canvas: Canvas, left: int, right: int, low: int, high: int, side: str, centre: int) -> None:
    """A horizontal gate across the diff from left to right, contacted on one side at height centre."""
    far = GATE_REACH
    near = nm("poly.8")
    canvas.box("poly", left - (far if side == "left" else near), low, right + (far if side == "right" else near), high)
    edge, sign = (left, -1) if side == "left" else (right, 1)
    x = edge + sign * GATE_STUB

    # Widen a short gate into a pad that holds the licon
    if high - low < PAD_HEIGHT:
        canvas.box("poly", edge + sign * PAD_GAP, centre - PAD_HEIGHT // 2, edge + sign * far, centre + PAD_HEIGHT // 2)

    # Contact the gate under npc
    canvas.licon(x, centre)
    canvas.centred("npc", x, centre, NPC_OPENING, NPC_OPENING)
    canvas.centred("li1", x, centre, nm("licon.1"), GATE_LI)
    canvas.mcon(x, centre)


def draw_contact_row(canvas: Canvas, left: int, width: int, y: int) -> None:
    """Licons across a diff at height y, joined by li1."""
    centres = _contact_row(left, width)
    for x in centres:
        canvas.licon(x, y)
    half = nm("licon.1") // 2
    canvas.box("li1", centres[0] - half - nm("li.5"), y - half, centres[-1] + half + nm("li.5"), y + half)


def draw_unit(canvas: Canvas, geometry: UnitGeometry, x: int, y: int, tied: bool = False) -> None:
    """Mirror and switch on one diffusion. The node between the gates is contacted only when tied."""
    left, right = x + geometry.diff_left, x + geometry.diff_right
    canvas.box("diff", left, y + geometry.diff_bottom, right, y + geometry.diff_top)

    # Contact the source and drain rows
    source, drain = geometry.contacts["source"], geometry.contacts["drain"]
    draw_contact_row(canvas, left, geometry.width, y + source[1])
    draw_contact_row(canvas, left, geometry.width, y + drain[1])
    canvas.mcon(x + source[0], y + source[1])
    canvas.mcon(x + drain[0], y + drain[1])
    if tied:
        middle = geometry.contacts["middle"]
        draw_contact_row(canvas, left, geometry.width, y + middle[1])
        canvas.mcon(x + middle[0], y + middle[1])

    # Contact the mirror gate on the left and the switch gate on the right
    low, high = geometry.mirror_gate
    draw_gate(canvas, left, right, y + low, y + high, "left", y + geometry.contacts["mirror"][1])
    low, high = geometry.switch_gate
    draw_gate(canvas, left, right, y + low, y + high, "right", y + geometry.contacts["switch"][1])


@dataclass(frozen=True)
class InverterGeometry:
    """One inverter column, in nm from its lower left corner, which is the bottom of the p-tap row. taps holds the
    centres of any tap columns, and implant the span of the diffusions' implants across the column."""

    pitch_x: int
    gate_x: int
    length: int
    source_x: int
    drain_x: int
    diff_left: int
    diff_right: int
    ptap: tuple[int, int]
    ndiff: tuple[int, int]
    pdiff: tuple[int, int]
    ntap: tuple[int, int]
    gate_contact: int
    height: int
    taps: tuple[int, ...]
    implant: tuple[int, int]


def inverter_geometry(size: UnitSize) -> InverterGeometry:
    length = nm_of(size.inverter_l, "inverter_l")
    nfet_width, pfet_width = nm_of(size.inverter_nfet_w, "inverter_nfet_w"), nm_of(size.inverter_pfet_w, "inverter_pfet_w")
    half = length // 2
    if half % GRID:
        raise ValueError(f"inverter_l = {size.inverter_l:g} um does not centre on the {GRID} nm grid")

    # Stack the p-tap row, nfet, gate contact, pfet and n-tap row
    ptap = (0, TAP)
    ndiff = (TAP + 380, TAP + 380 + nfet_width)
    gate_contact = ndiff[1] + nm("licon.14") + 30 + nm("licon.1") // 2
    bottom = gate_contact + nm("licon.1") // 2 + GATE_CONTACT_SPACE + 75
    bottom = max(bottom, ndiff[1] + nm("difftap.9") + nm("difftap.8"))

    # A short gate puts the input's li1 over the source straps, which end li.5 past the last contact of a
    # centred row, so that end moves with the width. The input contact is then raised, and the pfet with it,
    # until both straps are li.3 clear of it.
    source_offset = half + nm("licon.11") + nm("licon.1") // 2
    if source_offset - nm("licon.1") < nm("li.3"):
        strap_top = _contact_row(ndiff[0], nfet_width)[-1] + nm("licon.1") // 2 + nm("li.5")
        gate_contact = max(gate_contact, strap_top + nm("li.3") + GATE_LI // 2)
        bottom = max(bottom, gate_contact + nm("licon.1") // 2 + GATE_CONTACT_SPACE + 75)
        strap_start = _contact_row(0, pfet_width)[0] - nm("licon.1") // 2 - nm("li.5")
        bottom = max(bottom, gate_contact + GATE_LI // 2 + nm("li.3") - strap_start)

    # Keep the implant of a tap column beside one row nsdm.1 and psdm.1 from the other row's
    bottom = max(bottom, ndiff[1] + 2 * nm("nsd.5a") + max(nm("nsdm.1"), nm("psdm.1")))
    pdiff = (bottom, bottom + pfet_width)
    ntap = (pdiff[1] + 380, pdiff[1] + 380 + TAP)

    # A diffusion whose far end lies beyond LU.2 of its tap row's contacts gets a tap column on its left
    reach = nm("LU.2")
    tall = ndiff[1] - (ptap[0] + ptap[1]) // 2 > reach or (ntap[0] + ntap[1]) // 2 - pdiff[0] > reach
    columns = TAP + nm("difftap.3") if tall else 0

    # Move a long gate right, so that its source diffusion keeps the implant enclosure inside the column
    source_side = source_offset + nm("licon.1") // 2 + nm("licon.5c")
    gate_x = max(SLOT_MARGIN, source_side + nm("nsd.5a")) + columns

    # Keep the drain contact off the gate, so the output's met1 clears the input's
    source_x = gate_x - source_offset
    drain_x = gate_x + STUB // 2 + nm("m1.2") + STUB // 2
    drain_x = max(drain_x, gate_x + source_offset)
    diff_left = source_x - nm("licon.1") // 2 - nm("licon.5c")
    diff_right = drain_x + nm("licon.1") // 2 + nm("licon.5c")
    pitch_x = -(-(diff_right - diff_left + 670 + columns) // 100) * 100
    taps = (diff_left - nm("difftap.3") - TAP // 2,) if tall else ()
    implant = (taps[0] + TAP // 2 + nm("nsd.5a") if taps else 0, pitch_x)

    # Magic checks LU.2 on the source and drain, not under the gate, so a long gate's drain needs a tap column
    # of its own. It is kept psdm.1 and nsdm.1 from the next inverter's left column.
    if taps and diff_right - taps[0] > reach:
        taps += (diff_right + nm("difftap.3") + TAP // 2,)
        implant = (implant[0], taps[1] - TAP // 2 - nm("nsd.5a"))
        spacing = max(nm("nsdm.1"), nm("psdm.1"))
        pitch_x = -(-(taps[1] + TAP + 2 * nm("nsd.5a") + spacing - taps[0]) // 100) * 100
    return InverterGeometry(pitch_x, gate_x, length, source_x, drain_x, diff_left, diff_right,
                            ptap, ndiff, pdiff, ntap, gate_contact, ntap[1], taps, implant)


def _column_contacts(canvas: Canvas, x: int, low: int, high: int) -> list[int]:
    """Licons up a diff from low to high at x; returns their centres."""
    centres = _contact_row(low, high - low)
    for y in centres:
        canvas.licon(x, y)
    return centres


def _tap_column(canvas: Canvas, x: int, row: int, end: int, implant: str) -> None:
    """A tap column at x from the middle of a tap row at height row to height end, contacted at the rows' pitch."""
    half = nm("licon.1") // 2
    sign = 1 if end > row else -1
    canvas.box("tap", x - TAP // 2, row, x + TAP // 2, end)
    canvas.box(implant, x - TAP // 2 - nm("nsd.5a"), row, x + TAP // 2 + nm("nsd.5a"), end + sign * nm("nsd.5a"))
    centres = range(row + sign * 500, end - sign * (half + nm("licon.7")) + sign, sign * 500)
    for y in centres:
        canvas.licon(x, y)
    canvas.box("li1", x - half, row, x + half, centres[-1] + sign * (half + nm("li.5")))


def draw_inverter(canvas: Canvas, geometry: InverterGeometry, x: int, y: int) -> dict[str, tuple[int, int]]:
    """One inverter, nfet below pfet on a shared vertical gate. Returns the input and output points."""
    half = nm("licon.1") // 2
    gate = x + geometry.gate_x
    source, drain = x + geometry.source_x, x + geometry.drain_x

    # Draw the diffusions under their implants and the shared gate
    grow = nm("nsd.5a")
    for (low, high), implant in ((geometry.ndiff, "nsdm"), (geometry.pdiff, "psdm")):
        canvas.box("diff", x + geometry.diff_left, y + low, x + geometry.diff_right, y + high)
        canvas.box(implant, x + geometry.implant[0], y + low - grow, x + geometry.implant[1], y + high + grow)
    canvas.box("poly", gate - geometry.length // 2, y + geometry.ndiff[0] - nm("poly.8"),
               gate + geometry.length // 2, y + geometry.pdiff[1] + nm("poly.8"))

    # Run tap columns up from the tap rows beside a tall diffusion
    for column in geometry.taps:
        _tap_column(canvas, x + column, y + (geometry.ptap[0] + geometry.ptap[1]) // 2, y + geometry.ndiff[1], "psdm")
        _tap_column(canvas, x + column, y + (geometry.ntap[0] + geometry.ntap[1]) // 2, y + geometry.pdiff[0], "nsdm")

    # Strap the sources to their tap rows in li1
    centres = _column_contacts(canvas, source, y + geometry.ndiff[0], y + geometry.ndiff[1])
    tap_middle = y + (geometry.ptap[0] + geometry.ptap[1]) // 2
    canvas.box("li1", source - half, tap_middle - half, source + half, centres[-1] + half + nm("li.5"))
    centres = _column_contacts(canvas, source, y + geometry.pdiff[0], y + geometry.pdiff[1])
    tap_middle = y + (geometry.ntap[0] + geometry.ntap[1]) // 2
    canvas.box("li1", source - half, centres[0] - half - nm("li.5"), source + half, tap_middle + half)

    # Contact the drains, each with an mcon for the output column
    tops = []
    for low, high in (geometry.ndiff, geometry.pdiff):
        centres = _column_contacts(canvas, drain, y + low, y + high)
        canvas.box("li1", drain - half, centres[0] - half - nm("li.5"), drain + half, centres[-1] + half + nm("li.5"))
        middle = _middle(centres[0], centres[-1])
        canvas.mcon(drain, middle)
        tops.append(middle)

    # Stack the input contact up to met3
    centre = y + geometry.gate_contact
    pad = nm("licon.1") + 2 * nm("licon.8")
    canvas.box("poly", gate - pad // 2, centre - half - nm("licon.8a"), gate + pad // 2, centre + half + nm("licon.8a"))
    canvas.licon(gate, centre)
    canvas.centred("npc", gate, centre, NPC_OPENING, NPC_OPENING)
    canvas.centred("li1", gate, centre, nm("licon.1"), GATE_LI)
    canvas.mcon(gate, centre)
    canvas.centred("met1", gate, centre, STUB, 340)
    canvas.via(gate, centre)
    canvas.centred("met2", gate, centre, TRACK, 380)
    canvas.via2(gate, centre)
    return {"input": (gate, centre), "output": (drain, tops[1]), "output_low": (drain, tops[0])}
