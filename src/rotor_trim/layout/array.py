"""Trim array tiler and router"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..circuit import TrimArray, Unit
from ..placement import LONGEST_SIDE, Placement, Reach, grid
from . import lef
from .devices import (STRAP, STRAP_PITCH, STUB, TAP, TRACK, TRACK_PITCH, draw_inverter, draw_unit,
                      inverter_geometry, unit_geometry)
from .rules import METALS, nm
from .shapes import Canvas

# Ring inside edge from the unit block, and the gap from the ring to the straps
RING_SPACE = 300
STRAP_SPACE = 560
PIN_DEPTH = 600
TOP_SPACE = 1000

# Ring contact centres from the unit block
RING_MIDDLE = RING_SPACE + TAP // 2

# Via enclosures along a wire
VIA_END = nm("via.1a") // 2 + nm("via.5a")
VIA2_END = nm("via2.1a") // 2 + nm("via2.5")
MCON_END = nm("ct.1") // 2 + nm("m1.5")


def bit_net(array: TrimArray, bit: int) -> str:
    """The net that turns the units of a bit on: the bit itself, or its inverse for pfet switches."""
    return f"B{bit}" if array.polarity == "n" else f"B{bit}_N"


def control_net(array: TrimArray, unit: Unit) -> str:
    """The net that the router wires to a unit's switch gate."""
    if unit.group == "dummy":
        return array.rail
    if unit.bit is None:
        return array.always_on
    return bit_net(array, unit.bit)


def terminal_nets(array: TrimArray, unit: Unit) -> dict[str, str]:
    """Nets of the contacted points of a unit; a dummy's middle node is on the rail as well."""
    nets = {"source": unit.mirror.source, "mirror": unit.mirror.gate,
            "switch": control_net(array, unit), "drain": unit.switch.drain}
    if unit.group == "dummy":
        nets["middle"] = unit.mirror.drain
    return nets


def track_nets(array: TrimArray) -> list[str]:
    """Nets of the met2 tracks over every row, from the bottom, and of the met3 straps, from the left."""
    return [array.rail, "IBIAS", "IOUT", array.always_on] + [bit_net(array, bit) for bit in range(array.bits)]


def _stub(canvas: Canvas, x: int, contact: int, track: int) -> None:
    """A met1 stub from an mcon at height contact to a via on the track at height track."""
    low = min(contact - MCON_END, track - VIA_END)
    high = max(contact + MCON_END, track + VIA_END)
    shortest = 340
    if high - low < shortest:
        low -= (shortest - high + low) // 2 // 5 * 5
        high = low + shortest
    canvas.box("met1", x - STUB // 2, low, x + STUB // 2, high)
    canvas.via(x, track)


def _via_stack(canvas: Canvas, x: int, y: int) -> None:
    """From li1 up to met3 at one point."""
    canvas.mcon(x, y)
    canvas.centred("met1", x, y, STUB, 340)
    canvas.via(x, y)
    canvas.centred("met2", x, y, TRACK, 380)
    canvas.via2(x, y)


def _ring(canvas: Canvas, inside: db.Box, tap_implant: str) -> int:
    """A closed tap ring of width TAP around inside, contacted up to met1. Returns its centre line's offset."""
    left, bottom, right, top = inside.left, inside.bottom, inside.right, inside.top
    half = TAP // 2
    sides = [(left - TAP, bottom - TAP, right + TAP, bottom), (left - TAP, top, right + TAP, top + TAP),
             (left - TAP, bottom, left, top), (right, bottom, right + TAP, top)]
    for side in sides:
        canvas.box("tap", *side)

    # Draw the implant, li1 and met1 around it
    grow = nm("nsd.5a")
    for low_x, low_y, high_x, high_y in sides:
        canvas.box(tap_implant, low_x - grow, low_y - grow, high_x + grow, high_y + grow)
    for layer, width in (("li1", nm("li.1")), ("met1", STUB)):
        edge = (TAP - width) // 2
        canvas.box(layer, left - TAP + edge, bottom - TAP + edge, right + TAP - edge, bottom - edge)
        canvas.box(layer, left - TAP + edge, top + edge, right + TAP - edge, top + TAP - edge)
        canvas.box(layer, left - TAP + edge, bottom - TAP + edge, left - edge, top + TAP - edge)
        canvas.box(layer, right + edge, bottom - TAP + edge, right + TAP - edge, top + TAP - edge)

    # Contact each side, clear of the corners
    pitch, margin = 500, 200
    for y in (bottom - half, top + half):
        for x in range(left + margin, right - margin + 1, pitch):
            canvas.licon(x, y)
            canvas.mcon(x, y)
    for x in (left - half, right + half):
        for y in range(bottom + margin, top - margin + 1, pitch):
            canvas.licon(x, y)
            canvas.mcon(x, y)
    return half


def _tap_row(canvas: Canvas, left: int, right: int, bottom: int, implant: str, reach: int) -> None:
    """A contacted tap row whose li1 runs on to x = reach, where it is stacked up to a strap."""
    canvas.box("tap", left, bottom, right, bottom + TAP)
    grow = nm("nsd.5a")
    canvas.box(implant, left - grow, bottom - grow, right + grow, bottom + TAP + grow)
    middle = bottom + TAP // 2
    first = left + 205
    for x in range(first, right - 205 + 1, 500):
        canvas.licon(x, middle)
    half = nm("licon.1") // 2
    canvas.box("li1", first - half - nm("li.5"), middle - half, reach + half, middle + half)
    _via_stack(canvas, reach, middle)


def _most_slots(pitch: int, low: int, high: int) -> int:
    """The most slots in a line, an odd count, whose diffusions from low to high all lie within LU.2 of the
    ring contacts at both ends."""
    limit = nm("LU.2")

    def worst(slots: int) -> float:
        span = slots * pitch + 2 * RING_MIDDLE
        found = 0.0
        for index in range(slots):
            start = RING_MIDDLE + index * pitch + low
            point = min(max(span / 2, start), start + high - low)
            found = max(found, min(point, span - point))
        return found

    slots = 1
    while worst(slots) <= limit:
        slots += 2
    return max(slots - 2, 0)


def _reach_of(array: TrimArray) -> Reach:
    unit = unit_geometry(array.size)
    return Reach(_most_slots(unit.pitch_x, unit.diff_left, unit.diff_right),
                 _most_slots(unit.pitch_y, unit.diff_bottom, unit.diff_top))


def reach(array: TrimArray) -> Reach:
    """The grids that the tap ring reaches, for place(); fails when no grid of the array's units fits."""
    limit = _reach_of(array)
    try:
        grid(len(array.units), reach=limit)
    except ValueError:
        size, unit = array.size, unit_geometry(array.size)
        raise ValueError(
            f"mirror_w = {size.mirror_w:g} um, mirror_l = {size.mirror_l:g} um and switch_l = {size.switch_l:g} um "
            f"give {array.name} slots of {unit.pitch_x / 1000:g} x {unit.pitch_y / 1000:g} um, and "
            f"reference_units = {array.reference_units} and a base of {array.base_units} units, both from the design, give it "
            f"{len(array.units)} units, so no grid keeps every diffusion within {nm('LU.2') / 1000:g} um of the "
            f"tap ring (LU.2) and at most {LONGEST_SIDE} times as long as wide") from None
    return limit


def _pin(canvas: Canvas, pins: list[lef.Pin], name: str, x: int, top: int) -> None:
    """A met3 pin at the top edge, on its own shape, with its label."""
    box = canvas.box("met3.pin", x - STRAP // 2, top - PIN_DEPTH, x + STRAP // 2, top)
    canvas.text("met3.label", name, x, top - PIN_DEPTH // 2)
    canvas.text("met3.pin", name, x, top - PIN_DEPTH // 2)
    direction, use = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
                      "IBIAS": ("INOUT", "SIGNAL"), "IOUT": ("INOUT", "SIGNAL")}.get(name, ("INPUT", "SIGNAL"))
    pins.append(lef.Pin(name, direction, use, "met3", box))


def draw_array(placement: Placement, layout: db.Layout) -> tuple[db.Cell, list[lef.Pin]]:
    """Draw the array into a new top cell with its lower left corner at the origin."""
    array = placement.array
    cell = layout.create_cell(array.name)
    canvas = Canvas(layout, cell)
    unit = unit_geometry(array.size)
    units = placement.units()
    nets = track_nets(array)
    well_implant, tap_implant = ("nsdm", "psdm") if array.polarity == "n" else ("psdm", "nsdm")
    if not _reach_of(array).holds(placement.rows, placement.columns):
        raise ValueError(f"mirror_w = {array.size.mirror_w:g} um: the tap ring of {array.name} does not reach every "
                         f"slot of {placement.rows} x {placement.columns}; place the array with reach()")

    # Put slot (0, 0) of the unit block at the origin; a pfet array's well has a p-tap guard ring around it
    block = db.Box(0, 0, placement.columns * unit.pitch_x, placement.rows * unit.pitch_y)
    inside = block.enlarged(RING_SPACE, RING_SPACE)
    outer = inside.enlarged(TAP, TAP)
    if array.polarity == "p":
        well = outer.enlarged(nm("difftap.10"), nm("difftap.10"))
        guard = well.enlarged(nm("difftap.11"), nm("difftap.11"))
        outer = guard.enlarged(TAP, TAP)
    track_left = block.left - RING_MIDDLE - VIA_END

    # Start the straps clear of the ring, and of an inverter strip wider than the array
    strap_left = inside.right + TAP + STRAP_SPACE
    if array.inverters:
        inverter = inverter_geometry(array.size)
        strap_left = max(strap_left, block.left + len(array.inverters) * inverter.pitch_x + STRAP_SPACE)
    strap_x = [strap_left + STRAP // 2 + index * STRAP_PITCH for index in range(len(nets))]

    # Draw the units and wire them to the tracks
    for slot in placement.slots:
        member = units[slot.unit]
        x, y = slot.column * unit.pitch_x, slot.row * unit.pitch_y
        wiring = terminal_nets(array, member)
        draw_unit(canvas, unit, x, y, "middle" in wiring)
        for terminal, net in wiring.items():
            contact_x, contact_y = unit.contacts[terminal]
            _stub(canvas, x + contact_x, y + contact_y, y + unit.tracks[nets.index(net)])

    # Run the tracks over every row and tie the rail to the ring
    for row in range(placement.rows):
        for index, net in enumerate(nets):
            y = row * unit.pitch_y + unit.tracks[index]
            canvas.box("met2", track_left, y - TRACK // 2, strap_x[index] + VIA2_END, y + TRACK // 2)
            canvas.via2(strap_x[index], y)
            if net == array.rail:
                canvas.via(block.left - RING_MIDDLE, y)
                canvas.via(block.right + RING_MIDDLE, y)
            if net == "VSS" and array.polarity == "p":
                canvas.via(guard.right + TAP // 2, y)

    # Cover the units with implant, ring them with tap and well, and guard a well with p-tap
    enclosure = nm("nsd.5a")
    side = min(200, unit.diff_left - enclosure)
    end = min(200, unit.diff_bottom - enclosure, unit.pitch_y - unit.diff_top - enclosure)
    canvas.box(well_implant, block.left + side, block.bottom + end, block.right - side, block.top - end)
    _ring(canvas, inside, tap_implant)
    if array.polarity == "p":
        canvas.box("nwell", well.left, well.bottom, well.right, well.top)
        _ring(canvas, guard, "psdm")

    # Place the bit inverters of a pfet array in a strip of their own above the rings
    top = outer.top + TOP_SPACE + PIN_DEPTH
    inputs = {}
    strap_ends = {}
    if array.inverters:
        # Keep inverter 0's output drop m1.2 clear of the met1 on the outer ring's top side
        first = outer.top - (TAP - STUB) // 2 + nm("m1.2") + VIA_END
        lines = [first + index * TRACK_PITCH for index in range(len(array.inverters))]
        strip = lines[-1] + TRACK // 2 + 500
        left, right = block.left, block.left + len(array.inverters) * inverter.pitch_x
        top = strip + inverter.ntap[1] + nm("difftap.10") + 700 + PIN_DEPTH

        for index, bit in enumerate(placement.inverter_order):
            points = draw_inverter(canvas, inverter, left + index * inverter.pitch_x, strip)

            # Take the output down to its line and along it to the strap
            x, high = points["output"]
            line, strap = lines[index], strap_x[nets.index(bit_net(array, bit))]
            canvas.box("met1", x - STUB // 2, line - VIA_END, x + STUB // 2, high + MCON_END)
            canvas.via(x, line)
            canvas.box("met2", x - VIA_END, line - TRACK // 2, strap + VIA2_END, line + TRACK // 2)
            canvas.via2(strap, line)
            strap_ends[bit_net(array, bit)] = line
            inputs[f"B{bit}"] = points["input"]

        # Add the strip's tap rows and well
        _tap_row(canvas, left, right, strip + inverter.ptap[0], "psdm", strap_x[nets.index("VSS")])
        _tap_row(canvas, left, right, strip + inverter.ntap[0], "nsdm", strap_x[nets.index("VDD")])
        canvas.box("nwell", left - nm("difftap.10"), strip + inverter.pdiff[0] - nm("difftap.8"),
                   right + nm("difftap.10"), strip + inverter.ntap[1] + nm("difftap.10"))

    # Join the rows with straps that run up to the pins at the top edge
    pins = []
    bottom = min(unit.tracks) - STRAP // 2
    for index, net in enumerate(nets):
        high = strap_ends[net] + STRAP // 2 if net in strap_ends else top
        canvas.box("met3", strap_x[index] - STRAP // 2, bottom, strap_x[index] + STRAP // 2, high)
    for port in array.ports:
        if port in inputs:
            x, y = inputs[port]
            canvas.box("met3", x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, top)
            _pin(canvas, pins, port, x, top)
        else:
            _pin(canvas, pins, port, strap_x[nets.index(port)], top)

    # Draw the boundary over everything and move its lower left corner to the origin
    box = cell.bbox()
    canvas.box("boundary", box.left, box.bottom, box.right, box.top)
    cell.transform(db.Trans(-box.left, -box.bottom))
    pins = [lef.Pin(pin.name, pin.direction, pin.use, pin.layer, pin.box.moved(-box.left, -box.bottom)) for pin in pins]
    return cell, pins


def obstructions(canvas: Canvas, pins: list[lef.Pin]) -> dict[str, list[db.Box]]:
    """One box a metal over all of it, but clear of the pin band at the top edge on met3."""
    found = {}
    band = min((pin.box.bottom for pin in pins), default=None)
    for metal in METALS:
        region = canvas.region(metal)
        if metal == "met3" and band is not None:
            region &= db.Region(db.Box(region.bbox().left, region.bbox().bottom, region.bbox().right, band))
        if not region.is_empty():
            found[metal] = [region.bbox()]
    return found


def write_array(placement: Placement, gds_path: str | Path, lef_path: str | Path) -> tuple[Path, Path]:
    """Write the GDS and LEF of one trim array from its placement."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_array(placement, layout)
    canvas = Canvas(layout, cell)

    # Write the GDS without timestamps, so the same placement gives the same bytes
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = placement.array.name
    options.write_context_info = False
    layout.write(str(gds_path), options)

    # Write the LEF from the drawn boundary
    boundary = canvas.region("boundary").bbox()
    port_order = {name: index for index, name in enumerate(placement.array.ports)}
    pins.sort(key=lambda pin: port_order[pin.name])
    lef_path = lef.write(lef_path, placement.array.name, boundary, pins, obstructions(canvas, pins))
    return gds_path, lef_path
