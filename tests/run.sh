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
        grep -E "^(simulated|table|tt|ss_cold|ff_hot|fgmos2|fgmos3|hvdevices|case|sweep|  every|  worst|  fgmos|  missing|  simulated|rules_test|rings tests|[a-z0-9_]+_sigma):? " "$scratch/$name.out" | sed 's/^/    /'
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
    echo "set num_threads=1" >> "$folder/.spiceinit"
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

# A floating gate whose net is not named fg, with a resistor to VSS
lint_unnamed_gate() {
    lint_case fail unnamed_gate_with_resistor "FAIL gate: reset switch X1, 2 capacitors; DC path through R1 to VSS"
}

# Run one elemure command on a case of tests/cases/COMMAND; it must pass or fail as told, and its
# report or error must hold the text
command_case() {
    local command=$1 expected=$2 case=$3 text=$4
    shift 4
    local out="$scratch/${command}_$case.out"
    if "$elemure" "$command" "tests/cases/$command/$case.sp" "$@" > "$out" 2>&1; then
        [ "$expected" = pass ] || { echo "$case passed:"; cat "$out"; return 1; }
    else
        [ "$expected" = fail ] || { echo "$case failed:"; cat "$out"; return 1; }
    fi
    grep -q -F -- "$text" "$out" || { echo "$case: no '$text' in:"; cat "$out"; return 1; }
    echo "case $case: ${expected}es as it should" | sed 's/failes/fails/'
}

lint_case() {
    command_case lint "$@"
}

lint_cases() {
    # Clean cells
    lint_case pass clean_two_input "ok   fg: reset switch X1, 2 capacitors" --min 1 || return 1
    lint_case pass hierarchy_two_cells "PASS fgpair: 2 floating gates, 0 failures" || return 1
    lint_case pass magic_extracted "PASS fgpair_flat: 2 floating gates, 0 failures" || return 1
    lint_case pass rc_extracted_gate "ok   fg: reset switch X1, 9 capacitors, 4 wire resistors" || return 1
    lint_case pass resistor_to_itself "ok   FG: reset switch X1, 2 capacitors" || return 1
    lint_case pass mixed_case_gate "ok   FG: reset switch X1, 2 capacitors" || return 1
    lint_case pass wire_at_limit "ok   fg: reset switch X1, 2 capacitors, 1 wire resistor" || return 1
    lint_case pass miller_amplifier "PASS miller: 0 floating gates, 0 failures" || return 1
    lint_case pass exported_gate_resistor_in_parent "PASS fgport: 0 floating gates" --top fgport || return 1
    lint_case pass series_switches "ok   fg: reset switch X1, 2 capacitors" || return 1

    # DC paths
    lint_case fail resistor_on_gate "FAIL fg: reset switch X1, 2 capacitors; DC path through R1 to d" || return 1
    lint_case fail wire_above_limit "DC path through R1 to fg.n1" || return 1
    lint_case fail kit_resistor_on_gate "DC path through X2 to vss" || return 1
    lint_case fail kit_diode_on_gate "DC path through XD1 to vss" || return 1
    lint_case fail several_paths_on_gate "DC path through X2 to n6, n7" || return 1
    lint_case fail rfcmim_on_gate "FAIL gb: reset switch X3, 1 capacitor; DC path through XC2 to sub" || return 1
    lint_case fail bulk_on_gate "FAIL fg: reset switch X1, 2 capacitors; bulk of X2 to d2, vss" || return 1
    lint_case fail exported_gate_resistor_in_parent "FAIL g1: reset switch x1.X1, 2 capacitors; DC path through Rbias to vss" || return 1
    lint_case fail global_gate_resistor "FAIL fgx: reset switch x1.X1, 2 capacitors; DC path through x2.R1 to n1" || return 1

    # Switches
    lint_case fail second_switch "second switch (X1 to r, X2 to r2)" || return 1
    lint_case fail shorted_switch "shorted switch X1" || return 1
    lint_case fail capacitors_only "FAIL n7: no switch, 2 capacitors; no reset switch" || return 1
    lint_case fail diode_switch_gate_on_gate "diode-connected switch X1 to r" || return 1
    lint_case fail diode_switch_gate_on_far_node "diode-connected switch X1 to r" || return 1
    lint_case fail switch_gate_on_supply "switch X1 to r, gate on rail vdd" || return 1
    lint_case fail switch_gate_on_ground "switch X1 to r, gate on rail 0" || return 1
    lint_case fail top_level_global_supply "switch X1 to r, gate on rail vdd" || return 1
    lint_case fail gates_joined_by_switch "FAIL ga: switches X1, 2 capacitors; switch X1 joins gates ga and gb" || return 1
    lint_case fail switch_to_undriven_node "switch X1 to nc, which nothing else drives" || return 1

    # Input that cannot be read
    lint_case fail truncated_instance "unknown subckt at line 7: fg is neither defined in this file nor a device of the kit" || return 1
    lint_case fail stray_text_line "garbled netlist at line 7: unexpected word \`fgcell\` after Done" || return 1
    lint_case fail unknown_subckt "unknown subckt at line 6: leakres" || return 1
    lint_case fail kit_device_wrong_pins "wrong pin count at line 6: X2 has 2 pins but rppd has 3" || return 1
    lint_case fail instance_too_few_pins "wrong pin count at line 3: X0 has 3 pins but sg13_hv_pmos has 4" || return 1
    lint_case fail hierarchy_wrong_pins "wrong pin count at line 10: x2 has 5 pins but fgcell has 6" || return 1
    lint_case fail garbled_element "unknown element \`Q1\`" || return 1
    lint_case fail mos_too_few_nodes "M1 needs 4 nodes and a model" || return 1
    lint_case fail instance_without_subckt "instance without a subckt name" || return 1
    lint_case fail ends_without_subckt ".ends without .subckt" || return 1
    lint_case fail subckt_without_ends ".subckt open has no .ends" || return 1
    lint_case fail recursive_subckt "recursive subckt definition: ping -> pong -> ping" || return 1
    lint_case fail comments_only "netlist has no elements" || return 1
    lint_case fail empty "netlist is empty" || return 1
    lint_case fail no_such_file "cannot read netlist" || return 1
    lint_case fail clean_two_input "FAIL fgcell: 1 floating gate (2 required), 0 failures" --min 2
}

# Every subckt of the kit's ngspice models is a device that the lint knows, with its pin count
lint_kit_devices() {
    local models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" deck="$scratch/kit_devices.sp" count
    {
        echo "* one instance of every subckt of the kit's models"
        awk 'tolower($1) == ".subckt" { pins = 0; for (i = 3; i <= NF; i++) if ($i !~ /=/) pins++; print tolower($2), pins }' \
            "$models"/*.lib | sort -u |
            awk '{ line = "X" NR; for (i = 1; i <= $2; i++) line = line " x" NR "_" i; print line, $1 }'
    } > "$deck"
    count=$(grep -c "^X" "$deck")
    [ "$count" -gt 0 ] || { echo "no subckts found under $models"; return 1; }
    "$elemure" lint "$deck" || return 1
    echo "case kit_devices: $count subckts of the kit read"

    # Refuse a name that the kit does not define
    printf '* not a kit device\nX1 a b sg13_hv_resistor\n' > "$scratch/not_kit.sp"
    expect_failure "$elemure" lint "$scratch/not_kit.sp"
}

# Known holes of the lint, listed in signoff/pending
lint_wire_to_driven_node() {
    expect_failure "$elemure" lint tests/cases/lint/gate_wire_to_driven_node.sp
}

lint_reset_to_rail() {
    expect_failure "$elemure" lint tests/cases/lint/gate_reset_to_rail.sp
}

lint_gate_split_by_resistor() {
    expect_failure "$elemure" lint tests/cases/lint/gate_split_by_resistor.sp
}

lint_top_level_supply() {
    expect_failure "$elemure" lint tests/cases/lint/top_level_gate_on_supply.sp
}

# Coupling report: capacitance from each floating gate to a named net

coupling_case() {
    command_case coupling "$@"
}

coupling_cases() {
    # Sum 30 aF and 20 aF, written in both orders of their nets, and leave out D
    coupling_case pass two_wiring_caps "fg to RSTB: 0.0500 fF" --net RSTB || return 1
    coupling_case pass two_wiring_caps "fg to D: 0.1000 fF" --net D || return 1
    coupling_case pass gate_split_by_wire "fg to RSTB: 0.0200 fF" --net RSTB || return 1
    coupling_case fail two_wiring_caps "no net NOPE in the netlist" --net NOPE || return 1
    coupling_case fail kit_capacitor_to_net "capacitor XC1 joins fg and RSTB but has no value to sum" --net RSTB || return 1
    coupling_case fail no_gate "no floating gate in the netlist" --net B || return 1
    coupling_case fail garbled "line 3" --net RSTB || return 1
    coupling_case fail no_such_file "cannot read netlist" --net RSTB
}

# Equal within 2 % of the larger, as the gate's coupling to RSTB must be in every FG-MOS of a loop
same_coupling() {
    awk -v a="$1" -v b="$2" 'BEGIN { high = (a > b ? a : b); low = (a > b ? b : a); exit !(high > 0 && (high - low) <= 0.02 * high) }'
}

coupling_limit() {
    same_coupling 0.0500 0.0491 && same_coupling 0.0491 0.0500 || return 1
    ! same_coupling 0.0500 0.0489 && ! same_coupling 0.0489 0.0500 || return 1
    ! same_coupling 0 0 || return 1
    echo "case limit: 1.8 % apart passes and 2.2 % fails, in both orders"
}

# The extracted gates' coupling to RSTB in fgmos2 and fgmos3, which the release step follows
coupling_to_reset() {
    local cell value values=()
    signoff extract signoff/rmsdc.toml fgmos2 fgmos3 > "$scratch/coupling_extract.log" 2>&1 || { cat "$scratch/coupling_extract.log"; return 1; }
    for cell in fgmos2 fgmos3; do
        value=$("$elemure" coupling "build/extracted/$cell.spice" --net RSTB | awk '$1 == "fg" && $2 == "to" { print $4 }') || return 1
        [ -n "$value" ] || { echo "$cell: no coupling of fg to RSTB"; return 1; }
        echo "$cell: fg to RSTB $value fF"
        values+=("$value")
    done
    same_coupling "${values[0]}" "${values[1]}"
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
    for cell in fgmos2 fgmos3 hvdevices reset_mirror output_mirror input_pair cap_array; do
        kit_lvs_run "$cell" "build/cdl/$cell.cdl" "$scratch/kit_lvs_$cell" || { echo "$cell does not match"; return 1; }
        echo "$cell: netlists match"
    done
}

kit_lvs_catches_a_moved_unit() {
    # Move one unit of IN2 onto IN1: the sizes no longer match
    local netlist="$scratch/moved.cdl"
    sed '0,/^CC1 IN2 fg /s//CC1 IN1 fg /' build/cdl/fgmos2.cdl > "$netlist"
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

# One short case of the signal-path study, judged against the rms_error row

study_short() {
    python3 study/rms_sweep.py "$scratch/study_short.json" --folder "$scratch/study" --short --workers 1 || return 1
    python3 study/check_short.py "$scratch/study_short.json"
}

check cli_unknown_kit cli_unknown_kit
check cli_no_pdk_root cli_no_pdk_root
check cli_missing_kit_file cli_missing_kit_file
check cli_garbled_kit_file cli_garbled_kit_file
check cli_bad_option cli_bad_option
check lint_cases lint_cases
check lint_unnamed_gate lint_unnamed_gate
check lint_kit_devices lint_kit_devices
check lint_emitted_views lint_emitted_views
check lint_extracted_views lint_extracted_views
check kit_lvs kit_lvs
check kit_lvs_catches_a_moved_unit kit_lvs_catches_a_moved_unit
check_miss lint_wire_to_driven_node miss:lint_wire_to_driven_node lint_wire_to_driven_node
check_miss lint_reset_to_rail miss:lint_reset_to_rail lint_reset_to_rail
check_miss lint_gate_split_by_resistor miss:lint_gate_split_by_resistor lint_gate_split_by_resistor
check_miss lint_top_level_supply miss:lint_top_level_supply lint_top_level_supply
check coupling_cases coupling_cases
check coupling_limit coupling_limit
check coupling_to_reset coupling_to_reset
check rules_scripts "${PYTHON_EXE:-python3}" tests/rules_test.py
check rings_script "${PYTHON_EXE:-python3}" tests/rings_test.py
check fg_measure fg_measure
check fg_drift fg_drift
check figures_missing_report figures_missing_report
check figures_garbled_report figures_garbled_report
check figures_mismatched_record figures_mismatched_record
check figures_failed_corner figures_failed_corner
check figures_good_run figures_good_run
check figures_bench python3 tests/figures_test.py
check fg_weight_hand fg_weight_hand
check matching_scripts python3 tests/matching_test.py
check matching python3 tests/matching.py
check study_scripts python3 tests/study_test.py
check study_short study_short

echo "listed misses: $listed"
echo "scripts: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
