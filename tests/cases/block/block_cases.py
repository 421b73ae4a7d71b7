"""Edits of the block design fixture and of its netlist"""

from pathlib import Path

DESIGN = Path(__file__).with_name("design.toml")

X_FY_SIZE = 'fingers = 2\nfinger_um = 4.0\nl_um = 3.0\nrole = "follower on Y"'
X_CY_COUNT = 'count = 1\nvalue_ff = 132.845\nrole = "compensation, gate to drain of x_ny"'
TA_PINS = 'pins = ["TA0", "TA1", "TA2", "TA3", "TA4"]'
TB_PINS = 'pins = ["TB0", "TB1", "TB2", "TB3", "TB4"]'
TA_BITS = 'bits = ["ta0_buffered", "ta1_buffered", "ta2_buffered", "ta3_buffered", "ta4_buffered"]'

# Designs the netlister must refuse: name, (old, new) text edits, words of the message
REFUSED = [
    ("no_device", [("[[device]]", "[[part]]")], r"has no \[\[device\]\]"),
    ("device_not_table", [("[[device]]", "[[part]]"), ("[source]\n", "device = 3\n\n[source]\n")],
     r"\[\[device\]\] must be a non-empty array of tables"),
    ("no_l_um", [(X_FY_SIZE, X_FY_SIZE.replace("l_um = 3.0\n", ""))], r"\[\[device\]\] \d+ lacks l_um"),
    ("no_bulk", [('source = "xsy"\nbulk = "VSS"\nfingers = 2', 'source = "xsy"\nfingers = 2')],
     r"lacks bulk"),
    ("fingers_zero", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = 0"))],
     r"'x_fy' fingers must be a whole number \(a TOML integer\) of 1 or more, not 0"),
    ("fingers_negative", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = -2"))], r"not -2"),
    ("fingers_fraction", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = 2.5"))], r"not 2\.5"),
    ("fingers_float", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = 2.0"))], r"not 2\.0"),
    ("fingers_text", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", 'fingers = "2"'))], r"not '2'"),
    ("fingers_flag", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = true"))], r"not True"),
    ("fingers_past_most", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = 1001"))], r"more than the 1000"),
    ("finger_um_fine", [(X_FY_SIZE, X_FY_SIZE.replace("finger_um = 4.0", "finger_um = 4.0005"))],
     r"finger_um is 4\.0005, finer than the 1 nm"),
    ("finger_um_zero", [(X_FY_SIZE, X_FY_SIZE.replace("finger_um = 4.0", "finger_um = 0.0"))],
     r"finger_um must be a positive number"),
    ("l_um_text", [(X_FY_SIZE, X_FY_SIZE.replace("l_um = 3.0", 'l_um = "3"'))], r"l_um must be a positive number"),
    ("unknown_kind", [('kind = "pfet"\ndrain = "xpd"', 'kind = "nokit"\ndrain = "xpd"')],
     r"'x_pd' has an unknown kind 'nokit'"),
    ("net_with_space", [('gate = "Y"\nsource = "xsy"', 'gate = "Y 1"\nsource = "xsy"')], r"gate must be a name"),
    ("net_zero", [('gate = "Y"\nsource = "xsy"', 'gate = "0"\nsource = "xsy"')], r"gate must be a name"),
    ("capacitor_not_table", [("[[capacitor]]", "[[part]]"), ("[source]\n", "capacitor = 3\n\n[source]\n")],
     r"\[\[capacitor\]\] must be an array of tables"),
    ("capacitor_model", [('name = "x_cy"\nmodel = "cap_mim_m3_1"', 'name = "x_cy"\nmodel = "nokit"')],
     r"'x_cy' has an unknown model 'nokit'"),
    ("capacitor_count_zero", [(X_CY_COUNT, X_CY_COUNT.replace("count = 1", "count = 0"))],
     r"'x_cy' count must be a whole number"),
    ("capacitor_no_top", [('model = "cap_mim_m3_1"\ntop = "xdy"\n', 'model = "cap_mim_m3_1"\n')], r"lacks top"),
    ("no_array", [("[[array]]", "[[arrays]]")], r"has no \[\[array\]\]"),
    ("array_cell_block", [('cell = "trim_ib_b5"', 'cell = "cccta"')], r"cell must be an array's own cell, not cccta"),
    ("array_cell_kit", [('cell = "trim_ia_b5"', 'cell = "sky130_fd_pr__nfet_01v8"')], r"own cell, not sky130_fd_pr__nfet"),
    ("array_no_output", [('reference = "IAREF"\noutput = "ba"\n', 'reference = "IAREF"\n')], r"lacks output"),
    ("no_input", [("[input]", "[inputs]")], r"has no \[input\]"),
    ("input_no_pulldown", [("pulldown_l_um = 4.0\n", "")], r"\[input\] lacks pulldown_l_um"),
    ("input_cell", [('cell = "trim_input"', 'cell = "trim_buffer"')], r"\[input\] cell must be trim_input"),
    ("no_port_on", [('drain = "ON"', 'drain = "on_copy"')], r"uses the block ports ON$"),
    ("no_port_ibias", [('drain = "IBIAS"\ngate = "IBIAS"', 'drain = "ibias_diode"\ngate = "ibias_diode"'),
                       ('gate = "IBIAS"', 'gate = "ibias_diode"')], r"uses the block ports IBIAS$"),
    ("pins_swapped", [(TA_PINS, 'pins = ["TA1", "TA0", "TA2", "TA3", "TA4"]')],
     r"trim pins are TA1 TA0 TA2 .* not TA0 TA1 TA2 TA3 TA4 TB0"),
    ("pins_short", [(TB_PINS, 'pins = ["TB0", "TB1", "TB2", "TB3"]'),
                    ('bits = ["tb0_buffered", ', 'bits = [')], r"trim pins are .* TB3, not"),
    ("pins_lower_case", [(TA_PINS, TA_PINS.lower())], r"trim pins are ta0"),
    ("arrays_swapped", [(TA_PINS, "pins = [0]"), (TB_PINS, TA_PINS), ("pins = [0]", TB_PINS)],
     r"trim pins are TB0 .* TA4, not TA0"),
    ("bits_count", [(TA_BITS, TA_BITS.replace(', "ta4_buffered"', ""))], r"has 5 pins and 4 bits"),
    ("bit_on_port", [(TA_BITS, TA_BITS.replace('"ta0_buffered"', '"ta0"'))], r"nets of their own, not ta0$"),
    ("bit_on_output", [(TA_BITS, TA_BITS.replace('"ta2_buffered"', '"BA"'))], r"nets of their own, not BA$"),
    ("bit_on_group_net", [(TA_BITS, TA_BITS.replace('"ta4_buffered"', '"xpd"'))], r"nets of their own, not xpd$"),
    ("bits_repeat", [(TA_BITS, TA_BITS.replace('"ta1_buffered"', '"ta0_buffered"'))], r"bits repeat a net"),
    ("name_twice", [('name = "x_fx"', 'name = "X_FY"')], r"two elements would be named XX_FY_0"),
    ("array_on_finger", [('name = "trim_ia"', 'name = "x_fy_1"')], r"two elements would be named Xx_fy_1"),
]

# Designs just inside a limit: name, edits, the finger line that must be written
ACCEPTED = [
    ("fingers_one", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = 1"))], "Xx_fy_0 ", "Xx_fy_1 "),
    ("finger_um_one_nm", [(X_FY_SIZE, X_FY_SIZE.replace("finger_um = 4.0", "finger_um = 4.001"))],
     "Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4.001 l=3\n", "w=4 l=3\nXx_fy_1 "),
    ("fingers_most", [(X_FY_SIZE, X_FY_SIZE.replace("fingers = 2", "fingers = 1000"))], "Xx_fy_999 ", "Xx_fy_1000 "),
]

# Netlist texts the check must refuse: name, (old, new) edits of the good text, words
BROKEN = [
    ("multiplier_finger", [("Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3",
                            "Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3 m=2")], r"m= multiplier"),
    ("multiplier_upper", [("Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3",
                           "Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3 M = 2")], r"m= multiplier"),
    ("multiplier_array", [(" trim_ia_b5\n", " trim_ia_b5 m=1\n")], r"m= multiplier"),
    ("voltage_source", [(".ends cccta", "Vbias ba VSS 0.7\n.ends cccta")], r"line \d+ is not a kit device"),
    ("current_source", [(".ends cccta", "Ibias VDD ba 1u\n.ends cccta")], r"line \d+ is not a kit device"),
    ("resistor", [(".ends trim_input", "Rpull PIN VSS 1meg\n.ends trim_input")], r"line \d+ is not a kit device"),
    ("source_subcircuit", [(".ends cccta", "Xsupply ba VSS vsource\n.ends cccta")],
     r"vsource is neither a kit device nor a project subcircuit"),
    ("finger_missing", [("Xb_nd_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n", "")],
     r"group b_nd has 15 fingers in the netlist, not 16"),
    ("finger_extra", [("Xb_nd_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n",
                       "Xb_nd_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n"
                       "Xb_nd_16 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n")],
     r"group b_nd has 17 fingers in the netlist, not 16"),
    ("finger_width", [("Xx_px_3 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2",
                       "Xx_px_3 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.12 l=2")], r"xx_px_3: w=4.12 l=2, not w=4.121 l=2"),
    ("finger_length", [("Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3",
                        "Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3.5")], r"xx_fy_1: w=4 l=3.5, not w=4 l=3"),
    ("finger_kind", [("Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8",
                      "Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__pfet_01v8")], r"xx_fy_1: .* not xdy Y xsy VSS sky130_fd_pr__nfet"),
    ("finger_nodes", [("Xx_fy_1 xdy Y xsy VSS", "Xx_fy_1 xsy Y xdy VSS")], r"xx_fy_1: xsy Y xdy VSS"),
    ("finger_other_parameter", [("Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3",
                                 "Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3 nf=2")], r"parameters w, l, nf"),
    ("parameter_twice", [("Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3",
                          "Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3 W=8")], r"Xx_fy_1: parameter W is given twice"),
    ("port_swapped", [(".subckt cccta VDD VSS REF IBIAS Y", ".subckt cccta VDD VSS IBIAS REF Y")],
     r"cccta ports are VDD VSS IBIAS REF"),
    ("port_missing", [(" TB3 TB4\n", " TB3\n")], r"cccta ports are .* TB3, not"),
    ("input_port_swapped", [(".subckt trim_input VDD VSS BIAS PIN OUT", ".subckt trim_input VDD VSS PIN BIAS OUT")],
     r"trim_input ports are VDD VSS PIN BIAS OUT"),
    ("capacitor_missing", [("Xx_cy_0 xdy xsy sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n", "")], r"cccta lacks xx_cy_0"),
    ("capacitor_plates", [("Xx_cy_0 xdy xsy", "Xx_cy_0 xsy xdy")], r"xx_cy_0: xsy xdy"),
    ("pulldown_missing", [("XPULL PIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n", "")], r"trim_input lacks xpull"),
    ("array_missing", [("Xtrim_ib VDD", "* Xtrim_ib VDD")], r"cccta lacks xtrim_ib"),
    ("array_bits_swapped", [("ta0_buffered ta1_buffered ta2_buffered", "ta1_buffered ta0_buffered ta2_buffered")],
     r"xtrim_ia: VDD VSS IAREF ba ta1_buffered ta0_buffered"),
    ("input_missing", [("Xin_tb4 VDD VSS IBIAS TB4 tb4_buffered trim_input\n", "")], r"cccta lacks xin_tb4"),
    ("instance_in_input", [(".ends trim_input", "Xloop VDD VSS BIAS PIN OUT trim_input\n.ends trim_input")],
     r"trim_input Xloop: trim_input is neither"),
    ("element_extra", [(".ends cccta", "Xspare_0 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1\n.ends cccta")],
     r"elements the design does not: cccta xspare_0"),
    ("element_twice", [("Xb_nd_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n",
                        "Xb_nd_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4\n" * 2)], r"Xb_nd_15 is written twice"),
    ("continuation", [("Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3",
                       "Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4\n+ l=3")], r"line \d+ is not a kit device"),
    ("parameter_card", [(".subckt cccta", ".param unit=4\n.subckt cccta")], r"line \d+ is not a kit device"),
    ("no_ends", [(".ends cccta\n", "")], r"subcircuit cccta has no \.ends"),
    ("third_subcircuit", [(".subckt trim_input", ".subckt spare A\n.ends spare\n.subckt trim_input")],
     r"subcircuits spare, trim_input, cccta"),
    ("empty", None, r"subcircuits none"),
]


def edited(text: str, edits) -> str:
    """Apply each edit wherever its old text stands, and fail on an edit whose old text is missing."""
    if edits is None:
        return ""
    for old, new in edits:
        assert old in text, f"the edit's text is not in the file: {old!r}"
        text = text.replace(old, new)
    return text
