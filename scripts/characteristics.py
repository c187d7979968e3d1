"""GLOV characteristics table for the datasheet from the records of one signoff run."""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/glov.toml")
COLUMNS = ["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Netlist", "Status"]
WIDTHS = [12, 34, 8, 10, 8, 9, 6, 9, 12]
# Benches that run at the default codes only, whose figure moves with the codes
DEFAULT_CODES = {"line"}
WHERE = re.compile(r"^(?P<corner>[^\s,]+)(?: temp=(?P<temp>-?[0-9.]+))?(?: sample (?P<sample>[0-9]+))?$")


def fail(message):
    raise SystemExit(f"characteristics: {message}")


# Configuration
def load_config(path):
    if not path.is_file():
        fail(f"missing {path}")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    specs, corners = [], []
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        included_specs, included_corners = load_config(Path(name))
        specs += included_specs
        corners += included_corners
    return specs + config.get("spec", []), corners + [entry["name"] for entry in config.get("corner", [])]


# Run records
def read_values(spec_folder):
    path = spec_folder / "values.csv"
    if not path.is_file():
        fail(f"missing {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if rows and set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        fail(f"{path} does not have the columns row, where, value, unit, netlist")
    values = {}
    for entry in rows:
        try:
            number = float(entry["value"])
        except ValueError:
            fail(f"{path}: '{entry['value']}' of row {entry['row']} is not a number")
        values.setdefault(entry["row"], []).append((entry["where"], number, entry["netlist"]))
    return values


def read_table(spec_folder):
    path = spec_folder / "table.md"
    if not path.is_file():
        fail(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        fail(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        fail(f"{path} has the columns {', '.join(header)}, which this script does not know")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            fail(f"{path}: cannot read the line '{line}'")
        rows.append(dict(zip(header, cells)))
    return rows


def match_statuses(specs, values, table):
    """Table rows follow the configuration's order, and two rows can share an about text."""
    statuses = {}
    position = 0
    for spec in specs:
        for index in range(position, len(table)):
            row = table[index]
            if row["Row"] != spec["about"]:
                continue
            places = {where for where, _, _ in values.get(spec["name"], [])}
            if (row["Where"] in places) if places else not row["Worst"]:
                statuses[spec["name"]] = row["Status"]
                position = index + 1
                break
    return statuses


# Cells
def number(value):
    return f"{value:.5g}"


def condition(spec, all_corners):
    corners = spec.get("corners") or (["tt"] if spec.get("samples") else all_corners)
    parts = [", ".join(corners)]
    temps = spec.get("at", {}).get("temp")
    if temps:
        parts.append("at " + " and ".join(f"{temp:g}" for temp in temps) + " C")
    if spec["figure"].split(".")[0] in DEFAULT_CODES:
        parts.append("codes 16/16")
    if spec.get("samples"):
        parts.append(f"{spec['samples']} mismatch samples")
    if spec.get("statistic"):
        parts.append(f"{spec['statistic']} over the samples")
    return f"{spec['about'][0].upper()}{spec['about'][1:]}.", ", ".join(parts)


def typical(entries):
    found = []
    for where, value, _ in entries:
        match = WHERE.match(where)
        if match and match.group("corner") == "tt" and match.group("sample") is None:
            found.append((match.group("temp"), value))
    if len(found) == 1 and found[0][0] is None:
        return number(found[0][1])
    return ", ".join(number(value) + ("" if temp is None else f" at {float(temp):g} C") for temp, value in found)


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def run_label(folder, name=None):
    report = folder / "report.json"
    if report.is_file():
        verdict = json.loads(report.read_text()).get("verdict", "unknown")
        return f"{name or 'the signoff run in ' + str(folder)} (verdict {verdict})"
    return f"the design run in {folder} (signoff sim, not a sign-off)"


# Table
def rst_cell(text, first):
    lines = text.split("\n")
    lead = "   * - " if first else "     - "
    out = [(lead + lines[0]).rstrip()]
    for line in lines[1:]:
        out += ["", "       " + line]
    return out


def write(path, folder, specs, corners, values, statuses, name=None):
    lines = [f".. Generated by scripts/characteristics.py from {run_label(folder, name)}. Edit the script, not this file.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in WIDTHS),
             ""]
    lines += [line for index, name in enumerate(COLUMNS) for line in rst_cell(name, index == 0)]
    for spec in specs:
        entries = values.get(spec["name"], [])
        numbers = [value for _, value, _ in entries]
        netlists = ", ".join(sorted({netlist for _, _, netlist in entries if netlist}))
        about, where = condition(spec, corners)
        cells = [spec["name"], f"{about}\n{where}",
                 number(min(numbers)) if numbers else "",
                 typical(entries),
                 number(max(numbers)) if numbers else "",
                 limit(spec), spec.get("unit", ""), netlists,
                 statuses.get(spec["name"], "not run")]
        lines += [line for index, cell in enumerate(cells) for line in rst_cell(cell, index == 0)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/glov", help="run folder of signoff run or sim")
    parser.add_argument("--config", default=str(CONFIG), help="configuration that holds the rows")
    parser.add_argument("--out", default="doc/characteristics.rst", help="file to write")
    parser.add_argument("--name", help="the run's name for the first line, in place of its folder")
    options = parser.parse_args()
    folder = Path(options.run)
    if not (folder / "spec").is_dir():
        fail(f"{folder} holds no spec folder (make it with signoff run or signoff sim)")

    specs, corners = load_config(Path(options.config))
    values = read_values(folder / "spec")
    statuses = match_statuses(specs, values, read_table(folder / "spec"))
    unknown = sorted(set(values) - {spec["name"] for spec in specs})
    if unknown:
        fail(f"values.csv has rows that {options.config} does not hold: {', '.join(unknown)}")
    lost = sorted(name for name in values if name not in statuses)
    if lost:
        fail(f"table.md has no status for the measured rows {', '.join(lost)}")

    write(Path(options.out), folder, specs, corners, values, statuses, options.name)
    print(f"{options.out}: {len(specs)} rows, {len(statuses)} with a status, from {folder}")


if __name__ == "__main__":
    sys.exit(main())
