"""Vth mismatch from the kit's model files"""

import math
from pathlib import Path

import pytest

from rotor_trim import mismatch
from rotor_trim.mismatch import MismatchError

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"

# Coefficients of models_global.spice in V um
NFET_V_UM = 3.356e-3
PFET_V_UM = 5.856e-3


def nfet_geometry(w_um: float, l_um: float) -> float:
    """Product of the three factors on swx_vth in the nfet delvto."""
    return (0.008 * 8 / l_um + 0.992) * (0.035 * 7 / w_um + 0.965) * (0.001 * 56 / (w_um * l_um) + 0.999)


# Figures of the installed kit

def test_nfet_at_4_by_3():
    # 0.008*8/3 + 0.992 = 1.013333
    # 0.035*7/4 + 0.965 = 1.026250
    # 0.001*56/12 + 0.999 = 1.003667
    # 1.013333 * 1.026250 * 1.003667 = 1.043746
    factor = nfet_geometry(4, 3)
    assert factor == pytest.approx(1.0437, abs=1e-4)

    sigma = mismatch.vth_sigma("nfet_01v8", 4, 3)
    print(f"nfet 4 x 3 um: sigma {sigma * 1e3:.4f} mV, geometry factor {factor:.6f}")
    assert sigma == pytest.approx(NFET_V_UM * 1.0437 / math.sqrt(12), rel=1e-3)


def test_pfet_at_4_by_3():
    sigma = mismatch.vth_sigma("pfet_01v8", 4, 3)
    print(f"pfet 4 x 3 um: sigma {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(PFET_V_UM / math.sqrt(12), rel=1e-3)


def test_nfet_factor_grows_as_l_shrinks():
    factors = []
    for l_um in (3, 1, 0.5):
        sigma = mismatch.vth_sigma("nfet_01v8", 4, l_um)
        factors.append(sigma * math.sqrt(4 * l_um) / NFET_V_UM)
        print(f"nfet 4 x {l_um} um: sigma {sigma * 1e3:.4f} mV, geometry factor {factors[-1]:.5f}")
        assert factors[-1] == pytest.approx(nfet_geometry(4, l_um), rel=1e-3)
    assert factors[0] < factors[1] < factors[2]


@pytest.mark.parametrize("l_um", [3, 1, 0.5])
def test_pfet_has_no_geometry_factor(l_um):
    sigma = mismatch.vth_sigma("pfet_01v8", 4, l_um)
    print(f"pfet 4 x {l_um} um: sigma {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(PFET_V_UM / math.sqrt(4 * l_um), rel=1e-3)


@pytest.mark.parametrize("device, pair_v_um", [("nfet_01v8", 4.95e-3), ("pfet_01v8", 8.28e-3)])
def test_pair_coefficient(device, pair_v_um):
    # nfet: sqrt(2) * 3.356 mV um * 1.0437 = 4.954 mV um
    # pfet: sqrt(2) * 5.856 mV um = 8.282 mV um
    pair = math.sqrt(2) * mismatch.vth_sigma(device, 4, 3) * math.sqrt(12)
    print(f"{device} pair at 4 x 3 um: {pair * 1e3:.3f} mV um")
    assert pair == pytest.approx(pair_v_um, rel=0.01)


@pytest.mark.parametrize("device, value", [("nfet_01v8", NFET_V_UM), ("pfet_01v8", PFET_V_UM)])
def test_coefficient(device, value):
    assert mismatch.coefficient(device) == value


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MismatchError, match="PDK_ROOT") as refused:
        mismatch.vth_sigma("nfet_01v8", 4, 3)
    print(f"refused: {refused.value}")


# Written model files

def test_esd_subckt_ahead_of_the_nfet():
    folder = CASES / "esd_first"
    sigma = mismatch.vth_sigma("nfet_01v8", 4, 3, folder)
    print(f"nfet 4 x 3 um behind the ESD subckt: sigma {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(NFET_V_UM * nfet_geometry(4, 3) / math.sqrt(12), rel=1e-9)

    # The ESD subckt scales swx_vth by 2.6
    assert sigma != pytest.approx(NFET_V_UM * 2.6 / math.sqrt(12), rel=0.1)
    assert mismatch.vth_sigma("pfet_01v8", 4, 3, folder) == pytest.approx(PFET_V_UM / math.sqrt(12), rel=1e-9)


@pytest.mark.parametrize("case, named, reason", [
    ("no_global", "models_global.spice", "no such file"),
    ("no_fet", "models_fet.spice", "no such file"),
    ("bad_coefficient", "models_global.spice", "not a positive number"),
    ("cut_delvto", "models_fet.spice", "no closing brace"),
    ("garbled_delvto", "models_fet.spice", "cannot be read"),
    ("no_agauss", "models_fet.spice", "no AGAUSS"),
    ("no_subckt", "models_fet.spice", "no .subckt sky130_fd_pr__nfet_01v8"),
    ("foreign_call", "models_fet.spice", "exp()"),
])
def test_faulty_files(case, named, reason):
    folder = CASES / case
    with pytest.raises(MismatchError) as refused:
        mismatch.vth_sigma("nfet_01v8", 4, 3, folder)
    print(f"{case}: refused: {refused.value}")
    assert str(folder / named) in str(refused.value)
    assert reason in str(refused.value)


@pytest.mark.parametrize("w_um, l_um", [(0, 3), (4, -1), (4, math.inf), (math.nan, 3)])
def test_bad_size(w_um, l_um):
    with pytest.raises(MismatchError, match="positive number of um") as refused:
        mismatch.vth_sigma("nfet_01v8", w_um, l_um, CASES / "esd_first")
    print(f"W = {w_um}, L = {l_um}: refused: {refused.value}")


def test_unknown_device():
    with pytest.raises(MismatchError, match="nokit") as refused:
        mismatch.vth_sigma("nokit", 4, 3, CASES / "esd_first")
    print(f"refused: {refused.value}")
    with pytest.raises(MismatchError, match="nokit"):
        mismatch.coefficient("nokit", CASES / "esd_first")
