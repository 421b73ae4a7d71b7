"""Mismatch study tests"""

import importlib.util
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/studies/mc.py"


@pytest.fixture(scope="module")
def study():
    specification = importlib.util.spec_from_file_location("mc", SCRIPT)
    module = importlib.util.module_from_spec(specification)

    # Register the module first, because its dataclasses look it up while they are made
    sys.modules["mc"] = module
    specification.loader.exec_module(module)
    return module


def log_text(corner, seed, offset, op=0.5, on=-0.5, idd=270.0):
    return (f"cal bench at {corner}, seed {seed}: codes IA 12, IB 13\n"
            "sampled run: the operating point only, for the offset and standing rows\n"
            f"iz_offset_ua = {offset:.6g}\nidd_ua = {idd:.6g}\nop_standing_ua = {op:.6g}\non_standing_ua = {on:.6g}\n")


def write_corner(spec, corner, offsets):
    for seed, offset in enumerate(offsets, 1):
        folder = spec / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(corner, seed, offset, op=0.1 * seed, idd=260.0 + seed))
    (spec / corner).mkdir()


def row_line(corner, count, low, high):
    return (f"row offset_z, met on the schematic: {low:.7g} uA (at least -1, at most 1) at {corner}, 3sigma of "
            f"{count} samples; 2 values from {low:.5g} to {high:.5g}\n")


OFFSETS = [0.1, -0.2, 0.3, 0.05, -0.15]


def test_reads_every_sample_in_seed_order(study, tmp_path):
    print("five canned samples at ss", flush=True)
    write_corner(tmp_path, "ss", OFFSETS)
    values = study.read_corner(tmp_path, "ss", 5)
    assert values["iz_offset_ua"] == OFFSETS
    assert values["op_standing_ua"] == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5])
    assert values["idd_ua"] == [261.0, 262.0, 263.0, 264.0, 265.0]


def test_missing_sample_fails(study, tmp_path):
    print("sample 3 of 5 missing, and a folder without its log", flush=True)
    write_corner(tmp_path, "tt", OFFSETS)
    (tmp_path / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(study.StudyError, match="tt sample 3: no .*command.log"):
        study.read_corner(tmp_path, "tt", 5)
    (tmp_path / "tt_sample_3").rmdir()
    (tmp_path / "tt_sample_6").mkdir()
    with pytest.raises(study.StudyError, match="samples 3 missing"):
        study.read_corner(tmp_path, "tt", 5)


def test_wrong_count_fails(study, tmp_path):
    print("five samples where four and six are asked", flush=True)
    write_corner(tmp_path, "ff", OFFSETS)
    with pytest.raises(study.StudyError, match="5 sample folders .*, not 4"):
        study.read_corner(tmp_path, "ff", 4)
    with pytest.raises(study.StudyError, match="5 sample folders .*, not 6"):
        study.read_corner(tmp_path, "ff", 6)


def test_garbled_line_fails(study, tmp_path):
    print("a garbled figure, a value that is not a number, and a doubled figure", flush=True)
    write_corner(tmp_path, "tt", OFFSETS)
    log = tmp_path / "tt_sample_2" / "command.log"
    good = log.read_text()
    for text, message in ((good.replace("idd_ua = 262", "idd_ua 262"), "garbled line 'idd_ua 262'"),
                          (good.replace("idd_ua = 262", "idd_ua = 26x2"), "idd_ua is '26x2', not a number"),
                          (good.replace("idd_ua = 262", "idd_ua = nan"), "idd_ua is 'nan', not finite"),
                          (good + "iz_offset_ua = 0.1\n", "iz_offset_ua printed twice")):
        log.write_text(text)
        with pytest.raises(study.StudyError, match=message):
            study.read_corner(tmp_path, "tt", 5)


def test_missing_figure_fails(study, tmp_path):
    print("a log without its supply current", flush=True)
    write_corner(tmp_path, "tt", OFFSETS)
    log = tmp_path / "tt_sample_4" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("idd_ua")))
    with pytest.raises(study.StudyError, match="tt sample 4: no idd_ua"):
        study.read_corner(tmp_path, "tt", 5)


def test_failed_sample_fails(study, tmp_path):
    print("a sample whose bench failed", flush=True)
    write_corner(tmp_path, "tt_hot", OFFSETS)
    log = tmp_path / "tt_hot_sample_5" / "command.log"
    log.write_text("cal bench at tt_hot, seed 5: codes IA 12, IB 13\n"
                   "sampled run: the operating point only, for the offset and standing rows\n"
                   "cal bench failed: ngspice reported 'Error: no convergence'\n")
    with pytest.raises(study.StudyError, match="tt_hot sample 5 failed: .*no convergence"):
        study.read_corner(tmp_path, "tt_hot", 5)


def test_log_of_another_run_fails(study, tmp_path):
    print("a log of another seed, of another corner, and of a nominal run", flush=True)
    write_corner(tmp_path, "tt", OFFSETS)
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log_text("tt", 7, 0.1))
    with pytest.raises(study.StudyError, match="run of tt seed 7"):
        study.read_corner(tmp_path, "tt", 5)
    log.write_text(log_text("ss", 2, 0.1))
    with pytest.raises(study.StudyError, match="run of ss seed 2"):
        study.read_corner(tmp_path, "tt", 5)
    log.write_text(log_text("tt", 2, 0.1).replace(study.SAMPLED + "\n", ""))
    with pytest.raises(study.StudyError, match="not a sampled run"):
        study.read_corner(tmp_path, "tt", 5)


def test_mean_and_sigma_of_a_known_set(study):
    print("mean and sample sigma of 2, 4, 4, 4, 5, 5, 7, 9", flush=True)
    found = study.spread([2, 4, 4, 4, 5, 5, 7, 9])
    assert found.mean == pytest.approx(5.0)
    assert found.sigma == pytest.approx((32 / 7) ** 0.5)
    assert found.reach == pytest.approx(5.0 + 3 * (32 / 7) ** 0.5)
    assert (found.least, found.greatest, found.count) == (2, 9, 8)
    negative = study.spread([-2, -4, -4, -4, -5, -5, -7, -9])
    assert negative.reach == pytest.approx(found.reach)
    assert negative.low == pytest.approx(-5.0 - 3 * (32 / 7) ** 0.5)
    with pytest.raises(study.StudyError, match="no sigma"):
        study.spread([1.0])


def test_row_agrees_within_rounding(study):
    print("signoff's offset_z row against the script's own figures", flush=True)
    found = study.spread(OFFSETS)
    low, high = study.check_row(row_line("ss", 5, found.low, found.high), "ss", 5, found)
    assert low == pytest.approx(found.low, abs=1e-5)
    assert high == pytest.approx(found.high, abs=1e-5)


def test_row_mismatch_fails(study):
    print("offset_z rows off by a digit, at another corner, of another count, and missing", flush=True)
    found = study.spread(OFFSETS)
    step = 3 * 10.0 ** (int(f"{abs(found.high):e}".split("e")[1]) - 4)
    with pytest.raises(study.StudyError, match=r"mean \+ 3 sigma is"):
        study.check_row(row_line("ss", 5, found.low, found.high + step), "ss", 5, found)
    with pytest.raises(study.StudyError, match=r"mean - 3 sigma is"):
        study.check_row(row_line("ss", 5, found.low - 0.001, found.high), "ss", 5, found)
    with pytest.raises(study.StudyError, match="tt over 5 samples, not ss over 5"):
        study.check_row(row_line("tt", 5, found.low, found.high), "ss", 5, found)
    with pytest.raises(study.StudyError, match="ss over 40 samples, not ss over 5"):
        study.check_row(row_line("ss", 40, found.low, found.high), "ss", 5, found)
    with pytest.raises(study.StudyError, match="0 rows offset_z"):
        study.check_row("row idd, met on the schematic: 268.764 uA (at most 300) at ss\n", "ss", 5, found)
    with pytest.raises(study.StudyError, match="unread offset_z row"):
        study.check_row("row offset_z, failed: 1 of 5 runs gave no value\n", "ss", 5, found)


def test_last_place_of_printed_numbers(study):
    print("half a unit in the last digit", flush=True)
    assert study.last_place("0.62619") == pytest.approx(5e-6)
    assert study.last_place("-10.759") == pytest.approx(5e-4)
    assert study.last_place("1.2346e-05") == pytest.approx(5e-10)


def test_worst_corner_in_both_orders(study):
    print("worst corner with the larger spread first and last, and with the larger mean", flush=True)
    small = {"iz_offset_ua": study.spread([0.1, -0.1, 0.2])}
    large = {"iz_offset_ua": study.spread([0.4, -0.4, 0.5])}
    assert study.worst({"tt": small, "ss": large}, "iz_offset_ua") == "ss"
    assert study.worst({"ss": large, "tt": small}, "iz_offset_ua") == "ss"
    assert study.worst({"tt": large, "ss": small}, "iz_offset_ua") == "tt"
    shifted = {"iz_offset_ua": study.spread([-1.9, -2.1, -2.0])}
    assert study.worst({"ff": shifted, "tt_cold": large}, "iz_offset_ua") == "ff"
    assert study.worst({"tt_cold": large, "ff": shifted}, "iz_offset_ua") == "ff"


def test_within_the_row_just_past_each_limit(study):
    print("mean +- 3 sigma just inside and just past 1 uA on each side, and a lone max", flush=True)
    row = {"min": -1, "max": 1}
    inside = study.Spread(40, 0.4, 0.6 / 3 - 1e-6, 0.0, 0.0)
    assert study.within(inside, row)
    assert not study.within(study.Spread(40, 0.4, 0.6 / 3 + 1e-6, 0.0, 0.0), row)
    assert study.within(study.Spread(40, -0.4, 0.6 / 3 - 1e-6, 0.0, 0.0), row)
    assert not study.within(study.Spread(40, -0.4, 0.6 / 3 + 1e-6, 0.0, 0.0), row)
    assert study.within(study.Spread(400, 290.0, 3.3, 0.0, 0.0), {"max": 300})
    assert not study.within(study.Spread(400, 290.0, 3.34, 0.0, 0.0), {"max": 300})


def test_ratio_bar_on_both_sides(study):
    print("3-sigma ratio just inside and just past a factor of 1.5 each way", flush=True)
    deck = study.Spread(40, 0.0, 0.2, 0.0, 0.0)
    assert study.ratio_check(study.Spread(40, 0.0, 0.2 * 1.49, 0.0, 0.0), deck) == pytest.approx(1.49)
    assert study.ratio_check(study.Spread(40, 0.0, 0.2 / 1.49, 0.0, 0.0), deck) == pytest.approx(1 / 1.49)
    with pytest.raises(study.StudyError, match="a factor of 1.5 or more"):
        study.ratio_check(study.Spread(40, 0.0, 0.2 * 1.51, 0.0, 0.0), deck)
    with pytest.raises(study.StudyError, match="a factor of 1.5 or more"):
        study.ratio_check(study.Spread(40, 0.0, 0.2 / 1.51, 0.0, 0.0), deck)
    with pytest.raises(study.StudyError, match="sigma of 0"):
        study.ratio_check(study.Spread(40, 0.0, 0.0, 0.0, 0.0), deck)


def test_pairing_shows_a_reversed_sign_and_a_lost_sample(study):
    print("paired samples of equal, reversed and short runs", flush=True)
    found = study.pairing(OFFSETS, OFFSETS)
    assert found["correlation"] == pytest.approx(1.0)
    assert found["slope"] == pytest.approx(1.0)
    assert found["difference"] == 0.0
    with pytest.raises(study.StudyError, match="slope of -1"):
        study.pairing([-value for value in OFFSETS], OFFSETS)
    with pytest.raises(study.StudyError, match="slope of 2"):
        study.pairing([2 * value for value in OFFSETS], OFFSETS)
    assert study.pairing([1.49 * value for value in OFFSETS], OFFSETS)["slope"] == pytest.approx(1.49)
    with pytest.raises(study.StudyError, match="slope of 1.51"):
        study.pairing([1.51 * value for value in OFFSETS], OFFSETS)
    assert study.pairing([value / 1.49 for value in OFFSETS], OFFSETS)["slope"] == pytest.approx(1 / 1.49)
    with pytest.raises(study.StudyError, match="4 cal bench samples against 5"):
        study.pairing(OFFSETS[:4], OFFSETS)


def test_statistics_match_signoffs_statistic(study):
    print("the script's mean +- 3 sigma against statistics.stdev", flush=True)
    found = study.spread(OFFSETS)
    sigma = statistics.stdev(OFFSETS)
    assert (found.low, found.high) == pytest.approx((statistics.fmean(OFFSETS) - 3 * sigma,
                                                     statistics.fmean(OFFSETS) + 3 * sigma))
