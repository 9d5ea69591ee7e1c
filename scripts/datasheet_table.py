"""The datasheet's table of electrical characteristics, from the values.csv of a sign-off run."""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source"]

# signoff's netlist column reads "schematic" for every transistor row of a models configuration,
# also where the layout keys put the extracted cells in, so the source follows the bench. The
# whole-converter benches simulate the array, the comparator and the sampling switch extracted
SOURCES = {
    "convert": "extracted cells",
    "overrange": "extracted cells",
    "wake": "extracted cells",
    "powerdown": "extracted cells",
    "comparator": "extracted comparator",
    "bootstrap": "extracted switch",
    "sar": "schematic",
    "model": "model",
    "ctrl": "RTL in Icarus",
    "flow": "controller flow",
    "array": "extracted array",
    "rules": "drawn layout",
}
FIGURE_SOURCES = {"convert.model_err_lsb": "model against extracted cells"}

# the wake bench calibrates and converts at the common mode of calibration alone, and the
# trimmed offset moves with the input common mode, so the row states it
ROW_CONDITIONS = {"offset_trimmed": ["input common mode 0.5 V"]}


class TableError(ValueError):
    """The configuration or the values cannot give a table."""


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is no TOML file ({error})") from None


def load_config(path, root=ROOT):
    """Corners and rows of a configuration, the included specification's rows first."""
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, rows, no_corners = [], [], set()
    for part in [read_toml(root / name) for name in includes] + [config]:
        corners += part.get("corner", [])
        rows += [dict(spec) for spec in part.get("spec", [])]
        no_corners |= {bench["name"] for bench in part.get("bench", []) if "no_corners" in bench}
    if not corners:
        raise TableError(f"{path} and its includes name no corner")
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {row['name']} comes from bench {bench}, whose source is not known")
        row["source"] = FIGURE_SOURCES.get(row["figure"], SOURCES[bench])
        row["no_corners"] = bench in no_corners
    return corners, rows


def row_corners(row, corners):
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise TableError(f"row {row['name']} has samples and no corners, and there is no one typical corner")
        return typical
    return [corner["name"] for corner in corners]


def parse_where(where, corner_names):
    """Corner, conditions and sample number of a place such as 'ff temp=85' or 'tt sample 2'."""
    tokens = where.split()
    if not tokens or tokens[0] not in corner_names:
        raise TableError(f"'{where}' names no corner of the configuration")
    conditions, sample, index = [], None, 1
    while index < len(tokens):
        if tokens[index] == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
        elif "=" in tokens[index]:
            conditions.append(tokens[index])
            index += 1
        else:
            raise TableError(f"'{where}' is no corner, condition and sample")
    return tokens[0], tuple(conditions), sample


def read_values(path):
    """{row: [(where, value, unit)]} of a values.csv; a row with an empty value has no entry."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} has no header {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}, line {number}: {len(line)} fields, not {len(HEADER)}")
        row, where, text_value, unit, _ = line
        if not text_value.strip():
            continue
        try:
            value = float(text_value)
        except ValueError:
            raise TableError(f"{path}, line {number}: '{text_value}' is no number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: the value is not finite")
        values.setdefault(row, []).append((where, value, unit))
    return values


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    else:
        text = "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def condition_text(row, corner, conditions, found):
    samples = row.get("samples")
    if row["no_corners"]:
        return "no process corner"
    parts = [corner, *conditions, *ROW_CONDITIONS.get(row["name"], [])]
    if samples is None:
        parts.append("no mismatch")
    elif found in (0, samples):
        parts.append(f"{samples} mismatch samples")
    else:
        parts.append(f"{found} of {samples} mismatch samples")
    return ", ".join(parts)


def row_lines(row, corners, entries):
    """Table lines of one row, one for each corner and condition, from its (where, value, unit) entries."""
    names = [corner["name"] for corner in corners]
    samples = row.get("samples")
    unit = row.get("unit", "")
    grouped = {}
    for where, value, found_unit in entries:
        if found_unit != unit:
            raise TableError(f"row {row['name']} at {where} is in '{found_unit}', not '{unit}'")
        corner, conditions, sample = parse_where(where, names)
        if (sample is None) != (samples is None):
            raise TableError(f"row {row['name']} at {where} does not match the row's mismatch samples")
        grouped.setdefault((corner, conditions), []).append((sample, value))

    wanted = row_corners(row, corners)
    for corner, _ in grouped:
        if corner not in wanted:
            raise TableError(f"row {row['name']} has a value at {corner}, which is not one of its corners")
    at = tuple(f"{name}={value}" for name, value in row.get("at", {}).items())
    lines = []
    for corner in wanted:
        keys = [key for key in grouped if key[0] == corner] or [(corner, at)]
        for key in keys:
            measured = grouped.get(key, [])
            numbers = sorted(sample for sample, _ in measured if sample is not None)
            if len(set(numbers)) != len(numbers) or (samples is None and len(measured) > 1):
                raise TableError(f"row {row['name']} has more than one value for one run at {corner}")
            if samples is not None and len(measured) > samples:
                raise TableError(f"row {row['name']} has {len(measured)} values at {corner}, for {samples} samples")
            values = [value for _, value in measured]
            if not values:
                low, typical, high = "", "not measured", ""
            elif samples is None:
                low, typical, high = "", number(values[0]), ""
            else:
                low, typical, high = number(min(values)), number(statistics.median(values)), number(max(values))
            lines.append([row["name"], condition_text(row, corner, key[1], len(values)), low, typical, high,
                          limit_text(row), unit, row["source"]])
    return lines


def table_lines(config_path, values_path, root=ROOT):
    corners, rows = load_config(config_path, root)
    values = read_values(values_path)
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"{values_path} holds row {unknown[0]}, which {config_path} does not have")
    lines = []
    for row in rows:
        lines += row_lines(row, corners, values.get(row["name"], []))
    return lines


def render(lines, run):
    text = [f".. generated by scripts/datasheet_table.py from the values.csv of the {run}", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 20 22 8 8 8 14 7 13", ""]
    for line in [COLUMNS] + lines:
        for index, cell in enumerate(line):
            lead = "   * -" if index == 0 else "     -"
            text.append(f"{lead} {cell}".rstrip())
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help='the run that wrote the values, as "CI run of commit 210936e"')
    parser.add_argument("--table", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    if not arguments.run.strip():
        parser.error("--run must name the run")
    try:
        lines = []
        for config_path, values_path in arguments.table:
            lines += table_lines(config_path, values_path)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    arguments.out.write_text(render(lines, arguments.run.strip()))


if __name__ == "__main__":
    main()
