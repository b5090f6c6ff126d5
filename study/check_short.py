"""Check of the study's short case: the run must pass, print its figures and stay inside the
specification's rms_error row (5 %)."""

import argparse
import json
import sys
from pathlib import Path

LIMIT = 5.0
FIGURES = ["rms_error_pct", "rms_error_signed_pct", "ripple_pct", "supply_na"]


def verdict(records):
    """Return the list of problems with the short case's record, empty when it passes."""
    if len(records) != 1:
        return [f"expected one record, found {len(records)}"]
    record = records[0]
    problems = []
    if record.get("status") != "ok":
        problems.append(f"run {record.get('name')} has status {record.get('status')}")
    figures = record.get("figures", {})
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        problems.append("missing figures: " + " ".join(missing))
    elif figures["rms_error_pct"] > LIMIT:
        problems.append(f"rms error {figures['rms_error_pct']:.3f} % is above {LIMIT} %")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("results")
    arguments = parser.parse_args()
    try:
        records = json.loads(Path(arguments.results).read_text())
    except (OSError, ValueError) as error:
        print(f"check_short: cannot read {arguments.results}: {error}")
        sys.exit(1)
    problems = verdict(records)
    for record in records:
        figures = record.get("figures", {})
        print(f"case {record.get('name')}: error {figures.get('rms_error_signed_pct')} %, "
              f"ripple {figures.get('ripple_pct')} %, supply {figures.get('supply_na')} nA")
    for problem in problems:
        print(f"check_short: {problem}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
