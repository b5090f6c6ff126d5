//! Floating-gate DC-path check

use std::cmp::Ordering;
use std::collections::HashMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use thiserror::Error;

use crate::cell::Cell;
use crate::emit;
use crate::netlist::{self, DeviceKind, FlatNetlist, NetlistError, Terminal};

/// Largest plain R card, in ohms, that joins two nets into one node. It sits well above every
/// wire piece of an extraction, since the kit's Magic rules give at most 0.135 Ohm per square
/// of metal and 22 Ohm per contact or via.
pub const WIRE_LIMIT_OHMS: f64 = 1000.0;

#[derive(Debug, Error)]
pub enum LintError {
    #[error("cannot read netlist {}: {source}", path.display())]
    Read {
        path: PathBuf,
        source: std::io::Error,
    },
    #[error(transparent)]
    Netlist(#[from] NetlistError),
    #[error(transparent)]
    Emit(#[from] emit::EmitError),
    #[error("coupling: {0}")]
    Coupling(String),
    #[error("cell {cell}: {}", join(.mismatches))]
    Declaration {
        cell: String,
        mismatches: Vec<GateMismatch>,
    },
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum FailureKind {
    NoResetSwitch,
    ExtraSwitch,
    DcPath,
    Bulk,
    DiodeConnected,
    GateOnRail,
    JoinsGates,
    ShortedSwitch,
    UndrivenFarNode,
}

impl fmt::Display for FailureKind {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        let text = match self {
            Self::NoResetSwitch => "no reset switch",
            Self::ExtraSwitch => "second switch",
            Self::DcPath => "DC path",
            Self::Bulk => "bulk on the gate",
            Self::DiodeConnected => "diode-connected switch",
            Self::GateOnRail => "switch gate on a rail",
            Self::JoinsGates => "switch between gates",
            Self::ShortedSwitch => "shorted switch",
            Self::UndrivenFarNode => "switch to an undriven node",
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
    /// Far ends of the path, one per switch for a second switch
    pub far_nodes: Vec<String>,
    /// Gate node of a switch whose gate is on a rail
    pub rail: Option<String>,
}

impl GateFailure {
    fn new(net: &str, kind: FailureKind, elements: Vec<String>, far_nodes: Vec<String>) -> Self {
        Self {
            net: net.to_string(),
            kind,
            elements,
            far_nodes,
            rail: None,
        }
    }

    /// The path in words, without the gate
    pub fn path(&self) -> String {
        let elements = self.elements.join(", ");
        let far = self.far_nodes.join(", ");
        let to = if far.is_empty() {
            String::new()
        } else {
            format!(" to {far}")
        };
        match self.kind {
            FailureKind::NoResetSwitch => "no reset switch".to_string(),
            FailureKind::ExtraSwitch => {
                let pairs: Vec<String> = self
                    .elements
                    .iter()
                    .zip(&self.far_nodes)
                    .map(|(switch, far)| format!("{switch} to {far}"))
                    .collect();
                format!("second switch ({})", pairs.join(", "))
            }
            FailureKind::DcPath => format!("DC path through {elements}{to}"),
            FailureKind::Bulk => format!("bulk of {elements}{to}"),
            FailureKind::DiodeConnected => format!("diode-connected switch {elements}{to}"),
            FailureKind::GateOnRail => format!(
                "switch {elements}{to}, gate on rail {}",
                self.rail.as_deref().unwrap_or_default()
            ),
            FailureKind::JoinsGates => {
                format!("switch {elements} joins gates {} and {far}", self.net)
            }
            FailureKind::ShortedSwitch => {
                format!("shorted switch {elements}, both channel ends on the gate")
            }
            FailureKind::UndrivenFarNode => {
                format!("switch {elements}{to}, which nothing else drives")
            }
        }
    }
}

impl fmt::Display for GateFailure {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{}: {}", self.net, self.path())
    }
}

/// One floating gate and what sits on it
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct FloatingGate {
    pub net: String,
    /// Every net of the node, wire pieces included
    pub nets: Vec<String>,
    /// MOS gates here
    pub gates: Vec<String>,
    /// MOS channels here
    pub switches: Vec<String>,
    pub capacitors: Vec<String>,
    /// Wire resistors inside the node
    pub wires: Vec<String>,
    reset: Option<String>,
}

impl FloatingGate {
    pub fn reset_switch(&self) -> Option<&str> {
        self.reset.as_deref()
    }

    pub fn capacitor_count(&self) -> usize {
        self.capacitors.len()
    }

    /// Whether one of the node's nets has this name
    pub fn has_net(&self, name: &str) -> bool {
        self.nets.iter().any(|net| net.eq_ignore_ascii_case(name))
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

    pub fn gate(&self, net: &str) -> Option<&FloatingGate> {
        self.gates.iter().find(|gate| gate.has_net(net))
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
            if !gate.wires.is_empty() {
                write!(formatter, ", {}", count(gate.wires.len(), "wire resistor"))?;
            }
            for failure in failures {
                write!(formatter, "; {}", failure.path())?;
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

fn join(mismatches: &[GateMismatch]) -> String {
    let texts: Vec<String> = mismatches.iter().map(ToString::to_string).collect();
    texts.join("; ")
}

/// A difference between the gates that a cell declares and those that the lint finds
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum GateMismatch {
    NotFound(String),
    NotDeclared(String),
}

impl fmt::Display for GateMismatch {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Self::NotFound(net) => write!(
                formatter,
                "declared floating gate {net} is not found by the lint"
            ),
            Self::NotDeclared(net) => write!(
                formatter,
                "net {net} is a floating gate that the cell does not declare"
            ),
        }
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
    let flat = netlist::parse(text)?.flatten(top)?;
    let circuit = Circuit::new(&flat);

    // Find the gates by structure, then check each
    let candidates: Vec<bool> = (0..circuit.nodes.len())
        .map(|node| circuit.is_candidate(node))
        .collect();
    let mut gates = Vec::new();
    let mut failures = Vec::new();
    for node in (0..circuit.nodes.len()).filter(|&node| candidates[node]) {
        let (gate, mut found) = circuit.check_gate(node, &candidates);
        gates.push(gate);
        found.sort_by(|a, b| {
            a.kind
                .cmp(&b.kind)
                .then_with(|| natural_list(&a.elements, &b.elements))
        });
        failures.push(found);
    }

    // Order gates by name so that card order does not matter
    let mut order: Vec<usize> = (0..gates.len()).collect();
    order.sort_by(|&a, &b| natural(&gates[a].net, &gates[b].net));
    let failures = order
        .iter()
        .flat_map(|&index| failures[index].clone())
        .collect();
    let gates = order.iter().map(|&index| gates[index].clone()).collect();

    Ok(LintReport {
        cell: flat.cell_name().to_string(),
        gates,
        failures,
        min_gates,
    })
}

/// Capacitance in fF from each floating gate to one named net.
///
/// It sums the C cards that join the gate's node to the net's node, which in an extracted
/// netlist are the wiring and overlap capacitors. A kit capacitor between the two has no value
/// to sum, and is an error rather than a silent zero, as is a net that the netlist lacks.
pub fn coupling(text: &str, top: Option<&str>, net: &str) -> Result<Vec<(String, f64)>, LintError> {
    let flat = netlist::parse(text)?.flatten(top)?;
    let circuit = Circuit::new(&flat);
    let target = circuit
        .nodes
        .iter()
        .position(|node| node.names.iter().any(|name| name.eq_ignore_ascii_case(net)))
        .ok_or_else(|| LintError::Coupling(format!("no net {net} in the netlist")))?;

    // Sum the capacitors between each gate and the net
    let mut gates: Vec<(String, f64)> = Vec::new();
    for node in (0..circuit.nodes.len()).filter(|&node| circuit.is_candidate(node)) {
        let mut farads = 0.0;
        for (index, device) in flat.devices.iter().enumerate() {
            let nodes = &circuit.node_of[index];
            let joins = nodes.contains(&node) && nodes.contains(&target) && node != target;
            if !joins {
                continue;
            }
            match (device.kind, device.value) {
                (DeviceKind::Capacitor, Some(value)) => farads += value,
                (DeviceKind::KitCapacitor | DeviceKind::Capacitor, _) => {
                    return Err(LintError::Coupling(format!(
                        "capacitor {} joins {} and {net} but has no value to sum",
                        device.name, circuit.nodes[node].name
                    )))
                }
                _ => {}
            }
        }
        gates.push((circuit.nodes[node].name.clone(), farads * 1e15));
    }
    if gates.is_empty() {
        return Err(LintError::Coupling(
            "no floating gate in the netlist".into(),
        ));
    }
    gates.sort_by(|a, b| natural(&a.0, &b.0));
    Ok(gates)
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

/// Compare the gates found with those a cell declares
pub fn compare_declared(report: &LintReport, declared: &[String]) -> Vec<GateMismatch> {
    let mut mismatches: Vec<GateMismatch> = declared
        .iter()
        .filter(|net| report.gate(net).is_none())
        .map(|net| GateMismatch::NotFound(net.clone()))
        .collect();
    mismatches.extend(
        report
            .gates
            .iter()
            .filter(|gate| !declared.iter().any(|net| gate.has_net(net)))
            .map(|gate| GateMismatch::NotDeclared(gate.net.clone())),
    );
    mismatches
}

/// Lint a cell's SPICE view and compare its gates with the declared ones
pub fn check_cell(cell: &Cell) -> Result<LintReport, LintError> {
    let spice = emit::spice(cell)?;
    let report = check_floating_gates_min(&spice, Some(&cell.name), cell.floating_gates.len())?;
    let mismatches = compare_declared(&report, &cell.floating_gates);
    if !mismatches.is_empty() {
        return Err(LintError::Declaration {
            cell: cell.name.clone(),
            mismatches,
        });
    }
    Ok(report)
}

// Nodes

/// One node: nets joined by name and by wire resistors
struct Node {
    name: String,
    names: Vec<String>,
    ground: bool,
    port: bool,
    external: bool,
    rail: bool,
    /// Device and terminal index of each pin
    pins: Vec<(usize, usize)>,
    wires: Vec<String>,
}

struct Circuit<'a> {
    flat: &'a FlatNetlist,
    /// Node of each device terminal
    node_of: Vec<Vec<usize>>,
    nodes: Vec<Node>,
}

fn is_wire(device: &netlist::Device) -> bool {
    device.kind == DeviceKind::Resistor
        && device.model.is_none()
        && device
            .value
            .is_some_and(|ohms| (0.0..=WIRE_LIMIT_OHMS).contains(&ohms))
}

fn find(parent: &mut [usize], mut net: usize) -> usize {
    while parent[net] != net {
        parent[net] = parent[parent[net]];
        net = parent[net];
    }
    net
}

impl<'a> Circuit<'a> {
    fn new(flat: &'a FlatNetlist) -> Self {
        // Number the nets, ignoring case, with every ground name as one
        let mut index: HashMap<String, usize> = HashMap::new();
        let mut spellings: Vec<Vec<String>> = Vec::new();
        let net_of: Vec<Vec<usize>> = flat
            .devices
            .iter()
            .map(|device| {
                device
                    .terminals
                    .iter()
                    .map(|(_, net)| {
                        let key = if netlist::is_ground(net) {
                            "0".to_string()
                        } else {
                            net.to_ascii_lowercase()
                        };
                        let id = *index.entry(key).or_insert_with(|| {
                            spellings.push(Vec::new());
                            spellings.len() - 1
                        });
                        if !spellings[id].contains(net) {
                            spellings[id].push(net.clone());
                        }
                        id
                    })
                    .collect()
            })
            .collect();

        // Join the nets of each wire resistor
        let mut parent: Vec<usize> = (0..spellings.len()).collect();
        for (device, nets) in flat.devices.iter().zip(&net_of) {
            if is_wire(device) {
                let (a, b) = (find(&mut parent, nets[0]), find(&mut parent, nets[1]));
                parent[a] = b;
            }
        }

        // Number the nodes
        let mut node_index: HashMap<usize, usize> = HashMap::new();
        let mut nodes: Vec<Node> = Vec::new();
        let mut node_of_net = vec![0; spellings.len()];
        for net in 0..spellings.len() {
            let root = find(&mut parent, net);
            let node = *node_index.entry(root).or_insert_with(|| {
                nodes.push(Node {
                    name: String::new(),
                    names: Vec::new(),
                    ground: false,
                    port: false,
                    external: false,
                    rail: false,
                    pins: Vec::new(),
                    wires: Vec::new(),
                });
                nodes.len() - 1
            });
            node_of_net[net] = node;
            nodes[node].names.extend(spellings[net].iter().cloned());
        }
        let node_of: Vec<Vec<usize>> = net_of
            .iter()
            .map(|nets| nets.iter().map(|&net| node_of_net[net]).collect())
            .collect();

        // Sort pins and wires onto nodes
        for (device_index, device) in flat.devices.iter().enumerate() {
            if is_wire(device) {
                let node = node_of[device_index][0];
                nodes[node].wires.push(device.name.clone());
                continue;
            }
            for (terminal, &node) in node_of[device_index].iter().enumerate() {
                nodes[node].pins.push((device_index, terminal));
            }
        }

        // Mark ground, ports and rails, and name each node
        for node in &mut nodes {
            node.ground = node.names.iter().any(|name| netlist::is_ground(name));
            node.port = node.names.iter().any(|name| flat.is_port(name));
            node.external = node.port || node.names.iter().any(|name| flat.is_global(name));
            let bulk = node.pins.iter().any(|&(device, terminal)| {
                let device = &flat.devices[device];
                device.kind == DeviceKind::Mos && device.terminals[terminal].0 == Terminal::Bulk
            });
            node.rail = node.ground || (node.external && bulk);
            node.name = display_name(&node.names, flat);
        }

        Self {
            flat,
            node_of,
            nodes,
        }
    }

    fn device(&self, index: usize) -> &netlist::Device {
        &self.flat.devices[index]
    }

    fn terminal(&self, device: usize, terminal: usize) -> Terminal {
        self.device(device).terminals[terminal].0
    }

    /// Nodes of a device's terminals that match, in order
    fn nodes_where(&self, device: usize, wanted: impl Fn(Terminal) -> bool) -> Vec<usize> {
        self.device(device)
            .terminals
            .iter()
            .zip(&self.node_of[device])
            .filter(|((terminal, _), _)| wanted(*terminal))
            .map(|(_, &node)| node)
            .collect()
    }

    /// Channel ends of a MOS other than this node
    fn channel_far(&self, device: usize, node: usize) -> Vec<usize> {
        self.nodes_where(device, |terminal| {
            matches!(terminal, Terminal::Drain | Terminal::Source)
        })
        .into_iter()
        .filter(|&far| far != node)
        .collect()
    }

    /// Nodes that a terminal reaches through its device at DC, this node left out
    fn conducting_far(&self, device: usize, terminal: usize, node: usize) -> Vec<usize> {
        let own = self.terminal(device, terminal);
        let partners: Vec<usize> = match (self.device(device).kind, own) {
            // Take the channel and the junctions to the bulk, never the gate
            (DeviceKind::Mos, Terminal::Gate) => Vec::new(),
            (DeviceKind::Mos, _) => self.nodes_where(device, |terminal| terminal != Terminal::Gate),

            // Take the controlled output only, since E and G sense their inputs without current
            (
                DeviceKind::ControlledSource,
                Terminal::ControlPositive | Terminal::ControlNegative,
            ) => Vec::new(),
            (DeviceKind::ControlledSource, _) => self.nodes_where(device, |terminal| {
                matches!(terminal, Terminal::Positive | Terminal::Negative)
            }),

            // Join the substrate pin to the MINUS plate, as the kit's cap_rfcmim model does
            // through 1 GOhm and the varactor's well through its diode.
            (DeviceKind::KitCapacitor | DeviceKind::Capacitor, Terminal::Positive) => Vec::new(),
            (DeviceKind::KitCapacitor | DeviceKind::Capacitor, Terminal::Negative) => {
                self.nodes_where(device, |terminal| terminal == Terminal::Bulk)
            }
            (DeviceKind::KitCapacitor | DeviceKind::Capacitor, _) => {
                self.nodes_where(device, |terminal| terminal == Terminal::Negative)
            }
            _ => self.node_of[device].clone(),
        };
        let mut far: Vec<usize> = partners.into_iter().filter(|&far| far != node).collect();
        far.sort_unstable();
        far.dedup();
        far
    }

    /// External, or reached by a pin of another device that carries DC current off the node
    fn is_driven_apart_from(&self, node: usize, device: usize) -> bool {
        let this = &self.nodes[node];
        this.ground
            || this.external
            || this.pins.iter().any(|&(other, terminal)| {
                other != device
                    && (self.device(other).kind == DeviceKind::Pad
                        || !self.conducting_far(other, terminal, node).is_empty())
            })
    }

    fn names(&self, nodes: &[usize]) -> Vec<String> {
        let mut names: Vec<String> = nodes
            .iter()
            .map(|&node| self.nodes[node].name.clone())
            .collect();
        names.sort_by(|a, b| natural(a, b));
        names.dedup();
        names
    }

    /// Internal node with a MOS gate and a coupling capacitor, not driven by a channel to a rail
    fn is_candidate(&self, node: usize) -> bool {
        let this = &self.nodes[node];
        if this.ground || this.port {
            return false;
        }

        let mut gate = false;
        let mut coupling = false;
        for &(device, terminal) in &this.pins {
            let kind = self.device(device).kind;
            match (kind, self.terminal(device, terminal)) {
                (DeviceKind::Mos, Terminal::Gate) => gate = true,
                (DeviceKind::Mos, Terminal::Drain | Terminal::Source) => {
                    let driven = self
                        .channel_far(device, node)
                        .iter()
                        .any(|&far| self.nodes[far].rail);
                    if driven {
                        return false;
                    }
                }
                (DeviceKind::KitCapacitor, plate @ (Terminal::Positive | Terminal::Negative)) => {
                    let other = if plate == Terminal::Positive {
                        Terminal::Negative
                    } else {
                        Terminal::Positive
                    };
                    coupling |= self
                        .nodes_where(device, |terminal| terminal == other)
                        .iter()
                        .any(|&far| far != node && !self.nodes[far].rail);
                }
                _ => {}
            }
        }
        gate && coupling
    }

    /// Check one candidate gate
    fn check_gate(&self, node: usize, candidates: &[bool]) -> (FloatingGate, Vec<GateFailure>) {
        let this = &self.nodes[node];
        let net = this.name.as_str();
        let mut gates = Vec::new();
        let mut capacitors = Vec::new();
        let mut channels: Vec<usize> = Vec::new();
        let mut failures = Vec::new();

        // Sort the pins into gates, plates, channels and DC paths
        for &(device, terminal) in &this.pins {
            let kind = self.device(device).kind;
            let name = self.device(device).name.clone();
            match (kind, self.terminal(device, terminal)) {
                (DeviceKind::Mos, Terminal::Gate) => push_unique(&mut gates, name),
                (DeviceKind::Mos, Terminal::Drain | Terminal::Source) => {
                    if !channels.contains(&device) {
                        channels.push(device);
                    }
                }
                (DeviceKind::Mos, _) => {
                    let far = self.names(&self.conducting_far(device, terminal, node));
                    failures.push(GateFailure::new(net, FailureKind::Bulk, vec![name], far));
                }
                (DeviceKind::Pad, _) => {
                    failures.push(GateFailure::new(
                        net,
                        FailureKind::DcPath,
                        vec![name],
                        Vec::new(),
                    ));
                }
                (_, terminal_kind) => {
                    let plate = matches!(terminal_kind, Terminal::Positive | Terminal::Negative);
                    if plate && matches!(kind, DeviceKind::KitCapacitor | DeviceKind::Capacitor) {
                        push_unique(&mut capacitors, name.clone());
                    }
                    let far = self.conducting_far(device, terminal, node);
                    if !far.is_empty() {
                        let far = self.names(&far);
                        failures.push(GateFailure::new(net, FailureKind::DcPath, vec![name], far));
                    }
                }
            }
        }

        // Judge each channel on the gate as a reset switch
        let mut resets: Vec<(String, String)> = Vec::new();
        for &device in &channels {
            let name = self.device(device).name.clone();
            let far = self.channel_far(device, node);
            let Some(&far) = far.first() else {
                let failure =
                    GateFailure::new(net, FailureKind::ShortedSwitch, vec![name], Vec::new());
                failures.push(failure);
                continue;
            };
            let far_name = self.nodes[far].name.clone();
            let control = self.nodes_where(device, |terminal| terminal == Terminal::Gate)[0];
            let fail =
                |kind| GateFailure::new(net, kind, vec![name.clone()], vec![far_name.clone()]);

            if control == node || control == far {
                failures.push(fail(FailureKind::DiodeConnected));
            } else if self.nodes[control].rail {
                let mut failure = fail(FailureKind::GateOnRail);
                failure.rail = Some(self.nodes[control].name.clone());
                failures.push(failure);
            } else if candidates[far] {
                failures.push(fail(FailureKind::JoinsGates));
            } else if !self.is_driven_apart_from(far, device) {
                failures.push(fail(FailureKind::UndrivenFarNode));
            } else {
                resets.push((name, far_name));
            }
        }

        // Require exactly one reset switch
        let mut switches: Vec<String> = channels
            .iter()
            .map(|&device| self.device(device).name.clone())
            .collect();
        for list in [&mut gates, &mut capacitors, &mut switches] {
            list.sort_by(|a, b| natural(a, b));
        }
        resets.sort_by(|a, b| natural(&a.0, &b.0));
        if channels.is_empty() {
            let elements = [gates.clone(), capacitors.clone()].concat();
            failures.push(GateFailure::new(
                net,
                FailureKind::NoResetSwitch,
                elements,
                Vec::new(),
            ));
        }
        if resets.len() > 1 {
            let (switches, far): (Vec<String>, Vec<String>) = resets.iter().cloned().unzip();
            failures.push(GateFailure::new(
                net,
                FailureKind::ExtraSwitch,
                switches,
                far,
            ));
        }

        let mut nets = this.names.clone();
        nets.sort_by(|a, b| natural(a, b));
        let mut wires = this.wires.clone();
        wires.sort_by(|a, b| natural(a, b));

        let gate = FloatingGate {
            net: net.to_string(),
            nets,
            gates,
            switches,
            capacitors,
            wires,
            reset: match resets.as_slice() {
                [(switch, _)] => Some(switch.clone()),
                _ => None,
            },
        };
        (gate, failures)
    }
}

fn push_unique(names: &mut Vec<String>, name: String) {
    if !names.contains(&name) {
        names.push(name);
    }
}

/// Name a node by ground, port, global, then the shortest net, so that card order does not matter
fn display_name(names: &[String], flat: &FlatNetlist) -> String {
    let rank = |name: &String| {
        if netlist::is_ground(name) {
            0
        } else if flat.is_port(name) {
            1
        } else if flat.is_global(name) {
            2
        } else {
            3
        }
    };
    names
        .iter()
        .min_by(|a, b| {
            rank(a)
                .cmp(&rank(b))
                .then(a.len().cmp(&b.len()))
                .then_with(|| natural(a, b))
        })
        .cloned()
        .unwrap_or_default()
}

/// Compare names with their digit runs as numbers, so that X2 comes before X10
fn natural(a: &str, b: &str) -> Ordering {
    let (mut left, mut right) = (a.chars().peekable(), b.chars().peekable());
    while let (Some(&x), Some(&y)) = (left.peek(), right.peek()) {
        if x.is_ascii_digit() && y.is_ascii_digit() {
            let take = |chars: &mut std::iter::Peekable<std::str::Chars>| {
                let mut digits = String::new();
                while let Some(digit) = chars.next_if(char::is_ascii_digit) {
                    digits.push(digit);
                }
                let trimmed = digits.trim_start_matches('0').to_string();
                (trimmed.len(), trimmed)
            };
            let order = take(&mut left).cmp(&take(&mut right));
            if order != Ordering::Equal {
                return order;
            }
            continue;
        }
        let order = x.to_ascii_lowercase().cmp(&y.to_ascii_lowercase());
        if order != Ordering::Equal {
            return order;
        }
        left.next();
        right.next();
    }
    left.count().cmp(&right.count()).then_with(|| a.cmp(b))
}

fn natural_list(a: &[String], b: &[String]) -> Ordering {
    a.iter()
        .zip(b)
        .map(|(x, y)| natural(x, y))
        .find(|order| *order != Ordering::Equal)
        .unwrap_or_else(|| a.len().cmp(&b.len()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Device, Direction, MosFlavour};
    use crate::geom::{Length, Rect};

    fn case_path(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../tests/cases/lint")
            .join(name)
    }

    fn case(name: &str) -> String {
        fs::read_to_string(case_path(name)).unwrap()
    }

    fn lint(name: &str) -> LintReport {
        check_floating_gates(&case(name), None).unwrap()
    }

    fn only_failure(report: &LintReport) -> &GateFailure {
        assert_eq!(report.failures.len(), 1, "{report}");
        &report.failures[0]
    }

    fn assert_failure(
        failure: &GateFailure,
        net: &str,
        kind: FailureKind,
        elements: &[&str],
        far: &[&str],
    ) {
        assert_eq!(failure.net, net, "{failure}");
        assert_eq!(failure.kind, kind, "{failure}");
        assert_eq!(failure.elements, elements, "{failure}");
        assert_eq!(failure.far_nodes, far, "{failure}");
    }

    /// Reverse the element cards of every subckt, keeping the dot lines in place
    fn reversed(text: &str) -> String {
        let mut lines: Vec<&str> = Vec::new();
        let mut cards: Vec<&str> = Vec::new();
        for line in text.lines() {
            let element = !line.is_empty() && !line.starts_with(['.', '*', '+']);
            if element {
                cards.push(line);
                continue;
            }
            lines.extend(cards.drain(..).rev());
            lines.push(line);
        }
        lines.extend(cards.drain(..).rev());
        lines.join("\n")
    }

    fn assert_same_in_reverse(name: &str) {
        let forward = lint(name).to_string();
        let backward = check_floating_gates(&reversed(&case(name)), None)
            .unwrap()
            .to_string();
        assert_ne!(reversed(&case(name)), case(name));
        assert_eq!(forward, backward);
    }

    // Clean cells

    #[test]
    fn clean_two_input_cell_passes() {
        eprintln!("lint: clean two-input cell");
        let report = lint("clean_two_input.sp");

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
    fn hierarchical_cells_are_flattened() {
        eprintln!("lint: two FG cells in a parent");
        let report = lint("hierarchy_two_cells.sp");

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
        let report = lint("magic_extracted.sp");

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
    fn rc_extracted_gate_passes() {
        eprintln!("lint: gate split into pieces by extracted wire resistors");
        let report = lint("rc_extracted_gate.sp");

        assert!(report.passed(), "{report}");
        assert_eq!(report.gates.len(), 1);
        let gate = &report.gates[0];
        assert_eq!(gate.net, "fg");
        assert_eq!(gate.nets, ["fg", "fg.n1", "fg.n2", "fg.n3", "fg.n4"]);
        assert_eq!(gate.wires, ["R0", "R1", "R2", "R3"]);
        assert_eq!(gate.gates, ["X0"]);
        assert_eq!(gate.reset_switch(), Some("X1"));
        assert_eq!(
            gate.capacitors,
            ["C0", "C1", "C2", "C3", "C4", "X2", "X3", "X4", "X5"]
        );
        assert!(
            report
                .to_string()
                .starts_with("ok   fg: reset switch X1, 9 capacitors, 4 wire resistors"),
            "{report}"
        );
    }

    #[test]
    fn rc_extracted_gate_passes_in_reverse_order() {
        eprintln!("lint: extracted pieces with the cards in reverse order");
        assert_same_in_reverse("rc_extracted_gate.sp");
    }

    #[test]
    fn resistor_to_itself_passes() {
        eprintln!("lint: resistor from the gate to itself");
        let report = lint("resistor_to_itself.sp");

        assert!(report.passed(), "{report}");
        assert_eq!(report.gates[0].reset_switch(), Some("X1"));
    }

    #[test]
    fn mixed_case_gate_passes() {
        eprintln!("lint: one gate spelt FG and fg");
        let report = lint("mixed_case_gate.sp");

        assert!(report.passed(), "{report}");
        assert_eq!(report.gates.len(), 1);
        assert_eq!(report.gates[0].net, "FG");
        assert_eq!(report.gates[0].nets, ["FG", "fg"]);
        assert_eq!(report.gates[0].capacitor_count(), 2);
        assert_same_in_reverse("mixed_case_gate.sp");
    }

    #[test]
    fn miller_amplifier_has_no_gates() {
        eprintln!("lint: amplifier with a Miller capacitor, every node driven");
        let report = lint("miller_amplifier.sp");

        assert!(report.passed(), "{report}");
        assert!(report.gates.is_empty(), "{report}");
    }

    #[test]
    fn exported_gate_is_a_port_of_its_own_cell() {
        eprintln!("lint: cell that exports its gate, linted alone");
        let report =
            check_floating_gates(&case("exported_gate_resistor_in_parent.sp"), Some("fgport"))
                .unwrap();

        assert!(report.passed(), "{report}");
        assert!(report.gates.is_empty(), "{report}");
    }

    // Wire limit

    #[test]
    fn resistor_at_wire_limit_is_a_wire() {
        eprintln!("lint: 1 kOhm between gate pieces");
        let report = lint("wire_at_limit.sp");

        assert!(report.passed(), "{report}");
        assert_eq!(report.gates[0].wires, ["R1"]);
        assert_eq!(report.gates[0].reset_switch(), Some("X1"));
    }

    #[test]
    fn resistor_just_above_wire_limit_is_a_dc_path() {
        eprintln!("lint: 1.001 kOhm between gate pieces");
        let report = lint("wire_above_limit.sp");

        assert_eq!(report.failures.len(), 2, "{report}");
        assert_failure(
            &report.failures[0],
            "fg",
            FailureKind::NoResetSwitch,
            &["X0", "XC1", "XC2"],
            &[],
        );
        assert_failure(
            &report.failures[1],
            "fg",
            FailureKind::DcPath,
            &["R1"],
            &["fg.n1"],
        );
    }

    // DC paths

    #[test]
    fn resistor_on_gate_fails() {
        eprintln!("lint: resistor from the floating gate");
        let report = lint("resistor_on_gate.sp");

        assert!(!report.passed());
        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::DcPath,
            &["R1"],
            &["d"],
        );
        assert!(
            report
                .to_string()
                .contains("FAIL fg: reset switch X1, 2 capacitors; DC path through R1 to d"),
            "{report}"
        );
    }

    #[test]
    fn unnamed_gate_with_resistor_fails() {
        eprintln!("lint: gate on a net not named fg, with a resistor to VSS");
        let report = lint("unnamed_gate_with_resistor.sp");

        assert_failure(
            only_failure(&report),
            "gate",
            FailureKind::DcPath,
            &["R1"],
            &["VSS"],
        );
        assert_eq!(report.gates[0].reset_switch(), Some("X1"));
    }

    #[test]
    fn kit_resistor_on_gate_fails() {
        eprintln!("lint: kit resistor rppd on the gate");
        let report = lint("kit_resistor_on_gate.sp");
        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::DcPath,
            &["X2"],
            &["vss"],
        );
    }

    #[test]
    fn kit_diode_on_gate_fails() {
        eprintln!("lint: kit antenna diode on the gate");
        let report = lint("kit_diode_on_gate.sp");
        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::DcPath,
            &["XD1"],
            &["vss"],
        );
    }

    #[test]
    fn every_conducting_element_on_gate_fails() {
        eprintln!(
            "lint: diode, sources, inductor, bipolar on the gate; E input and C card allowed"
        );
        let report = lint("several_paths_on_gate.sp");

        let paths: Vec<(&str, &str)> = report
            .failures
            .iter()
            .map(|failure| {
                assert_eq!(failure.kind, FailureKind::DcPath, "{failure}");
                (failure.elements[0].as_str(), failure.far_nodes[0].as_str())
            })
            .collect();
        assert_eq!(
            paths,
            [
                ("B1", "n4"),
                ("D1", "vss"),
                ("I1", "n2"),
                ("L1", "n3"),
                ("V1", "n1"),
                ("X2", "n6")
            ]
        );
        assert_eq!(report.failures[5].far_nodes, ["n6", "n7"]);
        assert_eq!(report.gates[0].capacitors, ["C9", "XC1", "XC2"]);
        assert_eq!(report.gates[0].reset_switch(), Some("X1"));
    }

    #[test]
    fn rfcmim_minus_plate_leaks_to_its_substrate_pin() {
        eprintln!("lint: gates on the PLUS and MINUS plates of cap_rfcmim");
        let report = lint("rfcmim_on_gate.sp");

        let nets: Vec<&str> = report.gates.iter().map(|gate| gate.net.as_str()).collect();
        assert_eq!(nets, ["ga", "gb"]);
        assert_failure(
            only_failure(&report),
            "gb",
            FailureKind::DcPath,
            &["XC2"],
            &["sub"],
        );
    }

    #[test]
    fn bulk_on_gate_fails() {
        eprintln!("lint: second MOS with its bulk on the gate");
        let report = lint("bulk_on_gate.sp");

        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::Bulk,
            &["X2"],
            &["d2", "vss"],
        );
        assert_eq!(report.gates[0].reset_switch(), Some("X1"));
        assert!(
            report.to_string().contains("; bulk of X2 to d2, vss"),
            "{report}"
        );
    }

    #[test]
    fn exported_gate_with_resistor_in_parent_fails() {
        eprintln!("lint: gate exported as a port, resistor in the parent");
        let report = lint("exported_gate_resistor_in_parent.sp");

        assert_eq!(report.cell, "fgparent");
        assert_failure(
            only_failure(&report),
            "g1",
            FailureKind::DcPath,
            &["Rbias"],
            &["vss"],
        );
        assert_eq!(report.gates[0].reset_switch(), Some("x1.X1"));
    }

    #[test]
    fn global_gate_with_resistor_fails() {
        eprintln!("lint: gate on a .global net with a resistor in another cell");
        let report = lint("global_gate_resistor.sp");

        assert_failure(
            only_failure(&report),
            "fgx",
            FailureKind::DcPath,
            &["x2.R1"],
            &["n1"],
        );
    }

    // Switches

    #[test]
    fn second_switch_fails() {
        eprintln!("lint: second switch on one gate");
        let report = lint("second_switch.sp");

        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::ExtraSwitch,
            &["X1", "X2"],
            &["r", "r2"],
        );
        assert_eq!(report.gates[0].reset_switch(), None);
        assert!(
            report
                .to_string()
                .contains("second switch (X1 to r, X2 to r2)"),
            "{report}"
        );
        assert_same_in_reverse("second_switch.sp");
    }

    #[test]
    fn switch_with_both_ends_on_gate_fails() {
        eprintln!("lint: one switch with drain and source on the gate");
        let report = lint("shorted_switch.sp");

        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::ShortedSwitch,
            &["X1"],
            &[],
        );
        assert_eq!(report.gates[0].switches, ["X1"]);
    }

    #[test]
    fn gate_with_only_capacitors_is_found_and_fails() {
        eprintln!("lint: unnamed gate with capacitors only");
        let report = lint("capacitors_only.sp");

        assert_eq!(report.gates.len(), 1);
        assert_eq!(report.gates[0].net, "n7");
        assert_failure(
            only_failure(&report),
            "n7",
            FailureKind::NoResetSwitch,
            &["X0", "XC1", "XC2"],
            &[],
        );
        assert!(
            report
                .to_string()
                .starts_with("FAIL n7: no switch, 2 capacitors; no reset switch"),
            "{report}"
        );
    }

    #[test]
    fn diode_connected_switch_fails() {
        eprintln!("lint: switch with its gate on the floating gate");
        let report = lint("diode_switch_gate_on_gate.sp");
        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::DiodeConnected,
            &["X1"],
            &["r"],
        );
        assert_eq!(report.gates[0].reset_switch(), None);
    }

    #[test]
    fn switch_with_gate_on_far_node_fails() {
        eprintln!("lint: switch with its gate on its far node");
        let report = lint("diode_switch_gate_on_far_node.sp");
        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::DiodeConnected,
            &["X1"],
            &["r"],
        );
    }

    #[test]
    fn switch_gate_on_supply_fails() {
        eprintln!("lint: nMOS switch with its gate on VDD");
        let report = lint("switch_gate_on_supply.sp");

        let failure = only_failure(&report);
        assert_failure(failure, "fg", FailureKind::GateOnRail, &["X1"], &["r"]);
        assert_eq!(failure.rail.as_deref(), Some("vdd"));
        assert!(
            report
                .to_string()
                .contains("switch X1 to r, gate on rail vdd"),
            "{report}"
        );
    }

    #[test]
    fn switch_gate_on_ground_fails() {
        eprintln!("lint: pMOS switch with its gate on ground");
        let report = lint("switch_gate_on_ground.sp");

        let failure = only_failure(&report);
        assert_failure(failure, "fg", FailureKind::GateOnRail, &["X1"], &["r"]);
        assert_eq!(failure.rail.as_deref(), Some("0"));
    }

    #[test]
    fn switch_gate_on_global_supply_of_a_deck_fails() {
        eprintln!("lint: deck without a top cell, switch gate on a .global supply");
        let report = lint("top_level_global_supply.sp");

        assert_eq!(report.cell, "top level");
        let failure = only_failure(&report);
        assert_failure(failure, "fg", FailureKind::GateOnRail, &["X1"], &["r"]);
        assert_eq!(failure.rail.as_deref(), Some("vdd"));
    }

    #[test]
    fn gates_joined_by_a_switch_fail() {
        eprintln!("lint: two gates joined only by a switch");
        let report = lint("gates_joined_by_switch.sp");

        assert_eq!(report.failures.len(), 2, "{report}");
        assert_failure(
            &report.failures[0],
            "ga",
            FailureKind::JoinsGates,
            &["X1"],
            &["gb"],
        );
        assert_failure(
            &report.failures[1],
            "gb",
            FailureKind::JoinsGates,
            &["X1"],
            &["ga"],
        );
        assert!(
            report
                .to_string()
                .contains("switch X1 joins gates ga and gb"),
            "{report}"
        );
        assert_same_in_reverse("gates_joined_by_switch.sp");
    }

    #[test]
    fn switch_to_undriven_node_fails() {
        eprintln!("lint: reset switch to a node that only a capacitor reaches");
        let report = lint("switch_to_undriven_node.sp");

        assert_failure(
            only_failure(&report),
            "fg",
            FailureKind::UndrivenFarNode,
            &["X1"],
            &["nc"],
        );
        assert!(
            report
                .to_string()
                .contains("switch X1 to nc, which nothing else drives"),
            "{report}"
        );
    }

    #[test]
    fn switches_in_series_pass() {
        eprintln!("lint: reset through two switches in series");
        let report = lint("series_switches.sp");

        assert!(report.passed(), "{report}");
        assert_eq!(report.gates.len(), 1);
        assert_eq!(report.gates[0].reset_switch(), Some("X1"));
    }

    // Input that cannot be read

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
        let error = check_floating_gates(&case("empty.sp"), None).unwrap_err();
        assert_eq!(error.to_string(), "netlist is empty");
    }

    #[test]
    fn garbled_line_fails() {
        eprintln!("lint: garbled line");
        let error = check_floating_gates(&case("garbled_element.sp"), None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "garbled netlist at line 4: unknown element `Q1`: `Q1 a b`"
        );
    }

    #[test]
    fn truncated_instance_fails() {
        eprintln!("lint: instance card cut off after one node");
        let error = check_floating_gates(&case("truncated_instance.sp"), None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "unknown subckt at line 7: fg is neither defined in this file nor a device of the kit: `XR1 fg`"
        );
    }

    #[test]
    fn stray_text_line_fails() {
        eprintln!("lint: netlister message that starts with D");
        let error = check_floating_gates(&case("stray_text_line.sp"), None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "garbled netlist at line 7: unexpected word `fgcell` after Done: `Done writing netlist for fgcell`"
        );
    }

    #[test]
    fn unknown_subckt_fails() {
        eprintln!("lint: subckt neither in the file nor in the kit");
        let error = check_floating_gates(&case("unknown_subckt.sp"), None).unwrap_err();
        let message = error.to_string();
        assert!(
            message.starts_with("unknown subckt at line 6: leakres"),
            "{message}"
        );
    }

    #[test]
    fn kit_device_with_wrong_pins_fails() {
        eprintln!("lint: kit resistor with two of its three pins");
        let error = check_floating_gates(&case("kit_device_wrong_pins.sp"), None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "wrong pin count at line 6: X2 has 2 pins but rppd has 3: `X2 fg vss rppd w=0.5u l=10u`"
        );
    }

    #[test]
    fn subckt_without_ends_fails() {
        eprintln!("lint: .subckt without .ends");
        let error = check_floating_gates(&case("subckt_without_ends.sp"), None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "garbled netlist at line 2: .subckt open has no .ends: `.subckt open a b`"
        );
    }

    #[test]
    fn instance_with_too_few_pins_fails() {
        eprintln!("lint: kit transistor with too few pins");
        let error = check_floating_gates(&case("instance_too_few_pins.sp"), None).unwrap_err();
        assert_eq!(
            error.to_string(),
            "wrong pin count at line 3: X0 has 3 pins but sg13_hv_pmos has 4: `X0 d fg vdd sg13_hv_pmos w=4u l=4u`"
        );
    }

    #[test]
    fn subckt_instance_with_wrong_pins_fails() {
        eprintln!("lint: subckt instance with too few pins");
        let error = check_floating_gates(&case("hierarchy_wrong_pins.sp"), None).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("line 10"), "{message}");
        assert!(
            message.contains("x2 has 5 pins but fgcell has 6"),
            "{message}"
        );
    }

    // Gate count

    #[test]
    fn min_gates_fails_one_past_the_count() {
        eprintln!("lint: min_gates 3 with 2 gates present");
        let report = check_floating_gates_min(&case("hierarchy_two_cells.sp"), None, 3).unwrap();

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
        let report = check_floating_gates_min(&case("hierarchy_two_cells.sp"), None, 2).unwrap();
        assert!(report.passed(), "{report}");
    }

    // Declared gates of a cell

    /// A one-input FG cell drawn with no shapes, its input capacitor on `input`
    fn small_cell(input: &str, declared: &[&str]) -> Cell {
        let mut cell = Cell::new("fgsmall");
        let pin = Rect::new(0, 0, 100, 100);
        for (name, direction) in [
            ("VDD", Direction::Power),
            ("D", Direction::InOut),
            ("R", Direction::InOut),
            ("RSTB", Direction::Input),
            ("IN1", Direction::Input),
        ] {
            cell.add_port(name, direction, crate::tech::Metal::Metal1, pin);
        }
        let mos = |name: &str, drain: &str, gate: &str, source: &str, width: f64, length: f64| {
            Device::Mos {
                name: name.to_string(),
                flavour: MosFlavour::HvPmos,
                drain: drain.to_string(),
                gate: gate.to_string(),
                source: source.to_string(),
                bulk: "VDD".to_string(),
                total_width: Length::um(width),
                length: Length::um(length),
                fingers: 1,
            }
        };
        cell.add_device(mos("M0", "D", "fg", "VDD", 4.0, 4.0));
        cell.add_device(mos("M1", "fg", "RSTB", "R", 0.3, 10.0));
        cell.add_device(Device::Mim {
            name: "C0".to_string(),
            top: "fg".to_string(),
            bottom: input.to_string(),
            width: Length::um(2.53),
            length: Length::um(2.53),
        });
        cell.floating_gates = declared.iter().map(ToString::to_string).collect();
        cell
    }

    #[test]
    fn declared_gate_found_passes() {
        eprintln!("lint: cell whose declared gate is found");
        let report = check_cell(&small_cell("IN1", &["FG"])).unwrap();
        assert!(report.passed(), "{report}");
        assert_eq!(report.gates[0].net, "fg");
    }

    #[test]
    fn declared_gate_not_found_fails() {
        eprintln!("lint: declared gate whose only capacitor goes to the VDD rail");
        let error = check_cell(&small_cell("VDD", &["fg"])).unwrap_err();
        assert_eq!(
            error.to_string(),
            "cell fgsmall: declared floating gate fg is not found by the lint"
        );
    }

    #[test]
    fn found_gate_not_declared_fails() {
        eprintln!("lint: cell that does not declare its gate");
        let error = check_cell(&small_cell("IN1", &[])).unwrap_err();
        assert_eq!(
            error.to_string(),
            "cell fgsmall: net fg is a floating gate that the cell does not declare"
        );
    }

    #[test]
    fn renamed_gate_fails_both_ways() {
        eprintln!("lint: cell declaring fg2 for its gate fg");
        let error = check_cell(&small_cell("IN1", &["fg2"])).unwrap_err();
        let LintError::Declaration { cell, mismatches } = error else {
            panic!("expected a declaration error");
        };
        assert_eq!(cell, "fgsmall");
        assert_eq!(
            mismatches,
            [
                GateMismatch::NotFound("fg2".to_string()),
                GateMismatch::NotDeclared("fg".to_string())
            ]
        );
    }

    #[test]
    fn names_sort_with_numbers_in_order() {
        eprintln!("lint: natural order of names");
        let mut names = vec!["X10", "x2", "X1", "XC1", "X01", "fg.n10", "fg.n9"];
        names.sort_by(|a, b| natural(a, b));
        assert_eq!(names, ["fg.n9", "fg.n10", "X01", "X1", "x2", "X10", "XC1"]);
    }
}
