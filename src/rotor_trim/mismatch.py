"""Kit mismatch coefficients"""

from __future__ import annotations

import ast
import bisect
import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

DEVICES = ("nfet_01v8", "pfet_01v8")
KIT_PREFIX = "sky130_fd_pr__"
FOLDER = "sky130A/libs.tech/combined/continuous"
GLOBAL_FILE = "models_global.spice"
FET_FILE = "models_fet.spice"

# Switches of a mismatch run
SWITCHES = {"mismatch_factor": 1.0, "mc_mm_switch": 1.0}

# Calls the evaluator knows, with their number of arguments
CALLS = {"sqrt": 1, "agauss": 3}
OPERATORS = {ast.Add: "+", ast.Sub: "-", ast.Mult: "*", ast.Div: "/", ast.Pow: "**"}

ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*")
WORD = re.compile(r"[^\s{}]+")

# Draws of the AGAUSS term
DRAWS = (-1.0, 0.0, 1.0)
LINEAR_TOLERANCE = 1e-9


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Statement:
    path: str
    text: str
    starts: tuple[int, ...]
    lines: tuple[int, ...]

    def line(self, position: int = 0) -> int:
        return self.lines[bisect.bisect_right(self.starts, position) - 1]

    def where(self, position: int = 0) -> str:
        return f"{self.path}, line {self.line(position)}"


@dataclass(frozen=True)
class Value:
    name: str
    text: str
    braced: bool
    where: str

    @property
    def shown(self) -> str:
        return f"{self.name} = {{{self.text}}}" if self.braced else f"{self.name} = {self.text}"


@dataclass(frozen=True)
class Subckt:
    name: str
    where: str
    statements: tuple[Statement, ...]


def models_folder(root: Path | None = None) -> Path:
    """The folder of the kit's continuous model files."""
    if root is None:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise MismatchError(f"PDK_ROOT is not set, so the model folder {FOLDER} cannot be found")
        root = Path(kit) / FOLDER
    root = Path(root)
    if not root.is_dir():
        raise MismatchError(f"no model folder at {root}")
    return root


def coefficient(device: str, folder: Path | None = None) -> float:
    """sw_mm_vth0 of the device in V um, from models_global.spice."""
    kit = kit_name(device)
    path = models_folder(folder) / GLOBAL_FILE
    name = f"sw_mm_vth0_{kit}"
    found = _load(path, _global_values).get(name, [])
    if not found:
        raise MismatchError(f"{path}: no .param {name}")
    if len(found) > 1:
        places = "; ".join(value.where for value in found)
        raise MismatchError(f"{path}: {name} is set {len(found)} times ({places})")

    value = found[0]
    try:
        number = float(value.text)
    except ValueError:
        number = math.nan
    if value.braced or not 0 < number < math.inf:
        raise MismatchError(f"{value.where}: {value.shown} is not a positive number")
    return number


def vth_sigma(device: str, w_um: float, l_um: float, folder: Path | None = None) -> float:
    """Sigma in V of the delvto of one instance of W x L um with mult = 1."""
    kit = kit_name(device)
    for label, size in (("W", w_um), ("L", l_um)):
        if isinstance(size, bool) or not isinstance(size, (int, float)) or not 0 < size < math.inf:
            raise MismatchError(f"{kit}: {label} must be a positive number of um, not {size!r}")
    folder = models_folder(folder)
    spread = coefficient(device, folder)
    path = folder / FET_FILE
    delvto, params = _load(path, _device_model, kit)

    # Evaluate delvto at three draws of AGAUSS
    fixed = {"l": float(l_um), "w": float(w_um), "mult": 1.0, f"sw_mm_vth0_{kit}": spread, **SWITCHES}
    results = []
    for draw in DRAWS:
        scope = _Scope(kit, params, fixed, draw)
        results.append(scope.evaluate(delvto))
        if not scope.drawn:
            raise MismatchError(f"{delvto.where}: delvto of {kit} holds no AGAUSS term")
    low, middle, high = results

    # Refuse a term that is not linear in the draw, because the difference would then not be sigma
    sigma = high - middle
    if abs(sigma - (middle - low)) > LINEAR_TOLERANCE * max(abs(sigma), abs(middle - low)):
        raise MismatchError(f"{delvto.where}: delvto of {kit} is not linear in its AGAUSS term")
    if not 0 < sigma < math.inf:
        raise MismatchError(f"{delvto.where}: delvto of {kit} gives a sigma of {sigma!r} V at "
                            f"W = {w_um} um, L = {l_um} um")
    return sigma


def kit_name(device: str) -> str:
    if device not in DEVICES:
        raise MismatchError(f"unknown device {device!r}; the devices are {', '.join(DEVICES)}")
    return KIT_PREFIX + device


# Parsed files

def _load(path: Path, reader, *key):
    try:
        stamp = path.stat().st_mtime_ns
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file") from None
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None
    return reader(str(path), stamp, *key)


def _statements(path: str) -> list[Statement]:
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot be read ({error})") from None

    # Join continuation lines, which may follow comment or blank lines
    statements = []
    pieces: list[tuple[int, str]] = []
    for number, line in enumerate(lines, 1):
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not pieces:
                raise MismatchError(f"{path}, line {number}: continuation line with nothing to continue")
            pieces.append((number, text[1:]))
            continue
        if pieces:
            statements.append(_join(path, pieces))
        pieces = [(number, text)]
    if pieces:
        statements.append(_join(path, pieces))
    return statements


def _join(path: str, pieces: list[tuple[int, str]]) -> Statement:
    starts, lines, parts = [], [], []
    length = 0
    for number, text in pieces:
        starts.append(length)
        lines.append(number)
        parts.append(text)
        length += len(text) + 1
    return Statement(path, " ".join(parts), tuple(starts), tuple(lines))


def _assignments(statement: Statement) -> list[Value]:
    values = []
    text = statement.text
    position = 0
    while match := ASSIGNMENT.search(text, position):
        name, start = match.group(1).lower(), match.end()
        where = statement.where(match.start())
        if text.startswith("{", start):
            end = text.find("}", start)
            if end < 0:
                raise MismatchError(f"{where}: the value of {name} has no closing brace")
            values.append(Value(name, text[start + 1:end].strip(), True, where))
            position = end + 1
            continue
        word = WORD.match(text, start)
        if not word:
            raise MismatchError(f"{where}: {name} has no value")
        values.append(Value(name, word.group(), False, where))
        position = word.end()
    return values


@functools.lru_cache(maxsize=8)
def _global_values(path: str, stamp: int) -> dict[str, list[Value]]:
    values: dict[str, list[Value]] = {}
    for statement in _statements(path):
        if statement.text.lower().startswith(".param"):
            for value in _assignments(statement):
                values.setdefault(value.name, []).append(value)
    return values


@functools.lru_cache(maxsize=4)
def _fet_file(path: str, stamp: int) -> dict[str, list[Subckt]]:
    subckts: dict[str, list[Subckt]] = {}
    current = None
    for statement in _statements(path):
        words = statement.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise MismatchError(f"{statement.where()}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise MismatchError(f"{statement.where()}: .subckt without a name")
            current = (words[1].lower(), statement.where(), [statement])
        elif keyword == ".ends":
            if not current:
                raise MismatchError(f"{statement.where()}: .ends outside a subckt")
            name, where, body = current
            subckts.setdefault(name, []).append(Subckt(name, where, tuple(body)))
            current = None
        elif current:
            current[2].append(statement)
    if current:
        raise MismatchError(f"{path}: subckt {current[0]} ({current[1]}) has no .ends")
    return subckts


@functools.lru_cache(maxsize=16)
def _device_model(path: str, stamp: int, kit: str) -> tuple[Value, dict[str, Value]]:
    # Take the subckt named exactly as the device, because ESD and other subckts use its coefficients too
    found = _fet_file(path, stamp).get(kit, [])
    if not found:
        raise MismatchError(f"{path}: no .subckt {kit}")
    if len(found) > 1:
        raise MismatchError(f"{path}: .subckt {kit} is defined {len(found)} times")
    subckt = found[0]

    # Collect the subckt's own parameters and the delvto of its instance
    params: dict[str, Value] = {}
    delvtos = []
    for statement in subckt.statements:
        first = statement.text[0].lower()
        if statement.text.lower().startswith((".subckt", ".param")):
            params.update((value.name, value) for value in _assignments(statement))
        elif first.isalpha():
            delvtos += [value for value in _assignments(statement) if value.name == "delvto"]
    if len(delvtos) != 1:
        raise MismatchError(f"{subckt.where}: subckt {kit} holds {len(delvtos)} delvto values, not one")
    return delvtos[0], params


# Expressions

@functools.lru_cache(maxsize=256)
def _tree(value: Value) -> ast.expr:
    try:
        tree = ast.parse(value.text, mode="eval").body
    except SyntaxError:
        raise MismatchError(f"{value.where}: {value.shown} cannot be read as an expression") from None
    for node in ast.walk(tree):
        problem = _refuse(node)
        if problem:
            raise MismatchError(f"{value.where}: {value.shown} holds {problem}")
    return tree


def _refuse(node: ast.AST) -> str | None:
    if isinstance(node, ast.Constant):
        if isinstance(node.value, bool) or not isinstance(node.value, (int, float)):
            return f"the constant {node.value!r}"
    elif isinstance(node, ast.BinOp):
        if type(node.op) not in OPERATORS:
            return f"the operator {type(node.op).__name__}"
    elif isinstance(node, ast.UnaryOp):
        if not isinstance(node.op, ast.USub):
            return f"the operator {type(node.op).__name__}"
    elif isinstance(node, ast.Call):
        name = node.func.id.lower() if isinstance(node.func, ast.Name) else None
        if name not in CALLS:
            return f"the call {ast.unparse(node.func)}(), which is neither sqrt nor AGAUSS"
        if node.keywords or len(node.args) != CALLS[name] or any(isinstance(arg, ast.Starred) for arg in node.args):
            return f"{ast.unparse(node)}, which does not take {CALLS[name]} plain arguments"
    elif not isinstance(node, (ast.Name, ast.Load, ast.USub, *OPERATORS)):
        shown = ast.unparse(node) if isinstance(node, ast.expr) else type(node).__name__
        return f"{shown!r}, which is not a number, name, + - * / **, unary minus, sqrt or AGAUSS"
    return None


class _Scope:
    """Names of one subckt at one draw of AGAUSS."""

    def __init__(self, kit: str, params: dict[str, Value], fixed: dict[str, float], draw: float):
        self.kit = kit
        self.params = params
        self.fixed = fixed
        self.draw = draw
        self.drawn = False
        self.known: dict[str, float] = {}
        self.open: list[str] = []

    def evaluate(self, value: Value) -> float:
        try:
            result = self._node(_tree(value), value)
        except (ZeroDivisionError, OverflowError, ValueError) as error:
            raise MismatchError(f"{value.where}: {value.shown} cannot be evaluated ({error})") from None
        if not isinstance(result, float) or not math.isfinite(result):
            raise MismatchError(f"{value.where}: {value.shown} gives {result!r}")
        return result

    def name(self, name: str, value: Value) -> float:
        if name in self.fixed:
            return self.fixed[name]
        if name in self.known:
            return self.known[name]
        if name in self.params:
            if name in self.open:
                raise MismatchError(f"{value.where}: {' -> '.join(self.open + [name])} refers to itself")
            self.open.append(name)
            self.known[name] = self.evaluate(self.params[name])
            self.open.pop()
            return self.known[name]

        # Zero the other kit parameters, because they cancel in the difference of two draws
        if name.startswith("sw_"):
            return 0.0
        raise MismatchError(f"{value.where}: {value.name} uses {name}, which subckt {self.kit} does not define")

    def _node(self, node: ast.expr, value: Value) -> float:
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.name(node.id.lower(), value)
        if isinstance(node, ast.UnaryOp):
            return -self._node(node.operand, value)
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left, value), self._node(node.right, value)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div):
                return left / right
            result = left ** right
            if isinstance(result, complex):
                raise ValueError(f"{left!r} ** {right!r} is not real")
            return float(result)

        # Take AGAUSS(nominal, variation, sigmas) as nominal + draw * variation / sigmas
        arguments = [self._node(arg, value) for arg in node.args]
        if node.func.id.lower() == "sqrt":
            return math.sqrt(arguments[0])
        self.drawn = True
        nominal, variation, sigmas = arguments
        return nominal + self.draw * variation / sigmas
