"""Tests of the guard ring check on written GDS cases.

    python3 tests/rings_test.py

Writes the cases of tests/cases/rings/make_cases.py into a scratch folder, runs rules/rings.py on
each and checks its exit code and the lines it prints.
"""

import importlib.util
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "python3")
SCRIPT = ROOT / "rules/rings.py"
LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

PMOS = "pmos (-0.150, -0.500; 0.150, 0.500) um"
OUTSIDE_PMOS = "pmos (5.350, -0.500; 5.650, 0.500) um"
NMOS = "nmos (-0.150, -0.500; 0.150, 0.500) um"
NWELL = "nwell (-7.000, -7.000; 7.000, 7.000) um"
NTAP = "ntap ring (-4.000, -4.000; 4.000, 4.000) um"
PTAP = "ptap ring (-9.600, -9.600; 9.600, 9.600) um"
ALL_CONTACTS = "contacts bottom 3, top 3, left 3, right 3, Metal1 strapped"
OPEN_STRAP = "no closed Metal1 strap over all its contacts and around what it holds"
OTHER_WELL = (f"{PMOS} lies outside the ring's n-well (-7.000, -7.000; 7.000, 7.000) um,"
              f" so the ring does not tie it")
OPEN_NTAP = "the ntap shape (-4.000, -4.000; 4.000, 4.000) um around it is open (it has no hole)"
MIM = "mim (-1.000, -1.000; 1.000, 1.000) um"
OUTSIDE_MIM = "mim (4.500, -1.000; 6.500, 1.000) um"

# Name, GDS, exit code, texts the output must hold, texts it must not, options
CASES = [
    # Sound rings
    ("pmos_ring_ok", "pmos_ring_ok", 0,
     [f"ok   {NTAP}: {ALL_CONTACTS}; holds {PMOS}", f"ok   {PTAP}: {ALL_CONTACTS}; holds {NWELL}",
      "rings: PASS pmos_ring_ok: 2 requirements hold"], [], {}),
    ("nmos_ring_ok", "nmos_ring_ok", 0,
     [f"ok   ptap ring (-4.000, -4.000; 4.000, 4.000) um: {ALL_CONTACTS}; holds {NMOS}",
      "rings: PASS nmos_ring_ok: 1 requirement holds"], [], {}),
    ("mixed_devices", "mixed_devices", 0,
     ["holds nmos (15.850, -0.500; 16.150, 0.500) um", f"holds {PMOS}", f"holds {NWELL}",
      "rings: PASS mixed_devices: 3 requirements hold"], [], {}),
    ("nested_ntap_rings", "nested_ntap_rings", 0,
     ["2 closed ntap rings", f"ok   ntap ring (-6.000, -6.000; 6.000, 6.000) um: {ALL_CONTACTS}",
      "rings: PASS"], [], {}),

    # Missing rings
    ("pmos_no_ntap", "pmos_no_ntap", 1,
     ["0 closed ntap rings", f"FAIL {PMOS} sits outside every ntap ring",
      "rings: FAIL pmos_no_ntap: 1 of 2 requirements failed (ntap around pmos)"], [], {}),
    ("pmos_no_ptap", "pmos_no_ptap", 1,
     [f"FAIL {NWELL} sits outside every ptap ring",
      "rings: FAIL pmos_no_ptap: 1 of 2 requirements failed (ptap around nwell)"], [], {}),
    ("nmos_ring_on_nwell", "nmos_ring_on_nwell", 1,
     ["0 closed ptap rings", f"FAIL {NMOS} sits outside every ptap ring", "rings: FAIL"], [], {}),
    ("nmos_ring_no_pmos", "nmos_ring_no_pmos", 1,
     ["FAIL nmos_ring_no_pmos has no pmos", f"holds {NMOS}",
      "rings: FAIL nmos_ring_no_pmos: 1 of 2 requirements failed (ntap around pmos)"], [], {}),

    # Open rings, and the same cuts that leave a 1 nm bridge
    ("ntap_gap", "ntap_gap", 1,
     ["0 closed ntap rings, 1 ntap shape without a hole",
      f"FAIL {PMOS} sits outside every ntap ring", OPEN_NTAP, "rings: FAIL"], [], {}),
    ("ntap_gap_1nm", "ntap_gap_1nm", 1,
     [f"FAIL {PMOS} sits outside every ntap ring", OPEN_NTAP, "rings: FAIL"], [], {}),
    ("ntap_notch_leaves_1nm", "ntap_notch_leaves_1nm", 0,
     [f"ok   {NTAP}: {ALL_CONTACTS}", "rings: PASS"], [], {}),
    ("psd_across_ntap", "psd_across_ntap", 1,
     [f"FAIL {PMOS} sits outside every ntap ring", OPEN_NTAP, "rings: FAIL"], [], {}),
    ("psd_leaves_1nm_of_ntap", "psd_leaves_1nm_of_ntap", 0,
     [f"ok   {NTAP}: {ALL_CONTACTS}", "rings: PASS"], [], {}),

    ("poly_across_ntap", "poly_across_ntap", 1,
     [f"FAIL {PMOS} sits outside every ntap ring", OPEN_NTAP, "rings: FAIL"], [], {}),

    # Contacts and strap
    ("ntap_no_left_contact", "ntap_no_left_contact", 1,
     [f"FAIL {NTAP}: contacts bottom 3, top 3, left 0, right 3", "no contact on the left side",
      "rings: FAIL ntap_no_left_contact: 1 of 2 requirements failed (ntap around pmos)"], [], {}),
    ("ntap_left_contact_flush", "ntap_left_contact_flush", 0,
     [f"ok   {NTAP}: contacts bottom 3, top 3, left 1, right 3", "rings: PASS"], [], {}),
    ("ntap_left_contact_1nm_out", "ntap_left_contact_1nm_out", 1,
     ["left 0", "no contact on the left side", "rings: FAIL"], [], {}),
    ("nested_inner_ring_faulty", "nested_inner_ring_faulty", 1,
     [f"FAIL {NTAP}: contacts bottom 3, top 3, left 0", "no contact on the left side",
      "ok   ntap ring (-6.000, -6.000; 6.000, 6.000) um", "rings: FAIL"], [], {}),
    ("strap_open", "strap_open", 1,
     ["Metal1 not strapped", OPEN_STRAP, "rings: FAIL"], [], {}),
    ("strap_gap_1nm", "strap_gap_1nm", 1,
     ["Metal1 not strapped", OPEN_STRAP, "rings: FAIL"], [], {}),
    ("strap_leaves_1nm", "strap_leaves_1nm", 0,
     [f"ok   {NTAP}: {ALL_CONTACTS}", "rings: PASS"], [], {}),
    ("strap_slotted_closed", "strap_slotted_closed", 0,
     [f"ok   {NTAP}: {ALL_CONTACTS}", "rings: PASS"], [], {}),
    ("strap_cut_with_slot", "strap_cut_with_slot", 1,
     ["Metal1 not strapped", OPEN_STRAP,
      "rings: FAIL strap_cut_with_slot: 1 of 2 requirements failed (ntap around pmos)"], [], {}),

    # The ring's n-well against the pMOS's
    ("ntap_ring_other_well", "ntap_ring_other_well", 1,
     [f"FAIL {NTAP}: {ALL_CONTACTS}; holds {PMOS}", OTHER_WELL,
      "rings: FAIL ntap_ring_other_well: 1 of 2 requirements failed (ntap around pmos)"],
     [], {}),
    ("ntap_wells_bridged", "ntap_wells_bridged", 0,
     [f"ok   {NTAP}: {ALL_CONTACTS}; holds {PMOS}", "rings: PASS ntap_wells_bridged"],
     ["lies outside the ring's n-well"], {}),
    ("ntap_wells_bridge_1nm_short", "ntap_wells_bridge_1nm_short", 1,
     [OTHER_WELL, "rings: FAIL ntap_wells_bridge_1nm_short: 1 of 2 requirements failed"],
     [], {}),

    # Devices outside the ring, alone and beside one inside in both orders
    ("pmos_outside_ring", "pmos_outside_ring", 1,
     [f"FAIL {OUTSIDE_PMOS} sits outside every ntap ring", "rings: FAIL"], ["holds pmos"], {}),
    ("two_pmos_inside_first", "two_pmos_inside_first", 1,
     [f"holds {PMOS}", f"FAIL {OUTSIDE_PMOS} sits outside every ntap ring", "rings: FAIL"],
     [f"FAIL {PMOS}"], {}),
    ("two_pmos_outside_first", "two_pmos_outside_first", 1,
     [f"holds {PMOS}", f"FAIL {OUTSIDE_PMOS} sits outside every ntap ring", "rings: FAIL"],
     [f"FAIL {PMOS}"], {}),

    # Hierarchy in other orientations
    ("pmos_ring_rotated", "pmos_ring_rotated", 0,
     ["ok   ntap ring (16.000, -7.000; 24.000, 1.000) um",
      "holds pmos (19.500, -3.150; 20.500, -2.850) um", "rings: PASS"], [], {}),
    ("pmos_ring_mirrored", "pmos_ring_mirrored", 0,
     ["ok   ntap ring (-11.000, 8.500; -3.000, 16.500) um",
      "holds pmos (-7.150, 12.000; -6.850, 13.000) um", "rings: PASS"], [], {}),
    ("nmos_ring_mirrored", "nmos_ring_mirrored", 0, [f"holds {NMOS}", "rings: PASS"], [], {}),
    ("two_pmos_rotated", "two_pmos_rotated", 1,
     ["holds pmos (-0.500, -0.150; 0.500, 0.150) um",
      "FAIL pmos (-0.500, 5.350; 0.500, 5.650) um sits outside every ntap ring"], [], {}),
    ("no_left_contact_rotated", "no_left_contact_rotated", 1,
     ["contacts bottom 0, top 3, left 3, right 3", "no contact on the bottom side"], [], {}),

    # MIM capacitors in a p+ ring, beside it, flush with it and 1 nm over it
    ("mim_ring_ok", "mim_ring_ok", 0,
     [f"ok   ptap ring (-4.000, -4.000; 4.000, 4.000) um: {ALL_CONTACTS}; holds {MIM}",
      "rings: PASS mim_ring_ok: 1 requirement holds"], [], {}),
    ("mim_outside_ring", "mim_outside_ring", 1,
     ["1 mim, 1 closed ptap ring", f"FAIL {OUTSIDE_MIM} sits outside every ptap ring",
      "rings: FAIL mim_outside_ring: 1 of 1 requirements failed (ptap around mim)"],
     ["holds mim"], {}),
    ("mim_flush_with_ptap", "mim_flush_with_ptap", 0,
     ["holds mim (1.400, -1.000; 3.400, 1.000) um", "rings: PASS"], [], {}),
    ("mim_over_ptap_1nm", "mim_over_ptap_1nm", 1,
     ["FAIL mim (1.401, -1.000; 3.401, 1.000) um sits outside every ptap ring", "rings: FAIL"],
     ["holds mim"], {}),
    ("nmos_ring_no_mim", "nmos_ring_no_mim", 1,
     ["FAIL nmos_ring_no_mim has no mim", f"holds {NMOS}",
      "rings: FAIL nmos_ring_no_mim: 1 of 2 requirements failed (ptap around mim)"], [], {}),

    # Top cell choice
    ("two_tops_chosen", "two_tops", 0, ["rings: PASS pmos_ring_ok"], [], {"top": "pmos_ring_ok"}),
    ("two_tops", "two_tops", 2,
     ["has several top cells (nmos_ring_ok, pmos_ring_ok); name one with --top"], [], {}),
    ("top_not_in_gds", "pmos_ring_ok", 2, ["has no cell named fgmos4"], [], {"top": "fgmos4"}),
    ("cell_not_in_rules", "stranger", 2, ["cell stranger is not named in"], [], {}),

    # Inputs that cannot be read
    ("missing_gds", "no_such_file", 2, ["GDS file missing"], [], {}),
    ("empty_gds", "empty", 2, ["cannot be read"], [], {}),
    ("gds_without_cells", "no_cells", 2, ["has no top cell"], [], {}),
    ("garbled_gds", "garbled", 2, ["cannot be read"], [], {}),
    ("truncated_gds", "truncated", 2, ["cannot be read"], [], {}),
    ("garbled_rules", "pmos_ring_ok", 2, ["is not TOML"], [], {"rules": "garbled.toml"}),
    ("rules_unknown_key", "pmos_ring_ok", 2, ["unknown key width"], [],
     {"rules": "unknown_key.toml"}),
    ("rules_unknown_kind", "pmos_ring_ok", 2, ["unknown kind 'ptab'"], [],
     {"rules": "unknown_kind.toml"}),
    ("rules_unknown_target", "pmos_ring_ok", 2,
     ["unknown target 'pmos_hv' (pmos, nmos, nwell or mim)"], [],
     {"rules": "unknown_target.toml"}),
    ("rules_without_entries", "pmos_ring_ok", 2, ["has no [[ring]] entries"], [],
     {"rules": "no_entries.toml"}),
    ("missing_rules", "pmos_ring_ok", 2, ["rules file missing"], [], {"rules": "no_such.toml"}),

    # Layer tables that cannot be read
    ("no_pdk_root", "pmos_ring_ok", 2, ["PDK_ROOT is not set"], [], {"kit": None}),
    ("missing_layer_table", "pmos_ring_ok", 2, ["kit file missing"], [], {"kit": "empty"}),
    ("garbled_layer_table", "pmos_ring_ok", 2, ["cannot be parsed"], [], {"kit": "garbled"}),
    ("layer_table_without_psd", "pmos_ring_ok", 2, ["has no entry pSD.drawing"], [], {"kit": "no_psd"}),
]


def scratch_kits(scratch):
    """Write kits whose layer table is missing, garbled or short of pSD.drawing."""
    kits = {}
    table = (Path(os.environ["PDK_ROOT"]) / LAYER_TABLE).read_text()
    for name in ["empty", "garbled", "no_psd"]:
        kits[name] = scratch / f"kit_{name}"
        (kits[name] / LAYER_TABLE).parent.mkdir(parents=True)
    (kits["garbled"] / LAYER_TABLE).write_text(table[: len(table) // 2])

    # Drop the pSD.drawing block and keep the rest of the table
    start = table.index("<name>pSD.drawing</name>")
    start = table.rindex("<properties>", 0, start)
    end = table.index("</properties>", start) + len("</properties>")
    (kits["no_psd"] / LAYER_TABLE).write_text(table[:start] + table[end:])
    return kits


def run_case(cases, kits, gds, options):
    command = [PYTHON, str(SCRIPT), str(cases / f"{gds}.gds"),
               "--rules", str(cases / options.get("rules", "rules.toml"))]
    if "top" in options:
        command += ["--top", options["top"]]
    environment = dict(os.environ)
    if "kit" in options:
        environment.pop("PDK_ROOT")
        if options["kit"] is not None:
            environment["PDK_ROOT"] = str(kits[options["kit"]])
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    return result.returncode, result.stdout + result.stderr


def check_case(name, code, output, expected_code, present, absent):
    problems = []
    if code != expected_code:
        problems.append(f"exit {code}, expected {expected_code}")
    for text in present:
        if text not in output:
            problems.append(f"no '{text}'")
    for text in absent:
        if text in output:
            problems.append(f"'{text}' should not be printed")
    lines = output.strip().splitlines()
    if not lines or not lines[-1].startswith(("rings: PASS ", "rings: FAIL ")):
        problems.append("last line is not rings: PASS or rings: FAIL")
    elif lines[-1].startswith("rings: PASS") != (expected_code == 0):
        problems.append("last line disagrees with the exit code")
    return problems


def check_real_rules():
    """Read rules/rings.toml with tomllib and with the check's own reader."""
    path = ROOT / "rules/rings.toml"
    with open(path, "rb") as stream:
        entries = tomllib.load(stream)["ring"]
    cells = {entry["cell"] for entry in entries}
    expected = {"fgmos2", "fgmos3", "hvdevices", "reset_mirror", "output_mirror", "input_pair",
                "cap_array"}
    problems = [] if cells == expected else [f"cells {sorted(cells)}"]

    specification = importlib.util.spec_from_file_location("rings", SCRIPT)
    rings = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(rings)
    rules = rings.read_rules(path)
    print(f"    {len(rules)} requirements: "
          + ", ".join(f"{cell} {kind} around {around}" for cell, kind, around in rules))
    if len(rules) != 12:
        problems.append(f"{len(rules)} requirements, expected 12")
    if ("cap_array", "ptap", "mim") not in rules:
        problems.append("no ptap ring around the MIM of cap_array")
    return problems


def main():
    failed = []
    with tempfile.TemporaryDirectory(prefix="rings-test-") as folder:
        scratch = Path(folder)
        cases = scratch / "cases"
        subprocess.run([PYTHON, str(ROOT / "tests/cases/rings/make_cases.py"), str(cases)],
                       check=True)
        kits = scratch_kits(scratch)

        for name, gds, expected_code, present, absent, options in CASES:
            code, output = run_case(cases, kits, gds, options)
            problems = check_case(name, code, output, expected_code, present, absent)
            last = output.strip().splitlines()[-1] if output.strip() else "(no output)"
            if problems:
                print(f"test {name} ... FAILED")
                for problem in problems:
                    print(f"    {problem}")
                print("    output:")
                for line in output.splitlines():
                    print(f"      {line}")
                failed.append(name)
            else:
                print(f"test {name} ... ok")
                print(f"    {last}")

        # Read the project's own rules file
        try:
            problems = check_real_rules()
        except Exception as error:
            problems = [f"{type(error).__name__}: {error}"]
        if problems:
            print("test real_rules ... FAILED")
            for problem in problems:
                print(f"    {problem}")
            failed.append("real_rules")
        else:
            print("test real_rules ... ok")

    total = len(CASES) + 1
    print(f"rings tests: {total - len(failed)} passed, {len(failed)} failed"
          + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
