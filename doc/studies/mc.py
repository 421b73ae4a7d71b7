"""Z offset over mismatch at every corner"""

from __future__ import annotations

import argparse
import datetime
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from rotor_trim import loops, prediction
from rotor_trim.gmid.sweep import SweepError, library

CONFIG = Path("signoff/cccta.toml")
LIMITS = Path("signoff/cccta.limits.toml")
BENCH = "cal"
CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
SAMPLES = 400
CHECK_CORNER = "tt"
CHECK_SAMPLES = 40
RATIO_BAR = 1.5
FIGURES = {"iz_offset_ua": "z offset", "op_standing_ua": "io+ standing", "on_standing_ua": "io- standing",
           "idd_ua": "supply current"}
ROWS = {"iz_offset_ua": "offset_z", "op_standing_ua": "standing_op_mismatch", "on_standing_ua": "standing_on_mismatch",
        "idd_ua": "idd"}
OFFSET = "iz_offset_ua"
VALUE = re.compile(r"^(\w+) = (\S+)$")
HEADING = re.compile(r"^cal bench at (\w+), seed (\d+): codes IA \d+, IB \d+$")
SAMPLED = "sampled run: the operating point only, for the offset and standing rows"
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
ROW = re.compile(r"^row offset_z, [^:]+: \S+ uA \([^)]*\) at (?P<where>\w+), 3sigma of (?P<count>\d+) samples; "
                 r"2 values from (?P<low>\S+) to (?P<high>[^,\s]+)(?:, .*)?$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma

    @property
    def reach(self) -> float:
        return abs(self.mean) + 3 * self.sigma


# Reading the sample folders

def read_sample(folder: Path, corner: str, seed: int) -> dict[str, float]:
    """The four figures of one sample's command.log; a missing, failed or garbled log fails."""
    log = folder / "command.log"
    if not log.is_file():
        raise StudyError(f"{corner} sample {seed}: no {log}")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]

    # Refuse a failed run before reading any figure
    for line in lines:
        if line.startswith("cal bench failed") or line.startswith("Traceback"):
            raise StudyError(f"{corner} sample {seed} failed: {line!r}; see {log}")

    if not lines or not HEADING.match(lines[0]):
        raise StudyError(f"{corner} sample {seed}: {log} does not start with the cal bench's heading")
    where, number = HEADING.match(lines[0]).groups()
    if where != corner or int(number) != seed:
        raise StudyError(f"{corner} sample {seed}: {log} is the run of {where} seed {number}")

    found = {}
    for line in lines[1:]:
        if line == SAMPLED:
            continue
        match = VALUE.match(line)
        if not match:
            raise StudyError(f"{corner} sample {seed}: garbled line {line!r} in {log}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{corner} sample {seed}: {name} is {text!r}, not a number, in {log}") from None
        if not math.isfinite(value):
            raise StudyError(f"{corner} sample {seed}: {name} is {text!r}, not finite, in {log}")
        if name in found:
            raise StudyError(f"{corner} sample {seed}: {name} printed twice in {log}")
        found[name] = value
    if SAMPLED not in lines:
        raise StudyError(f"{corner} sample {seed}: {log} is not a sampled run (the bench ran its nominal deck)")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StudyError(f"{corner} sample {seed}: no {', '.join(missing)} in {log}")
    return {name: found[name] for name in FIGURES}


def read_corner(spec: Path, corner: str, samples: int) -> dict[str, list[float]]:
    """Every figure of every sample at a corner, in seed order; a lost or extra sample fails."""
    if not spec.is_dir():
        raise StudyError(f"{corner}: no run folder {spec}")
    seeds = set()
    for entry in spec.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if entry.is_dir() and match and match[1] == corner:
            seeds.add(int(match[2]))
    if len(seeds) != samples:
        raise StudyError(f"{corner}: {len(seeds)} sample folders in {spec}, not {samples}")
    wanted = set(range(1, samples + 1))
    if seeds != wanted:
        lost = sorted(wanted - seeds)
        raise StudyError(f"{corner}: samples {', '.join(map(str, lost[:10]))} missing in {spec}")
    values = {name: [] for name in FIGURES}
    for seed in range(1, samples + 1):
        for name, value in read_sample(spec / f"{corner}_sample_{seed}", corner, seed).items():
            values[name].append(value)
    return values


def spread(values: list[float]) -> Spread:
    if len(values) < 2:
        raise StudyError(f"{len(values)} values give no sigma")
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values), min(values), max(values))


# signoff's own row

def last_place(text: str) -> float:
    """Half a unit in the last printed digit of a number."""
    try:
        exponent = Decimal(text).as_tuple().exponent
    except InvalidOperation:
        raise StudyError(f"signoff printed {text!r}, which is not a number") from None
    if not isinstance(exponent, int):
        raise StudyError(f"signoff printed {text!r}, which is not finite")
    return 0.5 * 10.0 ** exponent


def check_row(output: str, corner: str, samples: int, offset: Spread) -> tuple[float, float]:
    """signoff's mean - 3 sigma and mean + 3 sigma of offset_z, held to the script's own within rounding."""
    rows = [line.strip() for line in output.splitlines() if line.startswith("row offset_z,")]
    if len(rows) != 1:
        raise StudyError(f"{corner}: signoff printed {len(rows)} rows offset_z, not one")
    match = ROW.match(rows[0])
    if not match:
        raise StudyError(f"{corner}: unread offset_z row {rows[0]!r}")
    if match["where"] != corner or int(match["count"]) != samples:
        raise StudyError(f"{corner}: signoff's offset_z row is {match['where']} over {match['count']} samples, "
                         f"not {corner} over {samples}")
    for text, own, side in ((match["low"], offset.low, "mean - 3 sigma"), (match["high"], offset.high, "mean + 3 sigma")):
        if abs(float(text) - own) > last_place(text) * (1 + 1e-9) + 1e-12:
            raise StudyError(f"{corner}: signoff's offset_z {side} is {text} uA, the samples give {own:.6g} uA")
    return float(match["low"]), float(match["high"])


def worst(found: dict[str, dict[str, Spread]], figure: str) -> str:
    """The corner of greatest |mean| + 3 sigma."""
    if not found:
        raise StudyError("no corner to choose from")
    return max(found, key=lambda corner: found[corner][figure].reach)


def within(result: Spread, row: dict) -> bool:
    return ("min" not in row or result.low >= row["min"]) and ("max" not in row or result.high <= row["max"])


def limit_text(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def ratio_check(bench: Spread, deck: Spread) -> float:
    """Ratio of the cal bench's 3 sigma to the prediction deck's; a factor of RATIO_BAR or more fails."""
    if deck.sigma <= 0 or bench.sigma <= 0:
        raise StudyError("a sigma of 0 leaves nothing to compare")
    ratio = bench.sigma / deck.sigma
    if not 1 / RATIO_BAR < ratio < RATIO_BAR:
        raise StudyError(f"the cal bench's 3 sigma ({3 * bench.sigma:.4g} uA) is {ratio:.3g} times the prediction "
                         f"deck's ({3 * deck.sigma:.4g} uA), a factor of {RATIO_BAR:g} or more")
    return ratio


def pairing(bench: list[float], deck: list[float]) -> dict[str, float]:
    """Correlation, slope and largest difference of the two runs' offsets, sample by sample."""
    if len(bench) != len(deck):
        raise StudyError(f"{len(bench)} cal bench samples against {len(deck)} prediction-deck samples")
    slope = statistics.linear_regression(deck, bench).slope

    # Hold the paired slope to the same factor, because a ratio of sigmas can't see a reversed sign
    if not 1 / RATIO_BAR < slope < RATIO_BAR:
        raise StudyError(f"the cal bench's offsets follow the prediction deck's with a slope of {slope:.3g}, "
                         f"outside a factor of {RATIO_BAR:g} of +1")
    return {"correlation": statistics.correlation(deck, bench), "slope": slope,
            "difference": max(abs(one - other) for one, other in zip(bench, deck))}


# Runs

def configuration() -> tuple[dict[str, dict], dict[str, dict]]:
    """Corners and spec rows of the sign-off configuration and its locked limits."""
    corners, rows = {}, {}
    for path in (LIMITS, CONFIG):
        try:
            text = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"can't read {path}: {error}") from None
        corners |= {item["name"]: item for item in text.get("corner", [])}
        rows |= {item["name"]: item for item in text.get("spec", [])}
    missing = [name for name in ROWS.values() if name not in rows]
    if missing:
        raise StudyError(f"the configuration holds no row {', '.join(missing)}")
    return corners, rows


def signoff(corner: str, samples: int, out: Path) -> str:
    """One signoff sim of the cal bench at a corner, its output kept beside the runs."""
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", corner, "--schematic", "--samples", str(samples),
               "--out", str(out)]
    print(f"running {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    output = result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(output)
    print(output, end="", flush=True)

    # Exit 1 also means a binding row missed, which the figures show, so only worse codes stop here
    if result.returncode not in (0, 1):
        raise StudyError(f"signoff exited with {result.returncode} at {corner}; see {out / 'sim.log'}")
    broken = [line for line in output.splitlines() if re.match(rf"^{BENCH} {corner}\b.*: .*runs? failed", line)]
    if broken:
        raise StudyError(f"{corner}: {broken[0]}")
    return output


def corner_run(corner: str, samples: int, out: Path) -> tuple[dict[str, list[float]], dict[str, Spread]]:
    output = signoff(corner, samples, out)
    values = read_corner(out / "spec" / BENCH, corner, samples)
    found = {name: spread(values[name]) for name in FIGURES}
    check_row(output, corner, samples, found[OFFSET])
    return values, found


def deck_samples(design_path: Path, folder: Path, samples: int) -> list[float]:
    """iz of the prediction deck's mismatch samples at tt, one ngspice a core, in uA."""
    design = prediction.read_design(design_path, CHECK_CORNER)
    try:
        kit = library()
    except SweepError as error:
        raise StudyError(str(error)) from None
    seeds = range(1, samples + 1)
    jobs = {folder / f"seed_{seed}": prediction.sample_deck(design, kit, CHECK_CORNER, seed) for seed in seeds}
    print(f"running {samples} prediction-deck samples in {folder}", flush=True)
    try:
        loops.run_all(jobs)
    except loops.LoopError as error:
        raise StudyError(str(error)) from None
    return [prediction.read_sample((folder / f"seed_{seed}" / "ngspice.log").read_text())["iz_a"] * 1e6 for seed in seeds]


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True).stdout.splitlines()
    paths = [line[3:] for line in changed if line.strip()]
    return head + (f" with uncommitted changes to {', '.join(paths)}" if paths else "")


# Page

def table(found: dict[str, Spread], rows: dict[str, dict]) -> list[str]:
    lines = ["| figure | mean (uA) | sigma (uA) | least (uA) | greatest (uA) | abs(mean) + 3 sigma (uA) | row | "
             "limit (uA) | mean +- 3 sigma within |", "|---|---:|---:|---:|---:|---:|---|---|---|"]
    for name, label in FIGURES.items():
        result, row = found[name], rows[ROWS[name]]
        lines.append(f"| {label} | {result.mean:+.4f} | {result.sigma:.4f} | {result.least:+.4f} | "
                     f"{result.greatest:+.4f} | {result.reach:.4f} | {ROWS[name]} | {limit_text(row)} | "
                     f"{'yes' if within(result, row) else 'no'} |")
    return lines


def page(found: dict[str, dict[str, Spread]], corners: dict[str, dict], rows: dict[str, dict], samples: int,
         check: dict, command: str, made: str, out: Path) -> str:
    offset_row = rows[ROWS[OFFSET]]
    chosen = worst(found, OFFSET)
    lines = ["# Z offset over mismatch at every corner", "",
             "This page is generated by doc/studies/mc.py, which `make mc` runs. Edits by hand are lost on the next run.", "",
             "With X open (ix = 0) and Z held at REF, the current into Z is the block's z offset. The cal bench "
             "prints it in every mismatch sample, together with the standing currents of io+ and io- at vz = 0 and "
             "the supply current. The offset_z row of the specification holds the mean +- 3 sigma of the z offset "
             f"within {limit_text(offset_row)} uA over {offset_row['samples']} samples at tt. Here the same bench "
             f"is run with {samples} samples at each corner, so that you can see how much the spread moves with "
             "process and temperature and whether the 40-sample figure at tt is representative.", "",
             f"Made by `{command}` at commit {made} on {datetime.date.today().isoformat()}. The script runs "
             f"`signoff sim {CONFIG} {BENCH} --corner CORNER --schematic --samples {samples} --out {out}/CORNER` "
             "once a corner, on the committed block netlist, and reads every sample's command.log.", "",
             "## Z offset at each corner", "",
             "| corner | process | temp (C) | mean (uA) | sigma (uA) | abs(mean) + 3 sigma (uA) | "
             f"within {limit_text(offset_row)} uA |", "|---|---|---:|---:|---:|---:|---|"]
    for corner, result in found.items():
        offset = result[OFFSET]
        lines.append(f"| {corner} | {corners[corner]['process']} | {corners[corner]['temp']:g} | {offset.mean:+.4f} | "
                     f"{offset.sigma:.4f} | {offset.reach:.4f} | {'yes' if within(offset, offset_row) else 'no'} |")
    lines += ["", f"The z offset spreads most at {chosen}, where abs(mean) + 3 sigma is "
              f"{found[chosen][OFFSET].reach:.3f} uA.", ""]

    # One table a corner
    for corner, result in found.items():
        lines += [f"## {corner} ({corners[corner]['process']}, {corners[corner]['temp']:g} C)", "",
                  *table(result, rows), ""]
    lines += ["The standing rows (standing_op_mismatch, standing_on_mismatch) are stretch rows and gate nothing. The "
              "idd row holds at tt only, on the nominal run, so its limit is given here only for comparison.", ""]

    # Cross-check
    bench, deck, ratio = check["bench"], check["deck"], check["ratio"]
    lines += ["## Offset spread against the prediction deck", "",
              f"The cal bench's 3 sigma of the z offset over {bench.count} samples at tt (a second signoff run with "
              f"--samples {bench.count}) is set against {deck.count} samples of the prediction deck "
              f"(rotor_trim.prediction.sample_deck, seeds 1 to {deck.count} of the tt_mm section). The prediction deck holds "
              "the two stages with ideal bias sources, while the cal bench holds the block netlist with its real "
              "mirrors, trim arrays and trim inputs, so the two can't agree exactly. The script fails only when one "
              f"3 sigma is {RATIO_BAR:g} times the other or more, which shows a doubled or halved offset. "
              "A lost sample fails the count before this.", "",
              "| run | samples | mean (uA) | 3 sigma (uA) |", "|---|---:|---:|---:|",
              f"| cal bench, signoff sim at tt | {bench.count} | {bench.mean:+.4f} | {3 * bench.sigma:.4f} |",
              f"| prediction deck | {deck.count} | {deck.mean:+.4f} | {3 * deck.sigma:.4f} |",
              f"| sizing's prediction (build/design.toml) | | | {check['predicted']:.4f} |", "",
              f"The cal bench's 3 sigma is {ratio:.3f} times the prediction deck's ({100 * (ratio - 1):+.1f} %), "
              f"inside the factor of {RATIO_BAR:g}.", "",
              "The samples of one seed pair up closely in the two runs, although the decks hold different circuits. "
              f"Their correlation is {check['correlation']:.4f}, the least-squares slope of the cal bench's offset "
              f"on the prediction deck's is {check['slope']:.3f}, and no pair differs by more than "
              f"{check['difference']:.4f} uA. A z output of the wrong sign would show here as a slope near -1, "
              f"which a ratio of the two sigmas can't show, so the script also fails a slope outside a factor of {RATIO_BAR:g} of +1. The correlation is given, not gated.", "",
              "## Reading the runs", "",
              "The script refuses a corner in which a sample folder is missing or extra, a command.log lacks one of "
              "the four figures, holds a line it can't read or the bench's failure message, or belongs to another "
              "corner or seed. It also reads signoff's own offset_z row from the output of signoff sim and requires "
              "its mean - 3 sigma and mean + 3 sigma to match the script's own within the last printed digit. Both "
              "use the sample sigma (n - 1).", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Z offset, standing currents and supply current over mismatch "
                                                 "at every corner, through signoff sim of the cal bench.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples a corner (default {SAMPLES})")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS, help="corners (default: all five)")
    parser.add_argument("--design", type=Path, default=Path("build") / "design.toml")
    parser.add_argument("--out", type=Path, default=Path("build") / "mc")
    parser.add_argument("--doc", type=Path, default=Path("doc") / "studies" / "mc.md")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be 2 or more")
    words = [f"--samples {arguments.samples}"] * (arguments.samples != SAMPLES)
    words += [f"--corners {' '.join(arguments.corners)}"] * (list(arguments.corners) != list(CORNERS))
    command = " ".join(["PYTHONPATH=src .venv/bin/python doc/studies/mc.py", *words])
    made = commit()

    try:
        corners, rows = configuration()
        found = {}
        for corner in arguments.corners:
            found[corner] = corner_run(corner, arguments.samples, arguments.out / corner)[1]
            offset = found[corner][OFFSET]
            print(f"{corner}: z offset mean {offset.mean:+.4f} uA, sigma {offset.sigma:.4f} uA, "
                  f"abs(mean) + 3 sigma {offset.reach:.4f} uA over {offset.count} samples", flush=True)

        # Cross-check at tt against the prediction deck
        bench_values = corner_run(CHECK_CORNER, CHECK_SAMPLES, arguments.out / "check_cal")[0][OFFSET]
        deck_values = deck_samples(arguments.design, arguments.out / "check_deck", CHECK_SAMPLES)
        bench, deck = spread(bench_values), spread(deck_values)
        ratio = ratio_check(bench, deck)
        paired = pairing(bench_values, deck_values)
        predicted = prediction.read_design(arguments.design, CHECK_CORNER)["prediction"][CHECK_CORNER]["offset_z_3sigma_ua"]
    except (StudyError, prediction.PredictionError) as error:
        print(f"mc study failed: {error}", file=sys.stderr)
        return 1
    print(f"3 sigma of the z offset at tt: cal bench {3 * bench.sigma:.4f} uA, prediction deck {3 * deck.sigma:.4f} uA, "
          f"ratio {ratio:.3f}, correlation of the pairs {paired['correlation']:.4f}", flush=True)

    check = {"bench": bench, "deck": deck, "ratio": ratio, "predicted": predicted, **paired}
    arguments.doc.write_text(page(found, corners, rows, arguments.samples, check, command, made, arguments.out))
    print(f"wrote {arguments.doc}")
    missed = [corner for corner, result in found.items() if not within(result[OFFSET], rows[ROWS[OFFSET]])]
    if missed:
        print(f"z offset outside {limit_text(rows[ROWS[OFFSET]])} uA at mean +- 3 sigma at {', '.join(missed)}")
        return 1
    print(f"z offset within {limit_text(rows[ROWS[OFFSET]])} uA at mean +- 3 sigma at every corner run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
