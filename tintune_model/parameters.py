"""Parameter files of the model: one 'name = value' line for each parameter, in SI units."""

import math
import re
from pathlib import Path

# name, unit, scale and unit as printed
PARAMETERS = (
    ("i_off", "A", 1e6, "ua"),
    ("g_r3", "A/V", 1e6, "us"),
    ("v_r3", "V", 1.0, "v"),
    ("s_r3", "V", 1e3, "mv"),
    ("i_r3_max", "A", 1e6, "ua"),
    ("c_r3", "A", 1e6, "ua"),
    ("g_r1", "A/V", 1e6, "us"),
    ("v_r1", "V", 1.0, "v"),
    ("s_r1", "V", 1e3, "mv"),
    ("i_r1_max", "A", 1e6, "ua"),
    ("c_r1", "A", 1e6, "ua"),
    ("f_unit", "Hz", 1e-6, "mhz"),
    ("alpha", "", 1.0, ""),
    ("i_sat", "A", 1e6, "ua"),
    ("tau_wake", "s", 1e9, "ns"),
    ("i_q", "A", 1e6, "ua"),
    ("k_ctl", "", 1.0, ""),
    ("c_sw", "F", 1e15, "ff"),
    ("c_vin", "F", 1e15, "ff"),
)
NAMES = tuple(name for name, *_ in PARAMETERS)
MODEL = "tintune"
FILE = "tintune.params"
SOURCE = Path(__file__).resolve().parent.parent / "model" / "tintune.va"
# a declaration such as 'parameter real alpha = 0.93 from (0:2];'
DECLARATION = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*[^;]*?(?:\s+from\s*([\[(])\s*([^:\s]+)\s*:\s*([^\])\s]+)\s*([\])]))?\s*;",
                         re.MULTILINE)
# first line of a fitted file: '# fitted at CORNER, SUPPLY V'
FITTED = re.compile(r"#\s*fitted at (\S+), (\d+(?:\.\d*)?) V")


class ParameterError(Exception):
    pass


class Range:
    def __init__(self, low, high, low_open, high_open):
        self.low, self.high = low, high
        self.low_open, self.high_open = low_open, high_open

    def holds(self, value):
        above = value > self.low if self.low_open else value >= self.low
        below = value < self.high if self.high_open else value <= self.high
        return above and below

    def __str__(self):
        return f"{'(' if self.low_open else '['}{self.low:g}:{self.high:g}{')' if self.high_open else ']'}"


def declared_ranges(source=SOURCE):
    """The range that the Verilog-A model declares for each parameter, (-inf:inf) where it gives none."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ParameterError(f"{source}: cannot be read ({error.strerror})") from None
    ranges = {}
    for match in DECLARATION.finditer(text):
        name, opening, low, high, closing = match.groups()
        if opening is None:
            ranges[name] = Range(-math.inf, math.inf, True, True)
            continue
        try:
            bounds = [float(low), float(high)]
        except ValueError:
            raise ParameterError(f"{source}: the range of '{name}' is not read as two numbers") from None
        ranges[name] = Range(*bounds, opening == "(", closing == ")")
    undeclared = [name for name in NAMES if name not in ranges]
    if undeclared:
        raise ParameterError(f"{source}: declares no parameter {', '.join(undeclared)}")
    return ranges


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise ParameterError(f"{path}:{number}: expected 'name = value', got '{line}'")
        if name not in NAMES:
            raise ParameterError(f"{path}:{number}: unknown parameter '{name}'")
        if name in values:
            raise ParameterError(f"{path}:{number}: '{name}' is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: '{name}' is not a number: '{value}'") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: '{name}' is {value}")
        values[name] = number_value

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")

    # ranges of the model, which would refuse the value or run with a meaningless one
    ranges = declared_ranges()
    for name, value in values.items():
        if not ranges[name].holds(value):
            raise ParameterError(f"{path}: '{name}' is {value:g}, outside the range {ranges[name]} "
                                 f"that {SOURCE.name} declares")
    return values


def fitted_line(corner, vdd):
    """The comment that names the corner and supply of a fit, as the first line of its file."""
    return f"fitted at {corner}, {vdd:g} V"


def read_fitted(path, corner, vdd):
    """Parameters fitted at one corner, and their first line, which must name that corner and supply.

    A file fitted at another corner or supply is refused, so that a wrong folder cannot pass.
    """
    path = Path(path)
    values = read(path)
    first = path.read_text().splitlines()[0].strip()
    match = FITTED.fullmatch(first)
    if not match:
        raise ParameterError(f"{path}: the first line is '{first}', not '# fitted at CORNER, SUPPLY V'")
    if match[1] != corner or abs(float(match[2]) - vdd) > 1e-6:
        raise ParameterError(f"{path}: the file was fitted at {match[1]}, {match[2]} V, not at {corner}, "
                             f"{vdd:g} V (its folder stands for {corner})")
    return values, first


def write(path, values, comment=()):
    # Six digits, because the clipped paths' fits agree only to about eight between OpenBLAS kernels,
    # and the same DC run must give the same file on every machine.
    lines = [f"# {line}" for line in comment]
    for name, unit, *_ in PARAMETERS:
        lines.append(f"{name} = {values[name]:.6g}" + (f"  # {unit}" if unit else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def model_card(values, name="tintune_fit"):
    fields = " ".join(f"{key}={values[key]:.9g}" for key in NAMES)
    return f".model {name} {MODEL} {fields}\n"


def figures(values):
    """The parameters as printed figures, each in a unit with its prefix."""
    for name, _, scale, unit in PARAMETERS:
        yield (f"{name}_{unit}" if unit else name), values[name] * scale
