# ---------------------------------------------------------------------------
# results.py : result tables from a sign-off run's values
# ---------------------------------------------------------------------------
import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]

# what each bench simulates, for a value that the run marks as schematic
SCHEMATIC_SOURCE = {
    "osc":     "schematic",
    "pfdcp":   "schematic",
    "divider": "schematic, extracted presc45",
    "loop":    "schematic, extracted presc45",
    "cycles":  "schematic, extracted presc45",
    "settle":  "schematic, behavioural oscillator and dividers",
    "model":   "model fitted to schematic, extracted presc45",
    "noise":   "estimate from schematic",
    "startup": "schematic, extracted presc45",
    "wake":    "schematic, behavioural oscillator and divider",
}
ROW_SOURCE = {
    "model_agreement": "model against schematic, extracted presc45",
}
# the state a row's bench starts from, where the chip can be elsewhere
ROW_CONDITION = {
    "standby_current": "counter latch nodes near a rail; higher after a power-up at -40 C",
}
CONFIGURED_SOURCE = {
    "logic": "RTL (Verilator, Icarus)",
    "flow":  "OpenROAD, sky130hd",
}


class ResultsError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    about: str

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Value:
    where: str
    value: float
    netlist: str


# ================================================================ inputs
def read_rows(path):
    """Rows of a limits file, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    rows = []
    for spec in data.get("spec", []):
        try:
            rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"),
                            spec.get("max"), bool(spec.get("stretch", False)), spec.get("about", "")))
        except KeyError as missing:
            raise ResultsError(f"{path}: a spec row has no {missing.args[0]}") from None
    if not rows:
        raise ResultsError(f"{path}: no spec rows")
    return rows


def read_values(path):
    """Values of every row in a run's values.csv, keyed by row name."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ResultsError(f"{path}, line {number}: {len(line)} fields")
        row, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}, line {number}: value {text!r} is not finite")
        values.setdefault(row, []).append(Value(where, value, netlist))
    return values


def read_pending(path):
    """Keys of the open rows, NAME:spec:ROW reduced to ROW."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            parts = line.split()[0].split(":")
            if len(parts) == 3 and parts[1] == "spec":
                keys.add(parts[2])
    return keys


# ================================================================ worst value
def shortfall(row, value):
    """How far a value lies beyond the row's bounds; negative inside them."""
    beyond = []
    if row.low is not None:
        beyond.append(row.low - value)
    if row.high is not None:
        beyond.append(value - row.high)
    return max(beyond)


def worst(row, values):
    """The value that lies farthest beyond, or nearest to, the row's bounds."""
    if not values:
        raise ResultsError(f"{row.name}: no values")
    if row.low is None and row.high is None:
        raise ResultsError(f"{row.name}: no bound, so no worst value")
    return max(values, key=lambda item: shortfall(row, item.value))


def where_text(where, bench, netlist="schematic"):
    """'ff temp=-40' as 'ff, -40 C'; a bench with no corner as 'no corner'."""
    if bench in CONFIGURED_SOURCE:
        return "no corner"
    match = re.fullmatch(r"(\w+)(?: temp=(-?[\d.]+)| sample (\d+))?", where)
    if not match and netlist == "layout":
        return where
    if not match:
        raise ResultsError(f"where {where!r} is not a corner")
    name, temp, sample = match.groups()
    if temp is not None:
        return f"{name}, {float(temp):g} C"
    if sample is not None:
        return f"{name}, sample {sample}"
    return name


def source(row, value):
    if row.name in ROW_SOURCE:
        return ROW_SOURCE[row.name]
    if value.netlist == "layout":
        return "extracted"
    table = SCHEMATIC_SOURCE if value.netlist == "schematic" else CONFIGURED_SOURCE
    if value.netlist not in ("schematic", "configured") or row.bench not in table:
        raise ResultsError(f"{row.name}: no source for bench {row.bench} on a {value.netlist} netlist")
    return table[row.bench]


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        if row.low == row.high:
            return f"{number(row.low)}{unit}"
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    if row.high is not None:
        return f"at most {number(row.high)}{unit}"
    return "none"


def entry(row, values, pending):
    """One table line: row, value, where, limit, status, source, bench."""
    unit = f" {row.unit}" if row.unit else ""
    line = {"row": row.name + (" (stretch)" if row.stretch else ""), "limit": limit_text(row),
            "bench": row.bench}
    if not values:
        status = "open" if row.name in pending else "not measured"
        line.update(value="not measured", where="", source="",
                    status=status + (" (stretch)" if row.stretch else ""))
        return line
    if row.low is None and row.high is None:
        least = min(values, key=lambda item: item.value)
        greatest = max(values, key=lambda item: item.value)
        span = number(least.value) if len(values) == 1 else f"{number(least.value)} to {number(greatest.value)}"
        where = where_text(least.where, row.bench, least.netlist)
        line.update(value=span + unit, where=where if len(values) == 1 else f"least at {where}",
                    source=source(row, least), status="measured")
        return line
    chosen = worst(row, values)
    met = shortfall(row, chosen.value) <= 0
    if met:
        status = "met"
    elif row.stretch:
        status = "missed (stretch)"
    else:
        status = "not met, open" if row.name in pending else "not met"
    where = places(row, values, chosen)
    if row.name in ROW_CONDITION:
        where += f" ({ROW_CONDITION[row.name]})"
    line.update(value=f"{number(chosen.value)}{unit}", where=where,
                source=source(row, chosen), status=status)
    return line


def places(row, values, chosen):
    """Where the worst value occurs: every place, or each place that shares it."""
    tied = [item for item in values if item.value == chosen.value]
    if len(values) > 1 and len(tied) == len(values):
        return "no corner" if row.bench in CONFIGURED_SOURCE else "every corner"
    named = []
    for item in tied:
        text = where_text(item.where, row.bench, item.netlist)
        if text not in named:
            named.append(text)
    return " and ".join(named)


def entries(rows, values, pending):
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise ResultsError("values of rows that no limits file holds: " + ", ".join(unknown))
    return [entry(row, values.get(row.name, []), pending) for row in rows]


# ================================================================ tables
COLUMNS = (("row", "Row"), ("value", "Worst value"), ("where", "Where"), ("limit", "Limit"),
           ("status", "Status"), ("source", "Source"), ("bench", "Bench"))


def markdown(lines):
    text = ["| " + " | ".join(title for _, title in COLUMNS) + " |",
            "|" + "---|" * len(COLUMNS)]
    text += ["| " + " | ".join(line[key] for key, _ in COLUMNS) + " |" for line in lines]
    return "\n".join(text) + "\n"


def restructured(lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [[title for _, title in COLUMNS]] + [[line[key] for key, _ in COLUMNS] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def replace_between(text, begin, end, body):
    """Text with what lies between the two marker lines replaced by body."""
    start, stop = text.find(begin), text.find(end)
    if start < 0 or stop < start:
        raise ResultsError(f"markers {begin!r} and {end!r} are not in order in the file")
    return text[:start + len(begin)] + "\n" + body + text[stop:]
