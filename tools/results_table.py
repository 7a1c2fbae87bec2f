#!/usr/bin/env python3
"""The results table of one sign-off run, written between markers into README.md and doc/datasheet.md."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table: begin, written by tools/results_table.py -->"
END = "<!-- results table: end -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<number>[1-9]\d*)$")


class TableError(RuntimeError):
    pass


# configuration
def read_config(path, seen=None):
    """Corners and rows of a signoff configuration, following its includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None

    corners, rows = [], []
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            # signoff reads every path from the project's root
            included = read_config(ROOT / name, seen)
            corners += included[0]
            rows += included[1]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def expected_places(row, corners):
    """The 'where' entries that signoff writes for a row: its corners, or its samples at them."""
    names = [corner["name"] for corner in corners]
    if "at" in row:
        raise TableError(f"row {row['name']}: at= points are not read here")
    chosen = row.get("corners")
    if chosen is None:
        # samples without corners run at the typical corner alone
        if row.get("samples"):
            typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
            if not typical:
                raise TableError(f"row {row['name']}: samples but no typical corner")
            chosen = typical[:1]
        else:
            chosen = names
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise TableError(f"row {row['name']}: unknown corners {unknown}")
    if row.get("samples"):
        return [f"{corner} sample {number}" for corner in chosen for number in range(1, row["samples"] + 1)]
    return list(chosen)


# values
def read_values(path):
    """{row: {where: (text, value, unit, netlist)}} from signoff's values.csv, refusing anything it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the header is {lines[0] if lines else 'missing'}, not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}: {fields}")
        name, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: the value of {name} at {where} is {text!r}") from None
        if not name or not where or not netlist or not math.isfinite(value):
            raise TableError(f"{path}:{number}: cannot read {fields}")
        places = values.setdefault(name, {})
        if where in places:
            raise TableError(f"{path}:{number}: {name} at {where} twice")
        places[where] = (text, value, unit, netlist)
    return values


# table
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    text = " and ".join(parts) if parts else "reported"
    return text + " (stretch)" if row.get("stretch") and parts else text


def worst(row, figures):
    """The worst figure as its limit reads it, or the range of a reported row."""
    if "max" in row and "min" not in row:
        return max(figures, key=lambda figure: figure[1])[0]
    if "min" in row and "max" not in row:
        return min(figures, key=lambda figure: figure[1])[0]
    if "min" in row:
        return max(figures, key=lambda figure: max(row["min"] - figure[1], figure[1] - row["max"]))[0]
    low = min(figures, key=lambda figure: figure[1])[0]
    high = max(figures, key=lambda figure: figure[1])[0]
    return low if low == high else f"{low} to {high}"


def table(config, values, commit, command, source="build/signoff/dervish/spec/values.csv"):
    corners, rows = read_config(config)
    corner_names = [corner["name"] for corner in corners]
    if not rows:
        raise TableError(f"{config}: no rows")
    known = {row["name"] for row in rows}
    unexpected = sorted(set(values) - known)
    if unexpected:
        raise TableError(f"rows not in {config}: {unexpected}")

    lines = [
        BEGIN,
        "",
        f"From `{command}` on commit {commit} ({source}), every row of "
        f"{config} with its figure at each corner and mismatch sample.",
        "",
        "| row | figure | netlist | limit | unit | worst | " + " | ".join(corner_names) + " | samples |",
        "|---|---|---|---|---|---|" + "---|" * len(corner_names) + "---|",
    ]
    for row in rows:
        name = row["name"]
        places = expected_places(row, corners)
        found = values.get(name)
        if found is None:
            raise TableError(f"row {name} is not in the values file")
        missing = [place for place in places if place not in found]
        extra = [place for place in found if place not in places]
        if missing or extra:
            raise TableError(f"row {name}: missing {missing}, unexpected {extra}")
        units = {figure[2] for figure in found.values()}
        if units != {row.get("unit", "")}:
            raise TableError(f"row {name}: unit {sorted(units)} in the values file, {row.get('unit', '')!r} in the row")

        netlists = ", ".join(sorted({figure[3] for figure in found.values()}))
        cells = [name, row["figure"], netlists, limit_text(row), row.get("unit", ""), worst(row, list(found.values()))]
        sampled = bool(row.get("samples"))
        for corner in corner_names:
            cells.append("" if sampled or corner not in found else found[corner][0])
        if sampled:
            groups = []
            for corner in corner_names:
                texts = [found[place][0] for place in places if SAMPLE.match(place).group("corner") == corner]
                if texts:
                    groups.append(f"{corner}: " + ", ".join(texts))
            cells.append("; ".join(groups))
        else:
            cells.append("")
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", END]
    return "\n".join(lines)


def replace_between_markers(text, block, what):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{what}: needs exactly one of each marker, {BEGIN!r} and {END!r}")
    start, stop = text.index(BEGIN), text.index(END)
    if stop < start:
        raise TableError(f"{what}: the end marker comes before the begin marker")
    return text[:start] + block + text[stop + len(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("documents", nargs="*", help="files whose marked table is replaced")
    parser.add_argument("--config", default="signoff/dervish.toml")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--command", required=True, help="the command that made the run")
    arguments = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
            raise TableError(f"commit {arguments.commit!r} is not a hexadecimal hash")
        block = table(arguments.config, read_values(arguments.values), arguments.commit, arguments.command,
                      arguments.values)
        updated = {}
        for document in arguments.documents:
            path = Path(document)
            if not path.is_file():
                raise TableError(f"{path}: no such file")
            updated[path] = replace_between_markers(path.read_text(), block, str(path))
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1

    # nothing is written unless every document could take the table
    for path, text in updated.items():
        path.write_text(text)
    if not arguments.documents:
        print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
