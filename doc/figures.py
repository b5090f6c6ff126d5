"""FG bench figures by corner, as an RST table, from one sign-off run."""

import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

BENCH = "fg"
RECORD_KEYS = ["config", "commit", "describe", "report_sha256"]

# signoff names the first corner whose run gave no value, and counts the others
NO_VALUE = re.compile(r"(\d+) of (\d+) runs gave no value: at ([^\s,]+),.*spec/([^/\s]+)/[^/\s]+/run\.log")


class RunError(Exception):
    pass


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run folder (build/signoff/rmsdc) or its spec/values.csv")
    arguments = parser.parse_args()
    try:
        run = run_folder(arguments.run)
        record, report = read_run(run)
        rows = read_rows(Path(record["config"]))
        values = read_values(run / "spec" / "values.csv")
        table = build_table(rows, values, report)
    except RunError as error:
        sys.exit(f"figures.py: {error}")
    except (AttributeError, KeyError, TypeError) as error:
        sys.exit(f"figures.py: {arguments.run}: the report's spec check has an unknown form ({error!r})")
    print_table(table, record, report)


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


def read_rows(config_path):
    """The FG bench's rows of a configuration, in its order."""
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {config_path}: {error}")
    rows = []
    for spec in config.get("spec", []):
        if not spec.get("figure", "").startswith(f"{BENCH}."):
            continue
        bound = f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"
        rows.append({
            "name": spec["name"],
            "bound": bound,
            "unit": spec.get("unit", ""),
            "stretch": spec.get("stretch", False),
            "corners": spec.get("corners"),
        })
    if not rows:
        raise RunError(f"{config_path} has no rows of bench {BENCH}")
    return rows


def read_values(values_path):
    """Each row's value by corner, from values.csv."""
    if not values_path.is_file():
        raise RunError(f"no values in {values_path}")
    values = {}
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
            values[(row, where)] = value
    return values


def failed_runs(report):
    """Per row, the corner that signoff names as failed, and how many of how many runs failed."""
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
        if match and match.group(4) == BENCH:
            failed, total, corner = int(match.group(1)), int(match.group(2)), match.group(3)
            failures[row] = (corner, failed, total)
    return failures


def report_corners(report):
    """The corners of the run, in the order signoff gives them."""
    for item in report["checks"]["spec"].get("items", []):
        if item.get("name") == "corners":
            return [corner.strip() for corner in item.get("text", "").split(",") if corner.strip()]
    raise RunError("the report's spec check names no corners")


def build_table(rows, values, report):
    corners = report_corners(report)
    failures = failed_runs(report)
    table = []
    for row in rows:
        covered = row["corners"] or corners
        failure = failures.get(row["name"])
        cells = []
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is not None:
                cells.append(f"{value:.4g}")
            elif corner not in covered:
                cells.append("not run")
            elif failure and (failure[0] == corner or failure[1] == failure[2]):
                cells.append("failed")
            else:
                cells.append("no value")
        table.append((row, cells))
    return corners, table


def print_table(table, record, report):
    corners, rows = table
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
    for corner in corners:
        print(f"     - {corner}")
    for row, cells in rows:
        print(f"   * - {row['name']}")
        print(f"     - {row['bound']} {row['unit']}{' (printed only)' if row['stretch'] else ''}")
        for cell in cells:
            print(f"     - {cell}")

    # Say what the words in the table mean, where they appear
    words = {cell for _, cells in rows for cell in cells}
    if "failed" in words:
        print()
        print("A corner marked failed is one whose run of the bench gave no value.")
    if "no value" in words:
        print()
        print("A corner marked no value gave the table no figure, and the report does not name its run as")
        print("failed. signoff keeps a row's values only when every corner gives one, and names only the")
        print("first corner whose run failed.")


if __name__ == "__main__":
    main()
