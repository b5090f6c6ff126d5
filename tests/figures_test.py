"""Tests of doc/figures.py on benches whose rows run at points and with samples.

    python3 tests/figures_test.py

Each case is a run folder under tests/cases/figures with its record, report and values. The
script runs doc/figures.py on it and compares whole lines of the written table.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/figures"

failures = []


def expect(name, condition, detail=""):
    print(f"  {name}: {'ok' if condition else 'FAILED ' + detail}")
    if not condition:
        failures.append(name)


def figures(case, *options):
    """Run doc/figures.py from the project's root, where run records name their configurations."""
    return subprocess.run([sys.executable, "doc/figures.py", *options, f"{CASES}/{case}/rmsdc"],
                          cwd=ROOT, capture_output=True, text=True)


def table_lines(output):
    """The cells of each line of the written list-table, the header first."""
    lines = []
    for text in output.splitlines():
        if text.startswith("   * - "):
            lines.append([text[len("   * - "):]])
        elif lines and text.startswith("     -"):
            lines[-1].append(text[len("     - "):])
    return lines


def check_lines(output, expected):
    """Each expected line must be in the table, found by its row and point."""
    lines = {tuple(line[:1] + line[2:3]): line for line in table_lines(output)}
    for line in expected:
        found = lines.get((line[0], line[2]))
        expect(f"{line[0]} at '{line[2]}'", found == line, f"gave {found}")


# Rows at three currents, one without conditions, and two sampled rows
print("case mirror_points: the mirror bench's rows at their points")
result = figures("mirror_points", "--bench", "mirror")
expect("runs", result.returncode == 0, result.stderr.strip())
lines = table_lines(result.stdout)
expect("header", lines[:1] == [["Row", "Limit", "Point", "tt", "ss_cold", "ff_hot"]], f"gave {lines[:1]}")
order = [(line[0], line[2]) for line in lines[1:]]
expect("rows in the configuration's order, points in the row's", order == [
    ("reset_mirror_error", "iref=1n"), ("reset_mirror_error", "iref=2n"), ("reset_mirror_error", "iref=20n"),
    ("cap_array_error", ""), ("output_mirror_sigma", "iref=1n, 40 samples, sigma"),
    ("reset_out1_spread", "iref=1n, 3 samples, worst")], f"gave {order}")
check_lines(result.stdout, [
    ["reset_mirror_error", "at most 0.5 %", "iref=1n", "0.323", "0.2503", "0.506"],
    ["reset_mirror_error", "at most 0.5 %", "iref=20n", "0.2665", "0.1926", "0.3333"],
    ["cap_array_error", "at most 0.5 %", "", "0.3971", "0.3649", "0.4355"],
    ["output_mirror_sigma", "at most 0.35 %", "iref=1n, 40 samples, sigma", "0.4157", "not run", "not run"],
    ["reset_out1_spread", "at most 1.5 % (printed only)", "iref=1n, 3 samples, worst", "1.187", "not run", "not run"],
])
expect("leaves the FG row out", "fg_refresh_error" not in result.stdout)
expect("explains no words that it does not use", "marked" not in result.stdout)

# A failed run at one corner and current, a row at two corners, a failed sample
print("case mirror_missing_corner: a point that lacks one corner")
result = figures("mirror_missing_corner", "--bench", "mirror")
expect("runs", result.returncode == 0, result.stderr.strip())
check_lines(result.stdout, [
    ["reset_mirror_error", "at most 0.5 %", "iref=1n", "no value", "no value", "no value"],
    ["reset_mirror_error", "at most 0.5 %", "iref=2n", "no value", "failed", "no value"],
    ["output_mirror_match", "at most 0.1 %", "iref=1n", "0.0001083", "not run", "0.0001416"],
    ["output_mirror_match", "at most 0.1 %", "iref=20n", "5.181e-06", "not run", "5.669e-06"],
    ["reset_out1_sigma", "at most 0.5 % (printed only)", "iref=1n, 40 samples, sigma", "failed", "not run", "not run"],
])
expect("explains failed", "A cell marked failed is a corner and point" in result.stdout)
expect("explains no value", "A cell marked no value gave the table no figure" in result.stdout)

# A value at a current that the row does not list
print("case mirror_unknown_point: values.csv names a point that the row does not have")
result = figures("mirror_unknown_point", "--bench", "mirror")
message = "values.csv line 7: row reset_mirror_error has no run at 'tt iref=5n'"
expect("fails", result.returncode != 0, "exited 0")
expect("names the line and the run", message in result.stderr, f"said '{result.stderr.strip()}'")
expect("writes no table", result.stdout == "", "wrote a table")

# The FG bench as the default
print("case good: --bench fg against no option")
plain, chosen = figures("good"), figures("good", "--bench", "fg")
expect("runs", plain.returncode == 0 and chosen.returncode == 0, plain.stderr.strip() + chosen.stderr.strip())
expect("same output", plain.stdout == chosen.stdout and plain.stdout != "", "the outputs differ")
expect("no point column", "     - Point" not in plain.stdout)

print(f"figures tests: {len(failures)} failed" + (f": {', '.join(failures)}" if failures else ""))
sys.exit(1 if failures else 0)
