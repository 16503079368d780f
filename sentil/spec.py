import csv
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SpecError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @classmethod
    def from_table(cls, table):
        name = table.get("name")
        figure = table.get("figure")
        if not name or not figure or "." not in figure:
            raise SpecError(f"spec row {table!r} has no name or no BENCH.NAME figure")
        bounds = {}
        for key in ("min", "max"):
            if key in table:
                value = table[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SpecError(f"row {name}: {key} = {value!r} is not a number")
                bounds[key] = float(value)
        if not bounds:
            raise SpecError(f"row {name} has neither min nor max")
        if "min" in bounds and "max" in bounds and bounds["min"] > bounds["max"]:
            raise SpecError(f"row {name}: min {bounds['min']:g} lies above max {bounds['max']:g}")
        at = {key: [float(item) for item in (value if isinstance(value, list) else [value])]
              for key, value in table.get("at", {}).items()}
        return cls(name=name, figure=figure, unit=table.get("unit", ""), stretch=bool(table.get("stretch", False)),
                   at=at, **bounds)


def load_config(path, root):
    """A signoff configuration with its includes added up: corners, benches and rows."""
    root = Path(root)
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    seen = set()

    def take(relative):
        file = (root / relative).resolve()
        if file in seen:
            raise SpecError(f"{relative} is included twice")
        seen.add(file)
        try:
            with open(file, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SpecError(f"cannot read {relative}: {error}") from error
        includes = table.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            take(included)
        for key in merged:
            merged[key].extend(table.get(key, []))

    take(path)
    merged["rows"] = [Row.from_table(table) for table in merged["spec"]]
    return merged


def row_named(config, name):
    found = [row for row in config["rows"] if row.name == name]
    if len(found) != 1:
        raise SpecError(f"{len(found)} rows named {name}, expected one")
    return found[0]


def judge(value, row):
    """'met' or 'missed' for a figure against its row's limits."""
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"row {row.name}: {value!r} is no figure")
    if row.min is None and row.max is None:
        raise SpecError(f"row {row.name} has neither min nor max")
    low = row.min is None or value >= row.min
    high = row.max is None or value <= row.max
    return "met" if low and high else "missed"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.max is not None:
        return f"at most {row.max:g}{unit}"
    return f"at least {row.min:g}{unit}"


def parse_where(text):
    """Corner and parameters of a values.csv 'where': 'tt temp=70.0 tramp=1e-05', 'tt sample 3'.

    A mismatch sample comes back as the parameter sample.
    """
    words = text.split()
    if not words or "=" in words[0]:
        raise SpecError(f"where {text!r} names no corner")
    params = {}
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            key, value = word, next(rest, "")
        else:
            key, _, value = word.partition("=")
        try:
            params[key] = float(value)
        except ValueError as error:
            raise SpecError(f"where {text!r} has a parameter that is no number: {word!r}") from error
    return words[0], params


def read_values(path):
    """Entries of a spec/values.csv as dicts, each value a finite float."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise SpecError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise SpecError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    entries = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise SpecError(f"{path}:{number} has {len(line)} fields, expected {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, line))
        try:
            value = float(entry["value"])
        except ValueError as error:
            raise SpecError(f"{path}:{number} holds a value that is no number: {entry['value']!r}") from error
        if not math.isfinite(value):
            raise SpecError(f"{path}:{number} holds a value that is not finite")
        entry["value"] = value
        entry["corner"], entry["params"] = parse_where(entry["where"])
        entries.append(entry)
    return entries


def printed_values(text):
    """Every 'name = number' line of a run log, as {name: [values in order]}."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return found


def same_point(wanted, params):
    return all(key in params and math.isclose(value, params[key], rel_tol=1e-9, abs_tol=1e-15)
               for key, value in wanted.items())


def expected_points(config, bench, at, per_run=1):
    """(row, point, count) for each figure of a bench run at the given parameters.

    Of the rows of one figure, those whose own 'at' covers the run's parameters
    apply; where none does, they all apply. Parameters a row sweeps and the run
    leaves open give a point each.
    """
    rows = [row for row in config["rows"] if row.bench == bench]
    figures = {}
    for row in rows:
        figures.setdefault(row.figure, []).append(row)

    expected = []
    for figure_rows in figures.values():
        fitting = [row for row in figure_rows
                   if all(key not in row.at or any(math.isclose(value, item, rel_tol=1e-9) for item in row.at[key])
                          for key, value in at.items())]
        for row in fitting or figure_rows:
            open_keys = [key for key in row.at if key not in at]
            for combination in itertools.product(*(row.at[key] for key in open_keys)):
                point = dict(at)
                point.update(zip(open_keys, combination))
                expected.append((row, point, per_run))
    return expected
