"""Op bench and block prediction check"""

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from rotor_trim import opbench
from rotor_trim.opbench import BenchError, Device

CASES = Path(__file__).parent / "cases" / "opbench"
SMALL = (CASES / "small.spice").read_text()
DESIGN = tomllib.loads((CASES / "small.toml").read_text())


def device(label, kind="nfet", group="g"):
    return Device(label, f"m.xdut.x{label}.m{kind}", kind, group, "xdut.d", "0")


def echo(found, named=None):
    lines = ["Circuit: canned", "Note: ngspice banner"]
    lines += [f"opbench device {label} {' '.join(map(str, values))}" for label, values in found.items()]
    lines += [f"opbench value {name} {value}" for name, value in (named or {}).items()]
    return "\n".join(lines) + "\n"


# Devices judged from the netlist

def test_judged_devices_follow_the_netlist_and_the_code():
    print("judging the small block at tt (IA code 1, IB code 3)")
    devices, counts = opbench.judged(SMALL, DESIGN, "tt")
    labels = [item.label for item in devices]
    assert labels == ["x_fy_0", "x_ny_0", "x_ny_1", "b_pay_0", "trim_ia.ref0_mirror", "trim_ia.base0_mirror",
                      "trim_ia.b0_0_mirror", "trim_ib.ref0_mirror", "trim_ib.base0_mirror", "trim_ib.b0_0_mirror",
                      "trim_ib.b1_0_mirror"]
    assert counts == {"ia": {"ref": 1, "base": 1}, "ib": {"ref": 1, "base": 1}}
    mirror = devices[6]
    assert mirror.path == "m.xdut.xtrim_ia.xb0_0_mirror.msky130_fd_pr__nfet_01v8"
    assert (mirror.drain, mirror.source) == ("xdut.xtrim_ia.b0_0_mid", "0")
    assert devices[7].source == "vdd" and devices[7].kind == "pfet"
    assert devices[0].path == "m.xdut.xx_fy_0.msky130_fd_pr__nfet_01v8"


def test_no_bit_unit_conducts_at_code_zero():
    print("judging the small block at ss (IB code 0)")
    devices, _ = opbench.judged(SMALL, DESIGN, "ss")
    bits = [item.label for item in devices if item.label.split(".")[-1][:2] in ("b0", "b1")]
    assert bits == ["trim_ia.b1_0_mirror"]


def test_a_missing_finger_or_corner_code_fails():
    print("dropping a finger of x_ny, then asking for a corner without codes")
    with pytest.raises(BenchError, match="1 fingers of x_ny"):
        opbench.judged(SMALL.replace("Xx_ny_1 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5\n", ""), DESIGN, "tt")
    with pytest.raises(BenchError, match="code_ff"):
        opbench.judged(SMALL, DESIGN, "ff")
    with pytest.raises(BenchError, match="no reference, base, bit or dummy"):
        opbench.judged(SMALL.replace("Xb1_0_mirror b1_0_mid IBIAS VSS", "Xspare_mirror b1_0_mid IBIAS VSS"), DESIGN, "tt")


# Saturation margin

def test_margin_just_past_fifty_millivolts_each_side():
    print("margins of 50.1 and 49.9 mV")
    above = opbench.margin("a", "nfet", 0.2501, 0.2, 0.2501)
    below = opbench.margin("b", "nfet", 0.2499, 0.2, 0.2499)
    assert above * 1e3 == pytest.approx(50.1) and above * 1e3 > 50
    assert below * 1e3 == pytest.approx(49.9) and below * 1e3 < 50


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_least_device_is_picked_in_both_orders(order):
    print(f"picking the least margin, {order}")
    found = {"wide": (0.5, 0.1, 1e-6, 0.5), "mid": (0.3, 0.1, 1e-6, 0.3), "tight": (0.16, 0.1, 1e-6, 0.16)}
    labels = ["tight", "mid", "wide"] if order == "least first" else ["wide", "mid", "tight"]
    least, worst, count = opbench.least_margin([device(label) for label in labels], found)
    assert worst.label == "tight" and least == pytest.approx(0.06) and count == 3


def test_pfet_with_positive_magnitudes_is_judged():
    print("a pfet printed as magnitudes, and the same pfet printed signed")
    assert opbench.margin("p", "pfet", 0.8, 0.094, -0.8) == pytest.approx(0.706)
    assert opbench.margin("p", "pfet", -0.8, -0.094, -0.8) == pytest.approx(0.706)


@pytest.mark.parametrize("kind, vds, vdsat, across", [("nfet", -0.3, 0.1, -0.3), ("nfet", -0.3, -0.1, 0.3),
                                                     ("pfet", 0.3, 0.1, 0.3), ("pfet", -0.3, -0.1, 0.3)])
def test_wrong_vds_sense_fails(kind, vds, vdsat, across):
    print(f"{kind} with vds {vds} V and {across} V across its nodes")
    with pytest.raises(BenchError, match="wrong sense"):
        opbench.margin("m", kind, vds, vdsat, across)


def test_vds_that_disagrees_with_its_nodes_fails():
    print("vds twice the node difference")
    with pytest.raises(BenchError, match="nodes are"):
        opbench.margin("m", "nfet", 0.4, 0.1, 0.2)
    with pytest.raises(BenchError, match="opposite signs"):
        opbench.margin("m", "pfet", 0.4, -0.1, -0.4)


# Reading the echo lines

def test_canned_output_is_read():
    print("reading canned output")
    devices = [device("a"), device("b")]
    found, named = opbench.read(echo({"a": (0.3, 0.1, 2e-6, 0.3), "b": (0.2, 0.1, 1e-6, 0.2)}, {"done": 1}),
                                devices, ("done",))
    assert found["b"] == (0.2, 0.1, 1e-6, 0.2) and named == {"done": 1.0}


@pytest.mark.parametrize("text, message", [
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench value done 1\n", "printed no b"),
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench device b 0.3 0.1 0.3\nopbench value done 1\n", "unparsed line"),
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench device b 0.3 0.1x 1e-6 0.3\nopbench value done 1\n", "other than numbers"),
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench device b 0.3 nan 1e-6 0.3\nopbench value done 1\n", "not finite"),
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench device b 0.3 0.1 1e-6 0.3\nopbench\nopbench value done 1\n", "unparsed line"),
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench device b 0.3 0.1 1e-6 0.3\n", "printed no done"),
    ("Error: no such device or model name m.xdut.xb\nopbench device a 0.3 0.1 2e-06 0.3\n"
     "opbench device b 0.3 0.1 1e-6 0.3\nopbench value done 1\n", "ngspice reported"),
    ("opbench device a 0.3 0.1 2e-06 0.3\nopbench device b 0.3 0.1 1e-6 0.3\nopbench device b 0.3 0.1 1e-6 0.3\n"
     "opbench value done 1\n", "printed b twice"),
])
def test_missing_or_garbled_output_fails(text, message):
    print(f"canned output that must fail: {message}")
    with pytest.raises(BenchError, match=message):
        opbench.read(text, [device("a"), device("b")], ("done",))


# Supply, currents and loss

def test_supply_leaves_out_a_pin_that_sources_current():
    print("VDD 250 uA, IBIAS 1 uA, REF taking 2 uA in, OP giving 5 uA out")
    currents = {"VDD": 250e-6, "IBIAS": 1e-6, "REF": 2e-6, "OP": -5e-6, "TA0": 0.07e-6}
    assert opbench.supply(currents) == pytest.approx(253.07e-6)
    with pytest.raises(BenchError, match="IBIAS"):
        opbench.supply({"VDD": 250e-6})


def test_group_current_sums_fingers_and_refuses_mixed_signs():
    print("summing two fingers of a group")
    devices = [device("n_0", group="n"), device("n_1", group="n")]
    assert opbench.group_current(devices, {"n_0": (0, 0, -2e-6, 0), "n_1": (0, 0, -3e-6, 0)}, "n") == pytest.approx(5e-6)
    with pytest.raises(BenchError, match="both signs"):
        opbench.group_current(devices, {"n_0": (0, 0, 2e-6, 0), "n_1": (0, 0, -3e-6, 0)}, "n")
    with pytest.raises(BenchError, match="no finger"):
        opbench.group_current(devices, {}, "m")


def test_loss_against_the_reference_ratio():
    print("base 16, code 12, 4 reference units at 1.125 uA")
    assert opbench.loss_pct(7.875, 1.125, 16, 12, 4) == pytest.approx(0.0)
    assert opbench.loss_pct(7.48125, 1.125, 16, 12, 4) == pytest.approx(5.0)
    assert opbench.loss_pct(8.26875, 1.125, 16, 12, 4) == pytest.approx(-5.0)
    with pytest.raises(BenchError):
        opbench.loss_pct(1.0, 0.0, 16, 12, 4)


# Loop copy of the netlist

def test_loop_copy_moves_gates_and_capacitor_terminals_only():
    print("splitting xdy in the small block")
    copy = opbench.loop_netlist(SMALL, ["xdy"])
    before, after = SMALL.splitlines(), copy.splitlines()
    assert len(before) == len(after)
    changed = {old: new for old, new in zip(before, after) if old != new}
    assert changed == {
        ".subckt cccta VDD VSS REF IBIAS Y X Z OP ON TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4":
            ".subckt cccta_loop VDD VSS REF IBIAS Y X Z OP ON TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4 xdy xdy_b",
        "Xx_ny_0 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5": "Xx_ny_0 xsy xdy_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "Xx_ny_1 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5": "Xx_ny_1 xsy xdy_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5",
        "Xx_cy_0 xdy xsy sky130_fd_pr__cap_mim_m3_1 w=8 l=8": "Xx_cy_0 xdy_b xsy sky130_fd_pr__cap_mim_m3_1 w=8 l=8",
        ".ends cccta": ".ends cccta_loop",
    }


def test_loop_copy_refuses_a_node_with_nothing_to_move():
    print("splitting a node that no gate or capacitor sits on")
    with pytest.raises(BenchError, match="iaref"):
        opbench.loop_netlist(SMALL, ["IAREF"])


# Block prediction check

def test_block_check_three_percent_bar_just_past_each_side():
    print("group currents at +2.9 % and +3.1 %, supply at -2.9 % and -3.1 %")
    predicted = {"rx_kohm": 2.6, "gm_op_ma_v": 0.96, "gm_on_ma_v": 0.96, "idd_ua": 100.0,
                 "current inside": 10.0, "current outside": 10.0}
    block = {"rx_kohm": 2.6, "gm_op_ma_v": 0.96, "gm_on_ma_v": 0.96, "idd_ua": 97.1,
             "current inside": 10.29, "current outside": 10.31}
    rows = {row.name: (row, moved) for row, moved in opbench.check_rows(predicted, block, {"current inside": 10.0})}
    assert rows["inside (uA)"][0].passed and not rows["outside (uA)"][0].passed
    assert rows["inside (uA)"][1] == "+2.90 %" and rows["outside (uA)"][1] == ""
    assert rows["supply (uA)"][0].passed
    block["idd_ua"] = 96.9
    rows = {row.name: row for row, _ in opbench.check_rows(predicted, block, {})}
    assert not rows["supply (uA)"].passed


def test_block_check_without_netlist_exits_two(tmp_path, capsys):
    print("block check on a missing netlist")
    code = opbench.main(["check", str(CASES / "design.toml"), "--netlist", str(tmp_path / "none.spice"),
                         "--out", str(tmp_path / "run")])
    assert code == 2 and "no block netlist" in capsys.readouterr().err


def test_run_without_signoff_settings_fails(monkeypatch, capsys):
    print("op bench outside signoff")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert opbench.main(["run", "--design", str(CASES / "design.toml")]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# One operating point in ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_op_deck_on_the_fixture_block(tmp_path):
    from rotor_trim.gmid.sweep import library

    print("running the op deck of the fixture block at tt")
    design = opbench.load_design(CASES / "design.toml")
    text = (CASES / "cells.spice").read_text()
    devices, counts = opbench.judged(text, design, "tt")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {library()} tt\n.temp 27\n.param vdd=1.8\n")
    out = opbench.simulate(opbench.op_deck(design, devices, str(header), str(CASES / "cells.spice"), "tt", 1.8),
                           tmp_path, "op")
    found, named = opbench.read(out, devices, (*opbench.CURRENT_VALUES, *opbench.PIN_VALUES, "done"))
    least, worst, count = opbench.least_margin(devices, found)
    print(f"least margin {least * 1e3:.1f} mV at {worst.label} over {count} devices")
    assert count == len(devices) > 200 and 0.03 < least < 0.5
    pfets = [item for item in devices if item.kind == "pfet"]
    assert pfets and all(found[item.label][0] > 0 and found[item.label][3] < 0 for item in pfets)
    assert 200e-6 < opbench.supply(opbench.pin_currents(named)) < 400e-6
    assert named["ia_out_v"] > 0.5 and named["ibref_v"] > 0.279
