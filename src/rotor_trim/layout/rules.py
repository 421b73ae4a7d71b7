"""SKY130 layers and rules"""

from __future__ import annotations

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# Metals as the LEF names them, from the bottom up
METALS = ("li1", "met1", "met2", "met3")

# Rule values in um (areas in um2), under the names of sky130A_mr.drc. The names marked
# magic are those of Magic's sky130A.tech, for rules that the KLayout deck does not check.
RULES = {
    # grid
    "x.1b": 0.005,

    # diffusion, tap and wells
    "difftap.1": 0.15,     # diff or tap width
    "difftap.3": 0.27,     # diff or tap spacing
    "difftap.8": 0.18,     # nwell enclosure of pdiff (magic)
    "difftap.9": 0.34,     # ndiff spacing to nwell (magic)
    "difftap.10": 0.18,    # nwell enclosure of ntap (magic)
    "difftap.11": 0.13,    # ptap spacing to nwell (magic)
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "LU.2": 15.0,          # diff distance to the centre of a tap licon (magic; LU.3 is the same for pdiff)

    # implants
    "nsdm.1": 0.38,        # nsdm spacing
    "nsdm.2": 0.38,        # nsdm width
    "psdm.1": 0.38,        # psdm spacing
    "psdm.2": 0.38,        # psdm width
    "nsd.5a": 0.125,       # nsdm or psdm enclosure of diff or tap (also psd.5a; magic checks it only at a butted junction)

    # poly
    "poly.1a": 0.15,       # poly width
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly spacing to diff, off the gate (magic)
    "poly.5": 0.055,       # poly spacing to tap (magic)
    "poly.7": 0.25,        # diff extension beyond a gate (magic)
    "poly.8": 0.13,        # poly extension beyond diff (magic)

    # licon
    "licon.1": 0.17,       # licon size
    "licon.2": 0.17,       # licon spacing
    "licon.4": 0.09,       # npc spacing to licon on diff
    "licon.5a": 0.04,      # diff enclosure of licon (magic)
    "licon.5c": 0.06,      # diff enclosure of licon in one direction (magic)
    "licon.7": 0.12,       # tap enclosure of licon in one direction (magic)
    "licon.8": 0.05,       # poly enclosure of licon (magic)
    "licon.8a": 0.08,      # poly enclosure of licon in one direction (magic)
    "licon.9": 0.11,       # poly licon spacing to psdm (magic adds nsd.5a and checks it against pdiff)
    "licon.11": 0.055,     # diff licon spacing to gate (magic)
    "licon.14": 0.19,      # poly licon spacing to diff (magic)
    "licon.15": 0.10,      # npc enclosure of poly licon (magic grows npc from pc by this)
    "npc.1": 0.27,         # npc width
    "npc.2": 0.27,         # npc spacing

    # li1 and mcon
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of licon in one direction
    "li.6": 0.0561,        # li area
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing

    # met1 and via
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon in one direction
    "m1.6": 0.083,         # met1 area
    "via.1a": 0.15,        # via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via in one direction

    # met2 and via2
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via in one direction
    "m2.6": 0.0676,        # met2 area
    "via2.1a": 0.20,       # via2 size
    "via2.2": 0.20,        # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.5": 0.085,       # met2 enclosure of via2 in one direction

    # met3
    "m3.1": 0.30,          # met3 width
    "m3.2": 0.30,          # met3 spacing
    "m3.4": 0.065,         # met3 enclosure of via2
    "m3.6": 0.24,          # met3 area
}

GRID = round(RULES["x.1b"] * 1000)


def nm(name: str) -> int:
    """A length rule in nanometres, the database unit."""
    return round(RULES[name] * 1000)


def nm2(name: str) -> int:
    """An area rule in square nanometres."""
    return round(RULES[name] * 1e6)


def snap(value: float) -> int:
    """A length in nanometres, rounded up to the manufacturing grid."""
    return -(-round(value) // GRID) * GRID
