//! Floating-gate DC-path check

use std::collections::HashMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use thiserror::Error;

use crate::netlist::{self, DeviceKind, FlatNetlist, NetlistError, Terminal};

#[derive(Debug, Error)]
pub enum LintError {
    #[error("cannot read netlist {}: {source}", path.display())]
    Read {
        path: PathBuf,
        source: std::io::Error,
    },
    #[error(transparent)]
    Netlist(#[from] NetlistError),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum FailureKind {
    NoResetSwitch,
    ExtraSwitch,
    DcPath,
}

impl fmt::Display for FailureKind {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        let text = match self {
            Self::NoResetSwitch => "no reset switch",
            Self::ExtraSwitch => "second switch",
            Self::DcPath => "DC path",
        };
        formatter.write_str(text)
    }
}

/// Failure on one gate
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GateFailure {
    pub net: String,
    pub kind: FailureKind,
    pub elements: Vec<String>,
}

impl fmt::Display for GateFailure {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            formatter,
            "{}: {} ({})",
            self.net,
            self.kind,
            self.elements.join(", ")
        )
    }
}

/// Pins on one net
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct FloatingGate {
    pub net: String,
    /// MOS gates here
    pub gates: Vec<String>,
    /// MOS channels here
    pub switches: Vec<String>,
    pub channel_pins: usize,
    pub capacitors: Vec<String>,
    /// Other DC elements
    pub dc_elements: Vec<String>,
}

impl FloatingGate {
    fn new(net: &str) -> Self {
        Self {
            net: net.to_string(),
            gates: Vec::new(),
            switches: Vec::new(),
            channel_pins: 0,
            capacitors: Vec::new(),
            dc_elements: Vec::new(),
        }
    }

    pub fn reset_switch(&self) -> Option<&str> {
        match self.switches.as_slice() {
            [switch] if self.channel_pins == 1 => Some(switch),
            _ => None,
        }
    }

    pub fn capacitor_count(&self) -> usize {
        self.capacitors.len()
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LintReport {
    pub cell: String,
    pub gates: Vec<FloatingGate>,
    pub failures: Vec<GateFailure>,
    pub min_gates: usize,
}

impl LintReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && self.gates.len() >= self.min_gates
    }

    pub fn failures_on<'a>(&'a self, net: &'a str) -> impl Iterator<Item = &'a GateFailure> + 'a {
        self.failures
            .iter()
            .filter(move |failure| failure.net == net)
    }
}

impl fmt::Display for LintReport {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        // Write one line per gate
        for gate in &self.gates {
            let failures: Vec<&GateFailure> = self.failures_on(&gate.net).collect();
            let status = if failures.is_empty() { "ok  " } else { "FAIL" };
            let switch = match (gate.reset_switch(), gate.switches.is_empty()) {
                (Some(switch), _) => format!("reset switch {switch}"),
                (None, true) => "no switch".to_string(),
                (None, false) => format!("switches {}", gate.switches.join(", ")),
            };
            write!(
                formatter,
                "{status} {}: {switch}, {}",
                gate.net,
                count(gate.capacitor_count(), "capacitor")
            )?;
            for failure in failures {
                write!(
                    formatter,
                    "; {} ({})",
                    failure.kind,
                    failure.elements.join(", ")
                )?;
            }
            writeln!(formatter)?;
        }

        // Write the summary line
        let status = if self.passed() { "PASS" } else { "FAIL" };
        write!(
            formatter,
            "{status} {}: {}",
            self.cell,
            count(self.gates.len(), "floating gate")
        )?;
        if self.min_gates > 0 {
            write!(formatter, " ({} required)", self.min_gates)?;
        }
        write!(formatter, ", {}", count(self.failures.len(), "failure"))
    }
}

fn count(number: usize, noun: &str) -> String {
    if number == 1 {
        format!("{number} {noun}")
    } else {
        format!("{number} {noun}s")
    }
}

/// Check floating gates of the top cell
pub fn check_floating_gates(text: &str, top: Option<&str>) -> Result<LintReport, LintError> {
    check_floating_gates_min(text, top, 0)
}

/// Check, requiring `min_gates` gates
pub fn check_floating_gates_min(
    text: &str,
    top: Option<&str>,
    min_gates: usize,
) -> Result<LintReport, LintError> {
    // Flatten, then find gates
    let flat = netlist::parse(text)?.flatten(top)?;

    let gates: Vec<FloatingGate> = collect_nets(&flat)
        .into_iter()
        .filter(|net| is_floating_gate(&flat, net))
        .collect();
    let failures = gates.iter().flat_map(failures_of).collect();

    Ok(LintReport {
        cell: flat.cell_name().to_string(),
        gates,
        failures,
        min_gates,
    })
}

/// Read and check a netlist file
pub fn check_file(path: impl AsRef<Path>, top: Option<&str>) -> Result<LintReport, LintError> {
    let path = path.as_ref();
    let text = fs::read_to_string(path).map_err(|source| LintError::Read {
        path: path.to_path_buf(),
        source,
    })?;
    check_floating_gates(&text, top)
}

// Net usage

/// Sort pins onto nets
fn collect_nets(flat: &FlatNetlist) -> Vec<FloatingGate> {
    let mut nets: Vec<FloatingGate> = Vec::new();
    let mut index: HashMap<String, usize> = HashMap::new();

    for device in &flat.devices {
        for (terminal, net) in &device.terminals {
            let slot = *index.entry(net.to_ascii_lowercase()).or_insert_with(|| {
                nets.push(FloatingGate::new(net));
                nets.len() - 1
            });
            let usage = &mut nets[slot];
            let name = &device.name;

            // Skip the cap_rfcmim substrate pin like a MOS bulk, since it
            // reaches the plates only through capacitance.
            match (device.kind, terminal) {
                (DeviceKind::Mos, Terminal::Gate) => push_unique(&mut usage.gates, name),
                (DeviceKind::Mos, Terminal::Drain | Terminal::Source) => {
                    usage.channel_pins += 1;
                    push_unique(&mut usage.switches, name);
                }
                (DeviceKind::Mos | DeviceKind::Capacitor, Terminal::Bulk) => {}
                (DeviceKind::Capacitor, _) => push_unique(&mut usage.capacitors, name),
                _ => push_unique(&mut usage.dc_elements, name),
            }
        }
    }
    nets
}

fn push_unique(names: &mut Vec<String>, name: &str) {
    if !names.iter().any(|existing| existing == name) {
        names.push(name.to_string());
    }
}

/// Internal gate net, named fg or isolated
fn is_floating_gate(flat: &FlatNetlist, net: &FloatingGate) -> bool {
    if flat.is_external(&net.net) || net.gates.is_empty() {
        return false;
    }
    let isolated = net.channel_pins == 0 && net.dc_elements.is_empty();
    has_floating_gate_name(&net.net) || isolated
}

/// Match fg and digits, last component
pub fn has_floating_gate_name(net: &str) -> bool {
    let last = net
        .rsplit(['.', '/', ':', '_'])
        .next()
        .unwrap_or(net)
        .to_ascii_lowercase();
    last.strip_prefix("fg")
        .is_some_and(|digits| digits.chars().all(|character| character.is_ascii_digit()))
}

fn failures_of(gate: &FloatingGate) -> Vec<GateFailure> {
    let mut failures = Vec::new();
    let mut fail = |kind, elements: Vec<String>| {
        failures.push(GateFailure {
            net: gate.net.clone(),
            kind,
            elements,
        })
    };

    if gate.channel_pins == 0 {
        fail(
            FailureKind::NoResetSwitch,
            [gate.gates.clone(), gate.capacitors.clone()].concat(),
        );
    }
    if gate.channel_pins > 1 {
        fail(FailureKind::ExtraSwitch, gate.switches.clone());
    }
    if !gate.dc_elements.is_empty() {
        fail(FailureKind::DcPath, gate.dc_elements.clone());
    }
    failures
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = include_str!("../../../tests/cases/lint/clean_two_input.sp");
    const RESISTOR: &str = include_str!("../../../tests/cases/lint/resistor_on_gate.sp");
    const SECOND_SWITCH: &str = include_str!("../../../tests/cases/lint/second_switch.sp");
    const SHORTED_SWITCH: &str = include_str!("../../../tests/cases/lint/shorted_switch.sp");
    const CAPACITORS_ONLY: &str = include_str!("../../../tests/cases/lint/capacitors_only.sp");
    const HIERARCHY: &str = include_str!("../../../tests/cases/lint/hierarchy_two_cells.sp");
    const MAGIC: &str = include_str!("../../../tests/cases/lint/magic_extracted.sp");
    const OPAQUE: &str = include_str!("../../../tests/cases/lint/opaque_instance.sp");
    const EMPTY: &str = include_str!("../../../tests/cases/lint/empty.sp");
    const GARBLED: &str = include_str!("../../../tests/cases/lint/garbled_element.sp");
    const UNCLOSED: &str = include_str!("../../../tests/cases/lint/subckt_without_ends.sp");
    const SHORT_PINS: &str = include_str!("../../../tests/cases/lint/instance_too_few_pins.sp");
    const WRONG_PINS: &str = include_str!("../../../tests/cases/lint/hierarchy_wrong_pins.sp");

    fn case_path(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../tests/cases/lint")
            .join(name)
    }

    fn only_failure(report: &LintReport) -> &GateFailure {
        assert_eq!(report.failures.len(), 1, "{report}");
        &report.failures[0]
    }

    #[test]
    fn clean_two_input_cell_passes() {
        eprintln!("lint: clean two-input cell");
        let report = check_floating_gates(CLEAN, None).unwrap();

        assert!(report.passed(), "{report}");
        assert_eq!(report.cell, "fgcell");
        assert_eq!(report.gates.len(), 1);
        let gate = &report.gates[0];
        assert_eq!(gate.net, "fg");
        assert_eq!(gate.reset_switch(), Some("X1"));
        assert_eq!(gate.gates, ["X0"]);
        assert_eq!(gate.capacitor_count(), 2);
        assert_eq!(
            report.to_string(),
            "ok   fg: reset switch X1, 2 capacitors\nPASS fgcell: 1 floating gate, 0 failures"
        );
    }

    #[test]
    fn clean_cell_passes_from_file() {
        eprintln!("lint: clean cell read from its file");
        let report = check_file(case_path("clean_two_input.sp"), Some("fgcell")).unwrap();
        assert!(report.passed(), "{report}");
    }

    #[test]
    fn resistor_on_gate_fails() {
        eprintln!("lint: resistor from the floating gate");
        let report = check_floating_gates(RESISTOR, None).unwrap();

        assert!(!report.passed());
        let failure = only_failure(&report);
        assert_eq!(failure.net, "fg");
        assert_eq!(failure.kind, FailureKind::DcPath);
        assert_eq!(failure.elements, ["R1"]);
        assert!(
            report
                .to_string()
                .contains("FAIL fg: reset switch X1, 2 capacitors; DC path (R1)"),
            "{report}"
        );
    }

    #[test]
    fn second_switch_fails() {
        eprintln!("lint: second switch on one gate");
        let report = check_floating_gates(SECOND_SWITCH, None).unwrap();

        let failure = only_failure(&report);
        assert_eq!(failure.kind, FailureKind::ExtraSwitch);
        assert_eq!(failure.elements, ["X1", "X2"]);
        assert_eq!(report.gates[0].reset_switch(), None);
    }

    #[test]
    fn switch_with_both_ends_on_gate_fails() {
        eprintln!("lint: one switch with drain and source on the gate");
        let report = check_floating_gates(SHORTED_SWITCH, None).unwrap();

        let failure = only_failure(&report);
        assert_eq!(failure.kind, FailureKind::ExtraSwitch);
        assert_eq!(failure.elements, ["X1"]);
        assert_eq!(report.gates[0].channel_pins, 2);
    }

    #[test]
    fn gate_with_only_capacitors_is_found_and_fails() {
        eprintln!("lint: unnamed gate with capacitors only");
        let report = check_floating_gates(CAPACITORS_ONLY, None).unwrap();

        assert_eq!(report.gates.len(), 1);
        assert_eq!(report.gates[0].net, "n7");
        let failure = only_failure(&report);
        assert_eq!(failure.kind, FailureKind::NoResetSwitch);
        assert_eq!(failure.elements, ["X0", "XC1", "XC2"]);
        assert!(
            report
                .to_string()
                .starts_with("FAIL n7: no switch, 2 capacitors; no reset switch"),
            "{report}"
        );
    }

    #[test]
    fn hierarchical_cells_are_flattened() {
        eprintln!("lint: two FG cells in a parent");
        let report = check_floating_gates(HIERARCHY, None).unwrap();

        assert!(report.passed(), "{report}");
        assert_eq!(report.cell, "fgpair");
        let nets: Vec<&str> = report.gates.iter().map(|gate| gate.net.as_str()).collect();
        assert_eq!(nets, ["x1.fg", "x2.fg"]);
        let switches: Vec<Option<&str>> = report
            .gates
            .iter()
            .map(FloatingGate::reset_switch)
            .collect();
        assert_eq!(switches, [Some("x1.X1"), Some("x2.X1")]);
    }

    #[test]
    fn magic_extracted_netlist_passes() {
        eprintln!("lint: Magic flat netlist with parasitics");
        let report = check_floating_gates(MAGIC, None).unwrap();

        assert!(report.passed(), "{report}");
        let summary: Vec<(&str, Option<&str>, usize)> = report
            .gates
            .iter()
            .map(|gate| {
                (
                    gate.net.as_str(),
                    gate.reset_switch(),
                    gate.capacitor_count(),
                )
            })
            .collect();
        assert_eq!(
            summary,
            [("x1_fg", Some("X1"), 5), ("x2_fg", Some("X5"), 4)]
        );
    }

    #[test]
    fn opaque_instance_on_gate_fails() {
        eprintln!("lint: undefined subckt on the gate");
        let report = check_floating_gates(OPAQUE, None).unwrap();

        let failure = only_failure(&report);
        assert_eq!(failure.kind, FailureKind::DcPath);
        assert_eq!(failure.elements, ["X2"]);
    }

    #[test]
    fn missing_file_fails() {
        eprintln!("lint: missing file");
        let path = case_path("no_such_netlist.sp");
        let error = check_file(&path, None).unwrap_err();

        assert!(matches!(error, LintError::Read { .. }), "{error:?}");
        assert!(error.to_string().contains("no_such_netlist.sp"), "{error}");
    }

    #[test]
    fn empty_file_fails() {
        eprintln!("lint: empty file");
        let error = check_floating_gates(EMPTY, None).unwrap_err();
        assert_eq!(error.to_string(), "netlist is empty");
    }

    #[test]
    fn garbled_line_fails() {
        eprintln!("lint: garbled line");
        let error = check_floating_gates(GARBLED, None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "garbled netlist at line 4: unknown element `Q1`: `Q1 a b`"
        );
    }

    #[test]
    fn subckt_without_ends_fails() {
        eprintln!("lint: .subckt without .ends");
        let error = check_floating_gates(UNCLOSED, None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "garbled netlist at line 2: .subckt open has no .ends: `.subckt open a b`"
        );
    }

    #[test]
    fn instance_with_too_few_pins_fails() {
        eprintln!("lint: kit transistor with too few pins");
        let error = check_floating_gates(SHORT_PINS, None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "wrong pin count at line 3: X0 has 3 pins but sg13_hv_pmos has 4: `X0 d fg vdd sg13_hv_pmos w=4u l=4u`"
        );
    }

    #[test]
    fn subckt_instance_with_wrong_pins_fails() {
        eprintln!("lint: subckt instance with too few pins");
        let error = check_floating_gates(WRONG_PINS, None).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("line 10"), "{message}");
        assert!(
            message.contains("x2 has 5 pins but fgcell has 6"),
            "{message}"
        );
    }

    #[test]
    fn min_gates_fails_one_past_the_count() {
        eprintln!("lint: min_gates 3 with 2 gates present");
        let report = check_floating_gates_min(HIERARCHY, None, 3).unwrap();

        assert!(!report.passed());
        assert!(report.failures.is_empty());
        assert!(
            report
                .to_string()
                .ends_with("FAIL fgpair: 2 floating gates (3 required), 0 failures"),
            "{report}"
        );
    }

    #[test]
    fn min_gates_passes_at_the_count() {
        eprintln!("lint: min_gates 2 with 2 gates present");
        let report = check_floating_gates_min(HIERARCHY, None, 2).unwrap();
        assert!(report.passed(), "{report}");
    }

    #[test]
    fn floating_gate_names() {
        eprintln!("lint: floating-gate net names");
        for name in ["fg", "FG2", "x1.fg", "x1_fg", "x3/fg", "x4:fg12"] {
            assert!(has_floating_gate_name(name), "{name} should match");
        }
        for name in ["fga", "xfg", "fg_1", "x1.fgb", "gate"] {
            assert!(!has_floating_gate_name(name), "{name} should not match");
        }
    }
}
