import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    locked: bool


@dataclass
class Value:
    corner: str
    point: dict
    value: float


def _load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def read_rows(config, root=None, locked=False):
    config = Path(config)
    root = config.parent.parent if root is None else root
    data = _load_toml(config)

    # included files are the specification's, their rows come first
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(root / name, root, locked=True)

    for entry in data.get("spec", []):
        if "name" not in entry:
            raise ResultsError(f"{config}: a [[spec]] row has no name")
        rows.append(Row(name=entry["name"], about=entry.get("about", ""), unit=entry.get("unit", ""),
                        low=entry.get("min"), high=entry.get("max"), locked=locked))
    return rows


def parse_where(text):
    fields = text.split()
    if not fields:
        raise ResultsError("an empty place")
    point = {}
    rest = fields[1:]
    while rest:
        field = rest.pop(0)
        if field == "sample" and rest and rest[0].isdigit():
            point["sample"] = rest.pop(0)
            continue
        name, equals, setting = field.partition("=")
        if not equals or not name or not setting:
            raise ResultsError(f"{text!r} is not a corner and name=value settings")
        point[name] = setting
    return fields[0], point


def _read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from None


def read_values(path):
    reader = csv.reader(_read_lines(path))
    header = next(reader, None)
    if header != VALUE_FIELDS:
        raise ResultsError(f"{path}: the header is {header}, not {VALUE_FIELDS}")

    values = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUE_FIELDS):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, not {len(VALUE_FIELDS)}")
        name, where, printed = fields[:3]
        try:
            value = float(printed)
        except ValueError:
            raise ResultsError(f"{path}:{number}: {name} is not a number ({printed!r})") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: {name} is {printed}")
        try:
            corner, point = parse_where(where)
        except ResultsError as error:
            raise ResultsError(f"{path}:{number}: {error}") from None
        values.setdefault(name, []).append(Value(corner, point, value))
    if not values:
        raise ResultsError(f"{path}: holds no value")
    return values


def read_status(path):
    lines = _read_lines(path)

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise ResultsError(f"{path}: the header is not {TABLE_HEADER}")
    status = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise ResultsError(f"{path}:{number}: {len(fields)} cells, not {len(TABLE_HEADER)}")
        status[fields[0]] = fields[-1]
    return status


def worst(row, values):
    if row.high is not None and row.low is not None:
        return max(values, key=lambda value: max(value - row.high, row.low - value))
    if row.high is not None:
        return max(values)
    if row.low is not None:
        return min(values)
    return None


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.high is not None:
        return f"at most {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    return "none"


def cell_text(row, values):
    ranges = sorted({value.point.get("fs_mhz", "") for value in values}, key=lambda text: float(text or 0))
    parts = []
    for fs in ranges:
        chosen = [value.value for value in values if value.point.get("fs_mhz", "") == fs]
        picked = worst(row, chosen)
        if picked is None:
            low, high = min(chosen), max(chosen)
            parts.append(number(low) if low == high else f"{number(low)} to {number(high)}")
        else:
            parts.append(number(picked))
    text = " / ".join(parts)
    if len(ranges) == 1 and ranges[0]:
        text += f" (at {ranges[0]} MS/s)"
    return text


def settings_text(values):
    settings = sorted({f"{name} = {setting}" for value in values
                       for name, setting in value.point.items() if name not in ("fs_mhz", "sample")})
    return ", ".join(settings)


def verdict(text):
    for phrase in (" on the schematic", " after extraction"):
        text = text.replace(phrase, "")
    return text


def table(rows, values, status):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - status"]
    for row in rows:
        found = values.get(row.name, [])
        name = row.name
        if settings_text(found):
            name += f" ({settings_text(found)})"
        lines += [f"   * - {name}", f"     - {limit_text(row)}"]
        for corner in CORNERS:
            here = [value for value in found if value.corner == corner]
            lines.append(f"     - {cell_text(row, here)}" if here else "     -")
        if not found:
            lines.append("     - not in this run")
        elif row.about in status:
            lines.append(f"     - {verdict(status[row.about])}")
        elif row.name in status:
            lines.append(f"     - {verdict(status[row.name])}")
        else:
            raise ResultsError(f"{row.name}: the run's table.md has no row {row.about or row.name!r}")
    return lines


def extracted_text(config):
    data = _load_toml(config)
    cells = [entry["name"] for entry in data.get("cell", []) if entry.get("parasitics") and "name" in entry]
    library = data.get("library", {})
    if not cells and library.get("layout"):
        cells = list(library.get("cells", []))
    if not cells:
        return " Every block is simulated from its schematic."
    return (f" The drawn {', '.join(cells)} is simulated from its extraction, the other blocks from "
            f"their schematics.")


def page(config, spec, run, title, only=None, note=""):
    rows = read_rows(config)
    if only:
        missing = sorted(set(only) - {row.name for row in rows})
        if missing:
            raise ResultsError(f"{config}: has no rows {missing}")
        rows = [row for row in rows if row.name in only]
    values = read_values(Path(spec) / "values.csv")
    status = read_status(Path(spec) / "table.md")
    known = {row.name for row in read_rows(config)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ResultsError(f"{spec}: rows {unknown} are not in {config}")

    lines = [title, "=" * len(title), "",
             f"Generated by ``python -m dontdroop.results`` (``make results``) from values.csv and table.md "
             f"of {run}. Each cell is the worst value at that corner, 13.5 MS/s / 27 MS/s where the row "
             f"runs in both ranges, at the settings named beside the row, and over the mismatch samples "
             f"where the row has any.{extracted_text(config)}", ""]
    if note:
        lines += [note, ""]
    locked = [row for row in rows if row.locked]
    own = [row for row in rows if not row.locked]
    if locked:
        lines += ["Rows of the specification", "-" * 25, ""] + table(locked, values, status) + [""]
    if own:
        lines += ["Rows of the project's own", "-" * 25, ""] + table(own, values, status) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="results page of one signoff run")
    parser.add_argument("config", help="the configuration that the run used")
    parser.add_argument("spec", help="the run's spec folder, holding values.csv and table.md")
    parser.add_argument("--run", required=True, help="what was run, for the page's first lines")
    parser.add_argument("--title", default="Results")
    parser.add_argument("--rows", help="only these rows, with commas between them")
    parser.add_argument("--note", default="", help="a paragraph after the first, on how rows were measured")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        only = arguments.rows.split(",") if arguments.rows else None
        text = page(arguments.config, arguments.spec, arguments.run, arguments.title, only, arguments.note)
    except ResultsError as error:
        raise SystemExit(f"error: {error}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
