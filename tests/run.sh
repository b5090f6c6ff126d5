#!/usr/bin/env bash
# Script tests: the command line, the lint on built and extracted netlists, and the FG figures
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
elemure="$root/target/debug/elemure"
scratch=$(mktemp -d /tmp/elemure-tests.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

check() {
    local name=$1
    shift
    echo "test $name ..."
    if "$@" > "$scratch/$name.out" 2>&1; then
        grep -E "^(simulated|table|tt|ss_cold|ff_hot|fgmos2|fgmos3|hvdevices|  every|  worst|  fgmos|  missing):? " "$scratch/$name.out" | sed 's/^/    /'
        echo "test $name ... ok"
        passed=$((passed + 1))
    else
        echo "test $name ... FAILED"
        sed 's/^/    /' "$scratch/$name.out" | tail -20
        failed=$((failed + 1))
    fi
}

# Run ngspice on a deck in a folder of its own, with the kit's start-up file beside it
spice() {
    local folder=$1 deck=$2
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    (cd "$folder" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$deck" > run.log 2>&1)
    local faults="^Error|[Ee]rror:|too small|aborted|= +failed"
    if grep -q -E "$faults" "$folder/run.log"; then
        echo "ngspice failed on $deck:"
        grep -E "$faults" "$folder/run.log" | head -5
        return 1
    fi
}

# Read a printed figure; a missing one is an error
figure() {
    local log=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3; exit }' "$log")
    if [ -z "$value" ]; then
        echo "figure $name missing from $log" >&2
        return 1
    fi
    echo "$value"
}

# Compare two numbers within a relative tolerance
near() {
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN {
        scale = (b < 0 ? -b : b); if (scale == 0) scale = 1
        difference = a - b; if (difference < 0) difference = -difference
        exit !(difference / scale <= tolerance)
    }'
}

# Run a case that is known to fail; it is listed in signoff/pending and does not fail the run
listed=0
check_miss() {
    local name=$1 row=$2
    shift 2
    grep -q "^$row " signoff/pending || { echo "test $name ... FAILED (no row $row in signoff/pending)"; failed=$((failed + 1)); return; }
    if "$@" > "$scratch/$name.out" 2>&1; then
        echo "test $name ... passes now; take the row $row off signoff/pending"
        failed=$((failed + 1))
    else
        echo "test $name ... listed miss ($row)"
        listed=$((listed + 1))
    fi
}

expect_failure() {
    ! "$@"
}

# Command line

cli_unknown_kit() {
    local out="$scratch/nokit"
    ! "$elemure" build --kit nokit --out "$out" 2> "$scratch/nokit.err" || return 1
    grep -q "unknown kit 'nokit'" "$scratch/nokit.err" || return 1
    [ ! -e "$out" ]
}

cli_no_pdk_root() {
    local out="$scratch/nopdk"
    ! env -u PDK_ROOT "$elemure" build --out "$out" 2> "$scratch/nopdk.err" || return 1
    grep -q "PDK_ROOT is not set" "$scratch/nopdk.err" || return 1
    [ ! -e "$out" ]
}

# Copy the kit's layer table into a scratch kit, with a rule table written by the caller
scratch_kit() {
    local kit="$scratch/$1/ihp-sg13g2/libs.tech/klayout/tech"
    mkdir -p "$kit/drc/rule_decks"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" "$kit/"
    echo "$kit/drc/rule_decks/sg13g2_tech_default.json"
}

cli_missing_kit_file() {
    local out="$scratch/missing_out"
    scratch_kit missing > /dev/null
    ! PDK_ROOT="$scratch/missing" "$elemure" build --out "$out" 2> "$scratch/missing.err" || return 1
    grep -q "kit file missing: .*sg13g2_tech_default.json" "$scratch/missing.err" || return 1
    [ ! -e "$out" ]
}

cli_garbled_kit_file() {
    local out="$scratch/garbled_out" rules
    rules=$(scratch_kit garbled)
    echo '{"drc_rules": {"Cnt_a": 0.16,' > "$rules"
    ! PDK_ROOT="$scratch/garbled" "$elemure" build --out "$out" 2> "$scratch/garbled.err" || return 1
    grep -q "garbled: not JSON" "$scratch/garbled.err" || return 1
    [ ! -e "$out" ]
}

cli_bad_option() {
    ! "$elemure" build --size 3 2> /dev/null && ! "$elemure" lint 2> /dev/null && ! "$elemure" frobnicate 2> /dev/null
}

# Floating-gate lint on the emitted and extracted views

lint_emitted_views() {
    for cell in fgmos2 fgmos3; do
        "$elemure" lint "build/spice/$cell.spice" --min 1 || return 1
    done
}

lint_extracted_views() {
    signoff extract signoff/rmsdc.toml fgmos2 fgmos3 || return 1
    for cell in fgmos2 fgmos3; do
        "$elemure" lint "build/extracted/$cell.spice" --min 1 || return 1
    done
}

# A floating gate whose net is not named fg and that has a resistor is not found
lint_unnamed_gate() {
    expect_failure "$elemure" lint tests/cases/lint/unnamed_gate_with_resistor.sp
}

lint_cases() {
    "$elemure" lint tests/cases/lint/clean_two_input.sp --min 1 || return 1
    for case in resistor_on_gate second_switch capacitors_only garbled_element empty subckt_without_ends; do
        expect_failure "$elemure" lint "tests/cases/lint/$case.sp" || { echo "$case passed"; return 1; }
    done
    expect_failure "$elemure" lint tests/cases/lint/no_such_file.sp || return 1
    expect_failure "$elemure" lint tests/cases/lint/clean_two_input.sp --min 2
}

# The kit's KLayout LVS, the project's own run beside the sign-off's Magic and Netgen

kit_lvs_run() {
    local cell=$1 netlist=$2 folder=$3
    python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" --layout="build/gds/$cell.gds" \
        --netlist="$netlist" --run_dir="$folder" --topcell="$cell" --run_mode=deep > "$folder.log" 2>&1
    grep -q "Comparison mode: PASS (netlists match)" "$folder.log"
}

kit_lvs() {
    local cell
    for cell in fgmos2 fgmos3 hvdevices; do
        kit_lvs_run "$cell" "build/cdl/$cell.cdl" "$scratch/kit_lvs_$cell" || { echo "$cell does not match"; return 1; }
        echo "$cell: netlists match"
    done
}

kit_lvs_catches_a_moved_unit() {
    # Move one unit of IN2 onto IN1: the sizes no longer match
    local netlist="$scratch/moved.cdl"
    sed '0,/^CC1 fg IN2 /s//CC1 fg IN1 /' build/cdl/fgmos2.cdl > "$netlist"
    ! cmp -s "$netlist" build/cdl/fgmos2.cdl || return 1
    expect_failure kit_lvs_run fgmos2 "$netlist" "$scratch/kit_lvs_moved"
}

# FG bench figures on stand-in gates, and second measurements of the drift

fg_measure() {
    python3 tests/fg_measure_test.py
}

fg_drift() {
    python3 tests/fg_drift_test.py
}

# FG figure table from a run's report, values and record

figures_run() {
    python3 doc/figures.py "tests/cases/figures/$1/rmsdc" > "$scratch/figures_$1.out" 2>&1
}

# Print a row's limit and corner cells of a written table, joined by bars
figures_cells() {
    awk -v row="$1" '
        /^   \* - / { inside = ($3 == row); next }
        inside && /^     - / { sub(/^     - /, ""); cells = cells (cells == "" ? "" : "|") $0 }
        END { print cells }
    ' "$2"
}

# Run a case that must fail, and look for its message
figures_refused() {
    local name=$1 message=$2
    ! figures_run "$name" || { echo "$name was accepted"; return 1; }
    grep -q "$message" "$scratch/figures_$name.out" || { cat "$scratch/figures_$name.out"; return 1; }
}

figures_missing_report() {
    figures_refused missing_report "no report in"
}

figures_garbled_report() {
    figures_refused garbled_report "report.json is not JSON" || return 1
    figures_refused garbled_values "values.csv line 3: value '0.15o675' is not a number"
}

figures_mismatched_record() {
    figures_refused mismatched_record "is not the report that .*rmsdc.run.json records"
}

figures_failed_corner() {
    figures_run failed_corner || { cat "$scratch/figures_failed_corner.out"; return 1; }
    local out="$scratch/figures_failed_corner.out" row expected cells
    for row in "fg_refresh_error|at most 0.36 mV|no value|failed|no value" \
        "fg2_w1_error|at most 12 %|9.128|not run|not run" \
        "fg_injection|at most 36 mV (printed only)|no value|failed|no value"; do
        expected=${row#*|}
        cells=$(figures_cells "${row%%|*}" "$out")
        echo "table ${row%%|*}: $cells"
        [ "$cells" = "$expected" ] || { echo "expected $expected"; return 1; }
    done
}

figures_good_run() {
    figures_run good || { cat "$scratch/figures_good.out"; return 1; }
    local out="$scratch/figures_good.out"
    grep -q "(signoff 1.6c) on commit 1111111," "$out" || { head -4 "$out"; return 1; }
    ! grep -q "rms_error" "$out" || { echo "a row of another bench is in the table"; return 1; }
    [ "$(figures_cells fg_refresh_error "$out")" = "at most 0.36 mV|0.04145|0.1567|0.03541" ]
}

# One weight against the hand calculation, on the schematic at tt

fg_weight_hand() {
    local folder="$scratch/weight"
    mkdir -p "$folder"
    sed -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e "s|\$ROOT|$root|g" tests/cases/fg_weight/weight.sp > "$folder/deck.sp"
    spice "$folder" deck.sp || return 1
    local simulated hand
    simulated=$(figure "$folder/run.log" w1) || return 1

    # Take C_in = 2 x (1.5 fF/um2 x 2.53^2 + 0.04 fF/um x 4 x 2.53) and 1.57 fF/um2 of gate over 16 um2
    hand=$(awk 'BEGIN { unit = 1.5 * 2.53 * 2.53 + 0.04 * 4 * 2.53; c = 2 * unit; print c / (2 * c + 1.57 * 16) }')
    echo "simulated weight $simulated, hand $hand"
    near "$simulated" "$hand" 0.1
}

check cli_unknown_kit cli_unknown_kit
check cli_no_pdk_root cli_no_pdk_root
check cli_missing_kit_file cli_missing_kit_file
check cli_garbled_kit_file cli_garbled_kit_file
check cli_bad_option cli_bad_option
check lint_cases lint_cases
check lint_emitted_views lint_emitted_views
check lint_extracted_views lint_extracted_views
check kit_lvs kit_lvs
check kit_lvs_catches_a_moved_unit kit_lvs_catches_a_moved_unit
check_miss lint_unnamed_gate miss:lint_unnamed_gate lint_unnamed_gate
check fg_measure fg_measure
check fg_drift fg_drift
check figures_missing_report figures_missing_report
check figures_garbled_report figures_garbled_report
check figures_mismatched_record figures_mismatched_record
check figures_failed_corner figures_failed_corner
check figures_good_run figures_good_run
check fg_weight_hand fg_weight_hand

echo "listed misses: $listed"
echo "scripts: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
