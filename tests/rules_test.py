"""Rule script tests: LU.b and the wide-metal spacing rules on written layouts.

Writes the cases of tests/cases/rules/make_cases.py into a scratch folder, runs rules/lu_b.py and
rules/wide_metal.py on each, and compares the exit code and the printed figures with hand
calculations. The kit's own DRC runs on the LU.b axis cases, whose verdicts must agree with the
script's, and on the three cases where the kit's deck and the scripts are known to differ, whose
kit verdicts are printed. A kit DRC that cannot run fails the test.

Usage: rules_test.py [--keep]   (--keep leaves the scratch folder in place)
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parent.parent
LU_B = ROOT / "rules" / "lu_b.py"
WIDE_METAL = ROOT / "rules" / "wide_metal.py"
MAKE_CASES = ROOT / "tests" / "cases" / "rules" / "make_cases.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
KIT_DRC = KIT_TECH / "drc" / "run_drc.py"
KIT_RULES = KIT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# Tolerances in um
DISTANCE_TOLERANCE = 0.002
FIGURE_TOLERANCE = 0.0011

STEP = 0.005

# Wide-metal rules as the cases name them: case label, rule name, rule key
WIDE_RULES = [("m1e", "M1.e", "M1_e"), ("m1f", "M1.f", "M1_f")]
for number in range(2, 6):
    WIDE_RULES.append((f"m{number}e", f"M{number}.e", "Mn_e"))
    WIDE_RULES.append((f"m{number}f", f"M{number}.f", "Mn_f"))
WIDE_RULES.append(("tm2br", "TM2.bR", "TM2_bR"))

LU_LINE = re.compile(r"^lu_b: (PASS|FAIL) worst ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)$")
LU_TIE = re.compile(r"from the tie at \(([-\d.]+), ([-\d.]+)\)$")
WIDE_ROW = re.compile(r"^  (\S+)\s+(\S+)\s+space ([\d.]+)  (.*?)  (PASS|FAIL)$")
WIDE_FIGURE = re.compile(r"^gap ([\d.]+) run ([\d.]+) at \(([-\d.]+), ([-\d.]+)\)$")
WIDE_VIOLATION = re.compile(r"^  (\S+) violation: gap ([\d.]+) um, run ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)$")

# Wall time of each kit DRC run
KIT_SECONDS = []


class Mismatch(Exception):
    """A figure or verdict that differs from the expected one."""


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = []

    def check(self, name, test, *arguments, **options):
        """Run one test and report it."""
        print(f"test {name} ...", flush=True)
        try:
            notes = test(*arguments, **options) or []
        except Mismatch as fault:
            print(f"    {fault}")
            print(f"test {name} ... FAILED", flush=True)
            self.failed.append(name)
            return
        for note in notes:
            print(f"    {note}")
        print(f"test {name} ... ok", flush=True)
        self.passed += 1


def run_script(script, gds, *options, environment=None):
    """Exit code and printed lines of a rule script."""
    completed = subprocess.run([PYTHON, str(script), str(gds), *options], capture_output=True, text=True,
                               env=environment, timeout=300)
    lines = (completed.stdout + completed.stderr).splitlines()
    return completed.returncode, lines


def expect_code(name, code, wanted, lines):
    if code != wanted:
        tail = "\n      ".join(lines[-8:])
        raise Mismatch(f"{name}: exit code {code}, expected {wanted}; last lines:\n      {tail}")


def near(value, wanted, tolerance, what):
    if abs(value - wanted) > tolerance:
        raise Mismatch(f"{what} {value:.4f}, expected {wanted:.4f} within {tolerance * 1000:g} nm")


# LU.b

def lu_verdict(lines):
    """Verdict, distance and point from the last line of lu_b.py, and the tie point."""
    match = LU_LINE.match(lines[-1]) if lines else None
    if not match:
        raise Mismatch(f"lu_b.py ended with an unexpected line: {lines[-1] if lines else '(nothing)'}")
    tie = None
    for line in lines:
        found = LU_TIE.search(line)
        if found:
            tie = (float(found.group(1)), float(found.group(2)))
    return match.group(1), float(match.group(2)), (float(match.group(3)), float(match.group(4))), tie


def lu_distance_case(gds, code, distance, point, tie=None, options=()):
    """lu_b.py gives the exit code, the worst distance and its points."""
    returned, lines = run_script(LU_B, gds, *options)
    expect_code("lu_b.py", returned, code, lines)
    verdict, found, found_point, found_tie = lu_verdict(lines)
    near(found, distance, DISTANCE_TOLERANCE, "worst distance")
    near(found_point[0], point[0], DISTANCE_TOLERANCE, "N+ point x")
    near(found_point[1], point[1], DISTANCE_TOLERANCE, "N+ point y")
    if tie is not None:
        if found_tie is None:
            raise Mismatch("lu_b.py printed no tie point")
        near(found_tie[0], tie[0], DISTANCE_TOLERANCE, "tie point x")
        near(found_tie[1], tie[1], DISTANCE_TOLERANCE, "tie point y")
    return [lines[-1], f"hand calculation {distance:.4f} um at ({point[0]:.3f}, {point[1]:.3f})"]


def lu_text_case(gds, code, text):
    """lu_b.py gives the exit code and a last line with the given text."""
    returned, lines = run_script(LU_B, gds)
    expect_code("lu_b.py", returned, code, lines)
    if text not in lines[-1]:
        raise Mismatch(f"last line '{lines[-1]}' lacks '{text}'")
    return [lines[-1]]


def kit_markers(gds, table, rule, scratch):
    """Number of the kit DRC's markers of one rule, and the run's wall time."""
    if not KIT_DRC.is_file():
        raise Mismatch(f"kit DRC missing: {KIT_DRC}")
    folder = scratch / "kit" / f"{gds.stem}_{table}"
    folder.mkdir(parents=True)
    started = time.monotonic()
    completed = subprocess.run([PYTHON, str(KIT_DRC), f"--path={gds}", f"--table={table}", f"--run_dir={folder}"],
                               capture_output=True, text=True, timeout=600)
    elapsed = time.monotonic() - started
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        tail = "\n      ".join((completed.stdout + completed.stderr).splitlines()[-8:])
        raise Mismatch(f"kit DRC wrote {len(reports)} reports for {gds.name}, exit code {completed.returncode}:"
                       f"\n      {tail}")
    database = rdb.ReportDatabase("kit")
    database.load(str(reports[0]))
    count = 0
    total = 0
    for item in database.each_item():
        total += 1
        if database.category_by_id(item.category_id()).name() == rule:
            count += 1

    # Take an exit code that disagrees with the report as a run that failed
    if (completed.returncode == 0) != (total == 0):
        tail = "\n      ".join((completed.stdout + completed.stderr).splitlines()[-8:])
        raise Mismatch(f"kit DRC exit code {completed.returncode} with {total} markers in its report:\n      {tail}")
    KIT_SECONDS.append(elapsed)
    return count, elapsed


def lu_against_kit(gds, scratch):
    """The kit's LU.b markers agree with the verdict of lu_b.py."""
    returned, lines = run_script(LU_B, gds)
    if returned not in (0, 1):
        expect_code("lu_b.py", returned, 0, lines)
    markers, elapsed = kit_markers(gds, "latchup", "LU.b", scratch)
    script = "FAIL" if returned == 1 else "PASS"
    kit = "FAIL" if markers else "PASS"
    notes = [lines[-1], f"kit DRC (latchup table) {markers} LU.b markers, {kit}, in {elapsed:.1f} s"]
    if script != kit:
        raise Mismatch(f"lu_b.py says {script}, the kit's deck {kit} ({markers} LU.b markers)")
    return notes


def lu_known_difference(gds, scratch):
    """lu_b.py fails the long strip; the kit's not_interacting form is printed beside it."""
    notes = lu_distance_case(gds, 1, 30.0, (30.0, 0.0), tie=(0.0, 0.0))
    markers, elapsed = kit_markers(gds, "latchup", "LU.b", scratch)
    kit = "FAIL" if markers else "PASS"
    known = "known difference" if kit == "PASS" else "no difference on this kit"
    notes.append(f"kit DRC (latchup table) {markers} LU.b markers, {kit}, in {elapsed:.1f} s ({known})")
    return notes


def lu_kit_uncontacted(gds, scratch):
    """lu_b.py fails N+ beside a tie without a contact; the kit's verdict is printed beside it."""
    notes = lu_text_case(gds, 1, "no contacted p+ tie")
    markers, elapsed = kit_markers(gds, "latchup", "LU.b", scratch)
    kit = "FAIL" if markers else "PASS"
    known = "known difference" if kit == "PASS" else "no difference on this kit"
    notes.append(f"kit DRC (latchup table) {markers} LU.b markers, {kit}, in {elapsed:.1f} s ({known})")
    return notes


# Wide metal

def wide_rows(lines):
    """Summary rows of wide_metal.py by rule name."""
    rows = {}
    for line in lines:
        match = WIDE_ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(4), match.group(5))
    if len(rows) != len(WIDE_RULES):
        raise Mismatch(f"wide_metal.py printed {len(rows)} summary rows, expected {len(WIDE_RULES)}")
    return rows


def wide_figure(rows, rule):
    """Gap, run and centre of a rule's worst case."""
    text, verdict = rows[rule]
    match = WIDE_FIGURE.match(text)
    if not match:
        raise Mismatch(f"{rule} row gives '{text}', expected a gap and a run")
    return [float(value) for value in match.groups()], verdict


def wide_violations(lines, rule):
    found = []
    for line in lines:
        match = WIDE_VIOLATION.match(line)
        if match and match.group(1) == rule:
            found.append([float(value) for value in match.groups()[1:]])
    return found


def wide_pair_case(gds, code, rule, gap, run, centre, verdict):
    """wide_metal.py gives the exit code and the rule's worst gap, run and centre."""
    returned, lines = run_script(WIDE_METAL, gds)
    expect_code("wide_metal.py", returned, code, lines)
    rows = wide_rows(lines)
    (found_gap, found_run, x, y), found_verdict = wide_figure(rows, rule)
    near(found_gap, gap, FIGURE_TOLERANCE, f"{rule} gap")
    near(found_run, run, FIGURE_TOLERANCE, f"{rule} run")
    near(x, centre[0], FIGURE_TOLERANCE, f"{rule} centre x")
    near(y, centre[1], FIGURE_TOLERANCE, f"{rule} centre y")
    if found_verdict != verdict:
        raise Mismatch(f"{rule} verdict {found_verdict}, expected {verdict}")
    return [f"{rule}: {rows[rule][0]}  {found_verdict}", lines[-1]]


def wide_note_case(gds, code, rule, note):
    """wide_metal.py gives the exit code and a rule row with the given note."""
    returned, lines = run_script(WIDE_METAL, gds)
    expect_code("wide_metal.py", returned, code, lines)
    rows = wide_rows(lines)
    text, verdict = rows[rule]
    if not text.startswith(note) or verdict != "PASS":
        raise Mismatch(f"{rule} row gives '{text}  {verdict}', expected '{note}' and PASS")
    return [f"{rule}: {text}  {verdict}", lines[-1]]


def wide_rule_cases(tally, cases, rules):
    """Gap, width and run just inside and just past each rule's threshold."""
    for label, rule, key in WIDE_RULES:
        space, width, least_run = rules[key], rules[f"{key}_w"], rules[f"{key}_cr"]
        close = space - 4 * STEP

        def centre(a_width, b_width, gap, run):
            length = run + 2 * max(a_width, b_width)
            return (a_width + gap / 2, length - run / 2)

        pairs = {
            "gap_inside": (0, 2 * width, 2 * width, space + STEP, 2 * least_run, "PASS"),
            "gap_past": (1, 2 * width, 2 * width, space - STEP, 2 * least_run, "FAIL"),
            "width_past": (1, width + STEP, width, close, 2 * least_run, "FAIL"),
            "run_past": (1, 2 * width, 2 * width, close, least_run + STEP, "FAIL"),
        }
        for variant, (code, a_width, b_width, gap, run, verdict) in pairs.items():
            tally.check(f"wide_{label}_{variant}", wide_pair_case, cases / f"wide_{label}_{variant}.gds", code, rule,
                        gap, run, centre(a_width, b_width, gap, run), verdict)
        tally.check(f"wide_{label}_width_at", wide_note_case, cases / f"wide_{label}_width_at.gds", 0, rule,
                    "no wide line")
        tally.check(f"wide_{label}_run_at", wide_note_case, cases / f"wide_{label}_run_at.gds", 0, rule,
                    "no pair closer than")


def wide_against_kit(gds, scratch):
    """wide_metal.py flags two wide Metal1 lines 0.20 um apart; the kit's M1.e is printed beside it."""
    notes = wide_pair_case(gds, 1, "M1.e", 0.2, 2.0, (1.0, 0.5), "FAIL")
    markers, elapsed = kit_markers(gds, "metal1", "M1.e", scratch)
    kit = "flags M1.e" if markers else "does not flag M1.e"
    notes.append(f"kit DRC (metal1 table) {markers} M1.e markers, the kit's deck {kit}, in {elapsed:.1f} s")
    return notes


def wide_shielded(gds, worst_run, kept):
    """The plates' gap across the narrow line is left out where the line shields it."""
    notes = wide_pair_case(gds, 1, "M1.f", 0.25, worst_run, (12.125, worst_run / 2), "FAIL")
    returned, lines = run_script(WIDE_METAL, gds)
    violations = wide_violations(lines, "M1.f")
    beside = [case for case in violations if abs(case[0] - 0.25) < FIGURE_TOLERANCE]
    across = [case for case in violations if abs(case[0] - 0.58) < FIGURE_TOLERANCE]
    if len(beside) != 2:
        raise Mismatch(f"{len(beside)} M1.f violations at 0.25 um, expected one from each plate")
    if kept is None and across:
        raise Mismatch(f"M1.f reported across the narrow line: {across}")
    if kept is not None:
        if len(across) != 1:
            raise Mismatch(f"{len(across)} M1.f violations at 0.58 um, expected one over the free {kept} um")
        near(across[0][1], kept, FIGURE_TOLERANCE, "free run across the line")
    for gap, run, x, y in violations:
        notes.append(f"M1.f violation gap {gap:.3f} run {run:.3f} at ({x:.3f}, {y:.3f})")
    return notes


# Faults

def refused(script, gds, *options, environment=None):
    """The script exits 2 with a message."""
    returned, lines = run_script(script, gds, *options, environment=environment)
    expect_code(script.name, returned, 2, lines)
    messages = [line for line in lines if "cannot run" in line]
    if not messages:
        raise Mismatch(f"{script.name} exited 2 without a 'cannot run' message")
    return [messages[0]]


def fake_kits(scratch):
    """Kit folders with a missing or garbled layer or rule table, by case name."""
    layer_text = (KIT_TECH / "sg13g2.lyp").read_text()
    rule_text = KIT_RULES.read_text()
    rules = json.loads(rule_text)
    for key in ["LU_b", "M1_e"]:
        del rules["drc_rules"][key]
    garbled_sources = layer_text.replace("<source>1/0</source>", "<source>1-0</source>")
    garbled_sources = garbled_sources.replace("<source>8/0</source>", "<source>8-0</source>")
    kits = {
        "layer_table_missing": (None, rule_text),
        "layer_table_garbled": (layer_text[: len(layer_text) // 2], rule_text),
        "layer_source_garbled": (garbled_sources, rule_text),
        "rule_table_missing": (layer_text, None),
        "rule_table_garbled": (layer_text, rule_text[: len(rule_text) // 2]),
        "rule_value_missing": (layer_text, json.dumps(rules)),
    }
    folders = {}
    for name, (layers, values) in kits.items():
        root = scratch / "kits" / name
        tech = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
        (tech / "drc" / "rule_decks").mkdir(parents=True)
        if layers is not None:
            (tech / "sg13g2.lyp").write_text(layers)
        if values is not None:
            (tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text(values)
        folders[name] = root
    return folders


def main():
    keep = "--keep" in sys.argv[1:]
    unknown = [argument for argument in sys.argv[1:] if argument != "--keep"]
    if unknown:
        raise SystemExit(f"rules_test: unknown arguments {unknown}")
    started = time.monotonic()
    scratch = Path(tempfile.mkdtemp(prefix="rules-test-", dir="/tmp"))
    cases = scratch / "cases"
    print(f"rules_test: scratch folder {scratch}", flush=True)

    # Write the cases
    completed = subprocess.run([PYTHON, str(MAKE_CASES), str(cases)], capture_output=True, text=True)
    if completed.returncode != 0:
        print(completed.stdout + completed.stderr)
        raise SystemExit("rules_test: make_cases.py failed")
    written = completed.stdout.split()
    print(f"rules_test: make_cases.py wrote {len(written)} files", flush=True)
    rules = json.loads(KIT_RULES.read_text())["drc_rules"]
    tally = Tally()

    # LU.b against hand calculations
    diagonal = math.sqrt((17 - 1) ** 2 + (12 - 1) ** 2)
    tally.check("lu_axis_inside", lu_distance_case, cases / "lu_axis_inside.gds", 0, 19.99, (19.99, 0.0), (0.0, 0.0))
    tally.check("lu_axis_past", lu_distance_case, cases / "lu_axis_past.gds", 1, 20.01, (20.01, 0.0), (0.0, 0.0))
    tally.check("lu_diagonal", lu_distance_case, cases / "lu_diagonal.gds", 0, diagonal, (17.0, 12.0), (1.0, 1.0))
    tally.check("lu_nwell_only", lu_text_case, cases / "lu_nwell_only.gds", 0, "nothing to measure")
    tally.check("lu_no_tie", lu_text_case, cases / "lu_no_tie.gds", 1, "worst infinite")

    # Turn (17, 12) and (1, 1) by 90 degrees and move them by (50, 20)
    tally.check("lu_rotated", lu_distance_case, cases / "lu_rotated.gds", 0, diagonal, (-12 + 50, 17 + 20),
                (-1 + 50, 1 + 20))

    # Mirror (17, 12) and (1, 1) across the 45 degree line, then turn them by 180 degrees about (50, 50)
    tally.check("lu_mirrored", lu_distance_case, cases / "lu_mirrored.gds", 0, diagonal, (100 - 12, 100 - 17),
                (100 - 1, 100 - 1))
    tally.check("lu_order_first", lu_distance_case, cases / "lu_order_first.gds", 1, 30.0, (31.0, 0.0), (1.0, 0.0))
    tally.check("lu_order_last", lu_distance_case, cases / "lu_order_last.gds", 1, 30.0, (131.0, 0.0), (101.0, 0.0))

    # Ties with and without a contact
    tally.check("lu_tie_without_contact", lu_text_case, cases / "lu_tie_without_contact.gds", 1,
                "worst infinite, no contacted p+ tie")
    tally.check("lu_tie_with_contact", lu_distance_case, cases / "lu_tie_with_contact.gds", 0, 6.0, (6.0, 0.0),
                (0.0, 0.0))
    tally.check("lu_contact_beside_tie", lu_text_case, cases / "lu_contact_beside_tie.gds", 1,
                "worst infinite, no contacted p+ tie")
    tally.check("lu_contact_5nm_on_tie", lu_distance_case, cases / "lu_contact_5nm_on_tie.gds", 0, 6.0,
                (6.0, 0.0), (0.0, 0.0))
    tally.check("lu_nearer_tie_uncontacted", lu_distance_case, cases / "lu_nearer_tie_uncontacted.gds", 1, 25.0,
                (5.0, 0.0), (30.0, 0.0))
    tally.check("lu_two_tops_named", lu_distance_case, cases / "two_tops.gds", 0, diagonal, (17.0, 12.0), (1.0, 1.0),
                ("--top", "diagonal"))

    # LU.b against the kit's deck
    tally.check("lu_kit_axis_inside", lu_against_kit, cases / "lu_axis_inside.gds", scratch)
    tally.check("lu_kit_axis_past", lu_against_kit, cases / "lu_axis_past.gds", scratch)
    tally.check("lu_kit_strip", lu_known_difference, cases / "lu_strip.gds", scratch)
    tally.check("lu_kit_tie_without_contact", lu_kit_uncontacted, cases / "lu_tie_without_contact.gds", scratch)

    # Wide metal at each threshold
    wide_rule_cases(tally, cases, rules)

    # Wide metal where shielding and hierarchy matter
    tally.check("wide_kit_two_wide_m1", wide_against_kit, cases / "wide_two_wide_m1.gds", scratch)
    tally.check("wide_between", wide_shielded, cases / "wide_between.gds", 15.0, None)
    tally.check("wide_partly_kept", wide_shielded, cases / "wide_partly_kept.gds", 12.0, 13.0)
    tally.check("wide_partly_dropped", wide_shielded, cases / "wide_partly_dropped.gds", 16.0, None)
    tally.check("wide_notch", wide_pair_case, cases / "wide_notch.gds", 1, "M1.e", 0.2, 2.6, (0.5, 1.7), "FAIL")
    tally.check("wide_order_first", wide_pair_case, cases / "wide_order_first.gds", 1, "M1.e", 0.19, 2.0,
                (0.495, 1.0), "FAIL")
    tally.check("wide_order_last", wide_pair_case, cases / "wide_order_last.gds", 1, "M1.e", 0.19, 2.0,
                (10.495, 1.0), "FAIL")

    # Turn the gap centre (0.7, 1.0) by 90 degrees and move it by (10, 10)
    tally.check("wide_rotated", wide_pair_case, cases / "wide_rotated.gds", 1, "M1.e", 0.2, 2.0,
                (-1.0 + 10, 0.7 + 10), "FAIL")
    tally.check("wide_inductor", wide_note_case, cases / "wide_inductor.gds", 0, "TM2.bR", "no wide line")

    # Inputs that both scripts must refuse
    kits = fake_kits(scratch)
    unset = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    for script, valid in [(LU_B, "lu_diagonal.gds"), (WIDE_METAL, "wide_two_wide_m1.gds")]:
        label = script.stem
        tally.check(f"{label}_missing_gds", refused, script, scratch / "missing.gds")
        tally.check(f"{label}_empty_gds", refused, script, cases / "empty.gds")
        tally.check(f"{label}_garbled_gds", refused, script, cases / "garbled.gds")
        tally.check(f"{label}_truncated_gds", refused, script, cases / "truncated.gds")
        tally.check(f"{label}_two_tops", refused, script, cases / "two_tops.gds")
        tally.check(f"{label}_unknown_top", refused, script, cases / valid, "--top", "nosuchcell")
        tally.check(f"{label}_unknown_option", refused, script, cases / valid, "--bogus")
        tally.check(f"{label}_pdk_root_unset", refused, script, cases / valid, environment=unset)
        for name, root in kits.items():
            environment = dict(os.environ, PDK_ROOT=str(root))
            tally.check(f"{label}_{name}", refused, script, cases / valid, environment=environment)

    # Report
    elapsed = time.monotonic() - started
    print(f"rules_test: {len(KIT_SECONDS)} kit DRC runs took {sum(KIT_SECONDS):.1f} s", flush=True)
    print(f"rules_test: {tally.passed} passed, {len(tally.failed)} failed in {elapsed:.0f} s", flush=True)
    if tally.failed:
        print(f"rules_test: failed: {' '.join(tally.failed)}", flush=True)
    if keep or tally.failed:
        print(f"rules_test: scratch folder kept at {scratch}", flush=True)
    else:
        shutil.rmtree(scratch)
    sys.exit(1 if tally.failed else 0)


if __name__ == "__main__":
    main()
