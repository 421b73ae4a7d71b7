"""Code tables and runs of the dac bench"""

from __future__ import annotations

import math


CODES = 32
START_UA, LSB_UA = 8.93, 0.2792

# Print layout of ngspice-45 for "print dac_code dac_ia dac_ib" with numdgt=10, copied from a tt run
RULE = "-" * 80
HEADER = "Index   dac_code        dac_ia          dac_ib          "
PREAMBLE = [
    "",
    "Note: No compatibility mode selected!",
    "",
    "",
    "Circuit: * dac bench",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "",
    "Using KLU as Direct Linear Solver",
    " Reference value :  0.00000e+00\r",
    "No. of Data Rows : 1",
]
TITLE = [
    "                                Constant values",
    "                                constants  Thu Jan  1 00:00:01 UTC 1970",
]
CLOSING = ["Note: Simulation executed from .control section "]


def ramp(steps: list[float], start: float = START_UA) -> list[float]:
    """Currents in uA from code 0, one step in LSB per code."""
    currents = [start]
    for step in steps:
        currents.append(currents[-1] + step * LSB_UA)
    return currents


def one_step(size: float, at: int = 12) -> list[float]:
    """A ramp whose step at one code is size LSB, the others sharing the rest of the span."""
    rest = (CODES - 1 - size) / (CODES - 2)
    return ramp([size if code == at else rest for code in range(CODES - 1)])


def end_steps(first: float, last: float) -> list[float]:
    """A ramp with its own first and last steps, the others sharing the rest of the span."""
    rest = (CODES - 1 - first - last) / (CODES - 3)
    return ramp([first] + [rest] * (CODES - 3) + [last])


def rows(ia_ua: list[float], ib_ua: list[float]) -> list[str]:
    """Table rows as ngspice prints them, currents in amps, each field followed by a tab."""
    return [f"{code}\t{float(code):.10e}\t{sink * 1e-6:.10e}\t{source * 1e-6:.10e}\t"
            for code, (sink, source) in enumerate(zip(ia_ua, ib_ua))]


def table(lines: list[str]) -> list[str]:
    return [*TITLE, RULE, HEADER, RULE, *lines]


def run_log(lines: list[str]) -> str:
    """A whole ngspice log around one table of rows."""
    return "\n".join(PREAMBLE + table(lines) + CLOSING) + "\n"


def spoiled(code: int, column: int, text: str) -> list[str]:
    """Good rows with one field of one row replaced."""
    found = rows(IA_UA, IB_UA)
    fields = found[code].split("\t")
    fields[column] = text
    found[code] = "\t".join(fields)
    return found


# Linear arrays close to the tt run: IA 0.2792 uA a code from 8.93 uA, IB 0.511 uA from 10.22 uA
IA_UA = ramp([1.0] * (CODES - 1))
IB_UA = [10.22 + 0.511 * code for code in range(CODES)]
GOOD_ROWS = rows(IA_UA, IB_UA)
GOOD_LOG = run_log(GOOD_ROWS)

# Least step just past and just inside 0.25 LSB, a missing code and a backward array
MIN_STEP = [
    ("step_0.26", one_step(0.26), 0.26),
    ("step_0.24", one_step(0.24), 0.24),
    ("step_0.25", one_step(0.25, at=0), 0.25),
    ("missing_code", one_step(0.0), 0.0),
    ("backwards", list(reversed(IA_UA)), -1.0),
]

# DNL just past and just inside 0.5 LSB, from a wide step and from a narrow one
DNL = [
    ("wide_1.51", one_step(1.51), 0.51),
    ("wide_1.49", one_step(1.49), 0.49),
    ("narrow_0.49", one_step(0.49), 0.51),
    ("narrow_0.51", one_step(0.51), 0.49),
    ("missing_code", one_step(0.0), 1.0),
    ("backwards", list(reversed(IA_UA)), 2.0),
]

# Unequal worst steps at the first and last codes, in both orders
MIN_STEP_ENDS = [
    ("least_first", end_steps(0.3, 0.4), 0.3),
    ("least_last", end_steps(0.4, 0.3), 0.3),
    ("negative_first", end_steps(-0.2, 0.1), -0.2),
    ("negative_last", end_steps(0.1, -0.2), -0.2),
]
DNL_ENDS = [
    ("wide_first", end_steps(1.7, 1.6), 0.7),
    ("wide_last", end_steps(1.6, 1.7), 0.7),
    ("narrow_first", end_steps(0.2, 1.7), 0.8),
    ("narrow_last", end_steps(1.7, 0.2), 0.8),
]

# Currents that figures must refuse, and the words of the refusal
FIGURES_REFUSED = [
    ("no_codes", [], r"a step needs two codes or more, not 0"),
    ("one_code", [8.93], r"a step needs two codes or more, not 1"),
    ("flat", [8.93] * CODES, r"the first and last codes deliver the same current, so there is no LSB"),
    ("first_equals_last", IA_UA[:-1] + [IA_UA[0]], r"the first and last codes deliver the same current"),
    ("nan", IA_UA[:16] + [math.nan] + IA_UA[17:], r"every current must be a finite number"),
    ("inf", IA_UA[:-1] + [math.inf], r"every current must be a finite number"),
    ("minus_inf", [-math.inf] + IA_UA[1:], r"every current must be a finite number"),
    ("text", IA_UA[:5] + ["9.5"] + IA_UA[6:], r"every current must be a finite number"),
    ("code0_zero", [0.0] + IA_UA[1:], r"code 0 delivers no current, so the span is undefined"),
]

# Booleans, which Python counts as whole numbers
FIGURES_BOOL = [
    ("true_code0", [True] + IA_UA[1:], r"every current must be a finite number"),
]

# Runs that read_sweep must refuse, and the words of the refusal
SWEEP_REFUSED = [
    ("empty", "", r"the run printed no code table \(Index dac_code dac_ia dac_ib\)"),
    ("no_table", "\n".join(PREAMBLE + ["Error: no such vector i(vouta)", *CLOSING]) + "\n",
     r"the run printed no code table"),
    ("two_tables", GOOD_LOG + "\n".join(table(GOOD_ROWS)) + "\n", r"the run printed 2 code tables, not one"),
    ("short", run_log(GOOD_ROWS[:31]), r"the code table holds 31 of 32 codes"),
    ("long", run_log(GOOD_ROWS + rows([IA_UA[0]] * 33, [IB_UA[0]] * 33)[32:]), r"the code table holds 33 of 32 codes"),
    ("header_only", "\n".join(PREAMBLE + table([])) + "\n", r"the code table holds 0 of 32 codes"),
    ("cut_row", run_log(GOOD_ROWS[:20] + [GOOD_ROWS[20][:30]]), r"unparsed line in the code table: '20\\t"),
    ("text_value", run_log(spoiled(7, 2, "undefined")), r"unparsed line in the code table: '7\\t.*undefined"),
    ("nan", run_log(spoiled(5, 3, "nan")), r"unparsed line in the code table: '5\\t.*nan"),
    ("overflow", run_log(spoiled(5, 2, "1e999")), r"code 5 has a current that is not a number"),
    ("swapped_rows", run_log(GOOD_ROWS[:3] + [GOOD_ROWS[4], GOOD_ROWS[3]] + GOOD_ROWS[5:]),
     r"the code table holds '4\\t.*' where code 3 belongs"),
    ("repeated_row", run_log(GOOD_ROWS[:10] + [GOOD_ROWS[9]] + GOOD_ROWS[11:]), r"where code 10 belongs"),
    ("code_column_off", run_log(spoiled(6, 1, "7.0000000000e+00")), r"where code 6 belongs"),
]
