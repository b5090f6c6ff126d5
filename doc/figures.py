"""A bench's figures by corner, as an RST table, from one sign-off run."""

import argparse
import csv
import hashlib
import itertools
import json
import re
import sys
import tomllib
from pathlib import Path

RECORD_KEYS = ["config", "commit", "describe", "report_sha256"]

# signoff names the first run that gave no value, by its corner and point, and counts the others
NO_VALUE = re.compile(r"(\d+) of (\d+) runs gave no value: at ([^,]+),.*spec/([^/\s]+)/[^/\s]+/run\.log")

# A run's name in values.csv and in the report: the corner and point, then a statistic of the
# samples or one sample's number
WHERE = re.compile(r"(?P<base>.*?)(?:, (?P<statistic>\S+) of (?P<count>\d+) samples| sample (?P<sample>\d+))?")


class RunError(Exception):
    pass


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run folder (build/signoff/rmsdc) or its spec/values.csv")
    parser.add_argument("--bench", default="fg", metavar="NAME", help="the bench whose rows make the table (default fg)")
    arguments = parser.parse_args()
    try:
        run = run_folder(arguments.run)
        record, report = read_run(run)
        config_path = Path(record["config"])
        rows, corner_entries = read_rows(config_path, arguments.bench)
        values = read_values(run / "spec" / "values.csv")
        table = build_table(rows, values, report, arguments.bench, lambda: typical_corner(corner_entries, config_path))
    except RunError as error:
        sys.exit(f"figures.py: {error}")
    except (AttributeError, KeyError, TypeError) as error:
        sys.exit(f"figures.py: {arguments.run}: the report's spec check has an unknown form ({error!r})")
    print_table(table, record, report, with_points=any(row["at"] or row["samples"] for row in rows))


def run_folder(path):
    """The run folder, given the folder itself or its spec/values.csv."""
    if path.name == "values.csv":
        return path.parent.parent
    return path


def read_run(run):
    """The run's record and its report, after checking that the record names this report."""
    report_path = run / "report.json"
    record_path = run.parent / f"{run.name}.run.json"
    if not report_path.is_file():
        raise RunError(f"no report in {run}; run 'make signoff' first")
    if not record_path.is_file():
        raise RunError(f"no run record {record_path}; run sign-off through 'make signoff', which writes it")

    # Check the record against the report before trusting either
    try:
        record = json.loads(record_path.read_text())
    except ValueError as error:
        raise RunError(f"run record {record_path} is not JSON: {error}")
    missing = [key for key in RECORD_KEYS if not isinstance(record, dict) or not isinstance(record.get(key), str)]
    if missing:
        raise RunError(f"run record {record_path} lacks {', '.join(missing)}")
    report_bytes = report_path.read_bytes()
    report_hash = hashlib.sha256(report_bytes).hexdigest()
    if report_hash != record["report_sha256"]:
        raise RunError(
            f"{report_path} is not the report that {record_path} records "
            f"(sha256 {report_hash[:12]}, recorded {record['report_sha256'][:12]}); "
            "a later run left no record, so rerun 'make signoff'"
        )

    try:
        report = json.loads(report_bytes)
    except ValueError as error:
        raise RunError(f"{report_path} is not JSON: {error}")
    if not isinstance(report, dict) or "version" not in report:
        raise RunError(f"{report_path} gives no signoff version")
    if "spec" not in report.get("checks", {}):
        raise RunError(f"{report_path} has no spec check; the run left it out")
    return record, report


def read_config(config_path, parents=()):
    """The [[spec]] rows and [[corner]] entries of a configuration, those of its included files first."""
    if config_path.resolve() in parents:
        raise RunError(f"{config_path} includes itself")
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {config_path}: {error}")
    specs, corners = [], []
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_specs, more_corners = read_config(Path(other), (*parents, config_path.resolve()))
        specs += more_specs
        corners += more_corners
    return specs + config.get("spec", []), corners + config.get("corner", [])


def read_rows(config_path, bench):
    """The bench's rows of a configuration, in its order, and the configuration's corners."""
    specs, corner_entries = read_config(config_path)
    rows = []
    for spec in specs:
        if not spec.get("figure", "").startswith(f"{bench}."):
            continue
        at = spec.get("at", {})
        if not isinstance(at, dict):
            raise RunError(f"{config_path}: row {spec.get('name')} gives 'at' as {at!r}, not a table of conditions")
        bound = f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"
        rows.append({
            "name": spec["name"],
            "bound": bound,
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "stretch": spec.get("stretch", False),
            "corners": spec.get("corners"),
            "at": at,
            "points": row_points(at),
            "samples": spec.get("samples", 0),
            "statistic": spec.get("statistic", "worst"),
        })
    if not rows:
        raise RunError(f"{config_path} has no rows of bench {bench}")
    return rows, corner_entries


def row_points(at):
    """Each combination of a row's conditions as (name, value) pairs, in the order that the row lists them."""
    choices = []
    for name, values in at.items():
        choices.append([(name, value) for value in (values if isinstance(values, list) else [values])])
    return list(itertools.product(*choices))


def typical_corner(corner_entries, config_path):
    """The corner where signoff runs the samples of a row that names no corners."""
    if not corner_entries:
        raise RunError(f"{config_path} and the files it includes define no corner, so the corner of its sampled rows is unknown")

    # Take the first corner of typical process and typical passives, as signoff does, and
    # else the first corner
    for entry in corner_entries:
        words = re.findall("[a-z]+", str(entry.get("process", entry.get("name", ""))).lower())
        typical = any(word in ("tt", "typ", "typical", "tc") for word in words)
        if typical and all(entry.get(part, "typ") == "typ" for part in ("res", "cap", "hbt")):
            return entry["name"]
    return corner_entries[0]["name"]


def read_values(values_path):
    """Each line of values.csv as its place in the file, row, where and value."""
    if not values_path.is_file():
        raise RunError(f"no values in {values_path}")
    values = []
    with values_path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise RunError(f"{values_path}: the header is not row,where,value,unit")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(header):
                raise RunError(f"{values_path} line {line}: {len(fields)} fields, not {len(header)}")
            row, where, text = fields[0], fields[1], fields[2]
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{values_path} line {line}: value '{text}' is not a number")
            values.append((f"{values_path} line {line}", row, where, value))
    return values


def where_of(corner, point):
    """signoff's name of a run: the corner, then the conditions sorted by name and in lower case."""
    return " ".join([corner, *(f"{name.lower()}={value}" for name, value in sorted(point))])


def point_label(row, point):
    parts = [f"{name}={value}" for name, value in point]
    if row["samples"]:
        parts += [f"{row['samples']} samples", row["statistic"]]
    return ", ".join(parts)


def row_values(rows, values, corners):
    """The bench's values by row and run, after checking that each names a run that its row has."""
    by_name = {row["name"]: row for row in rows}
    found = {}
    for place, name, where, value in values:
        row = by_name.get(name)
        if row is None:
            continue
        # Check the corner and point, then the form that the row's samples give
        parts = WHERE.fullmatch(where)
        known = parts["base"] in {where_of(corner, point) for corner in corners for point in row["points"]}
        if not row["samples"]:
            known = known and parts["count"] is None and parts["sample"] is None
        elif row["statistic"] == "worst":
            known = known and parts["sample"] is not None
        else:
            known = known and parts["statistic"] == row["statistic"] and parts["count"] == str(row["samples"])
        if not known:
            raise RunError(f"{place}: row {name} has no run at '{where}'")

        found.setdefault((name, parts["base"]), []).append(value)
    return found


def worst(row, numbers):
    """The value nearest to failing the row's limit, for a run that gave several."""
    def margin(value):
        margins = []
        if row["max"] is not None:
            margins.append(row["max"] - value)
        if row["min"] is not None:
            margins.append(value - row["min"])
        return min(margins, default=0)
    return min(numbers, key=margin)


def failed_runs(report, bench):
    """Per row, the run that signoff names as failed, and how many of how many runs failed."""
    spec = report["checks"]["spec"]
    texts = []
    for item in spec.get("items", []):
        if item.get("status") in ("fail", "error"):
            texts.append((item.get("name"), item.get("text", "")))

    # Take stretch rows from the notes, where signoff puts them
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), not measured: (.*)", note)
        if match:
            texts.append((match.group(1), match.group(2)))

    failures = {}
    for row, text in texts:
        match = NO_VALUE.search(text)
        if match and match.group(4) == bench:
            failed, total = int(match.group(1)), int(match.group(2))
            where = WHERE.fullmatch(match.group(3))["base"]
            failures[row] = (where, failed, total)
    return failures


def report_corners(report):
    """The corners of the run, in the order signoff gives them."""
    for item in report["checks"]["spec"].get("items", []):
        if item.get("name") == "corners":
            return [corner.strip() for corner in item.get("text", "").split(",") if corner.strip()]
    raise RunError("the report's spec check names no corners")


def build_table(rows, values, report, bench, typical):
    corners = report_corners(report)
    failures = failed_runs(report, bench)
    found = row_values(rows, values, corners)
    table = []
    for row in rows:
        if row["corners"]:
            covered = row["corners"]
        elif row["samples"]:
            covered = [typical()]
        else:
            covered = corners
        failure = failures.get(row["name"])
        for point in row["points"]:
            cells = []
            for corner in corners:
                where = where_of(corner, point)
                numbers = found.get((row["name"], where))
                if numbers:
                    cells.append(f"{worst(row, numbers):.4g}")
                elif corner not in covered:
                    cells.append("not run")
                elif failure and (failure[0] == where or failure[1] == failure[2]):
                    cells.append("failed")
                else:
                    cells.append("no value")
            table.append((row, point_label(row, point), cells))
    return corners, table


def print_table(table, record, report, with_points):
    corners, lines = table
    commit = record["describe"].removesuffix("-dirty")
    state = " with uncommitted changes" if record["describe"].endswith("-dirty") else ""

    print(".. Generated by doc/figures.py; do not edit.")
    print()
    print(f"Figures of ``signoff run {record['config']}`` (signoff {report['version']}) on commit {commit}{state},")
    print("on the extracted netlists.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    if with_points:
        print("     - Point")
    for corner in corners:
        print(f"     - {corner}")
    for row, label, cells in lines:
        print(f"   * - {row['name']}")
        print(f"     - {row['bound']} {row['unit']}{' (printed only)' if row['stretch'] else ''}")
        if with_points:
            print(f"     - {label}".rstrip())
        for cell in cells:
            print(f"     - {cell}")

    # Say what the words in the table mean, where they appear
    words = {cell for _, _, cells in lines for cell in cells}
    if "failed" in words and with_points:
        print()
        print("A cell marked failed is a corner and point where a run of the bench gave no value.")
    elif "failed" in words:
        print()
        print("A corner marked failed is one whose run of the bench gave no value.")
    if "no value" in words and with_points:
        print()
        print("A cell marked no value gave the table no figure, and the report does not name its run as")
        print("failed. signoff keeps a row's values only when every corner and point gives one, and names")
        print("only the first run that failed.")
    elif "no value" in words:
        print()
        print("A corner marked no value gave the table no figure, and the report does not name its run as")
        print("failed. signoff keeps a row's values only when every corner gives one, and names only the")
        print("first corner whose run failed.")


if __name__ == "__main__":
    main()
