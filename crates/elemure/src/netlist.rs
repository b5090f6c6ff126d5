//! SPICE netlist reader

use std::collections::HashMap;

use thiserror::Error;

/// Kit transistors, pins d g s b
const MOS_PRIMITIVES: [&str; 4] = [
    "sg13_hv_pmos",
    "sg13_hv_nmos",
    "sg13_lv_pmos",
    "sg13_lv_nmos",
];

/// Kit capacitors, pins plus minus
const CAPACITOR_PRIMITIVES: [&str; 2] = ["cap_cmim", "cap_rfcmim"];

/// Global in every cell. ngspice reads `gnd` as node 0, so both names count.
const GROUND_NETS: [&str; 2] = ["0", "gnd"];

#[derive(Debug, Error)]
pub enum NetlistError {
    #[error("netlist is empty")]
    Empty,
    #[error("netlist has no elements")]
    NoElements,
    #[error("garbled netlist at line {line}: {reason}: `{text}`")]
    Garbled {
        line: usize,
        text: String,
        reason: String,
    },
    #[error("netlist has no .subckt named `{0}`")]
    UnknownCell(String),
    #[error("recursive subckt definition: {}", .0.join(" -> "))]
    Recursive(Vec<String>),
    #[error(
        "wrong pin count at line {line}: {instance} has {found} pins but {cell} has {expected}: `{text}`"
    )]
    PinCount {
        line: usize,
        text: String,
        instance: String,
        cell: String,
        expected: usize,
        found: usize,
    },
}

/// Element kind by first letter
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CardKind {
    Mos,
    Instance,
    Resistor,
    Capacitor,
    Inductor,
    Diode,
    VoltageSource,
    CurrentSource,
    VoltageControlledVoltage,
    VoltageControlledCurrent,
    CurrentControlledCurrent,
    CurrentControlledVoltage,
    Behavioral,
}

impl CardKind {
    pub fn from_letter(letter: char) -> Option<Self> {
        let kind = match letter.to_ascii_uppercase() {
            'M' => Self::Mos,
            'X' => Self::Instance,
            'R' => Self::Resistor,
            'C' => Self::Capacitor,
            'L' => Self::Inductor,
            'D' => Self::Diode,
            'V' => Self::VoltageSource,
            'I' => Self::CurrentSource,
            'E' => Self::VoltageControlledVoltage,
            'G' => Self::VoltageControlledCurrent,
            'F' => Self::CurrentControlledCurrent,
            'H' => Self::CurrentControlledVoltage,
            'B' => Self::Behavioral,
            _ => return None,
        };
        Some(kind)
    }

    fn node_count(self) -> usize {
        match self {
            Self::Mos | Self::VoltageControlledVoltage | Self::VoltageControlledCurrent => 4,
            Self::Instance => 0,
            _ => 2,
        }
    }

    fn terminals(self) -> &'static [Terminal] {
        match self {
            Self::Mos => &[
                Terminal::Drain,
                Terminal::Gate,
                Terminal::Source,
                Terminal::Bulk,
            ],
            Self::VoltageControlledVoltage | Self::VoltageControlledCurrent => &[
                Terminal::Positive,
                Terminal::Negative,
                Terminal::ControlPositive,
                Terminal::ControlNegative,
            ],
            _ => &[Terminal::Positive, Terminal::Negative],
        }
    }

    fn device_kind(self) -> DeviceKind {
        match self {
            Self::Mos => DeviceKind::Mos,
            Self::Instance => DeviceKind::Opaque,
            Self::Resistor => DeviceKind::Resistor,
            Self::Capacitor => DeviceKind::Capacitor,
            Self::Inductor => DeviceKind::Inductor,
            Self::Diode => DeviceKind::Diode,
            Self::VoltageSource => DeviceKind::VoltageSource,
            Self::CurrentSource => DeviceKind::CurrentSource,
            Self::VoltageControlledVoltage
            | Self::VoltageControlledCurrent
            | Self::CurrentControlledCurrent
            | Self::CurrentControlledVoltage => DeviceKind::ControlledSource,
            Self::Behavioral => DeviceKind::Behavioral,
        }
    }
}

/// One element card
#[derive(Debug, Clone, PartialEq)]
pub struct Card {
    pub name: String,
    pub kind: CardKind,
    pub nodes: Vec<String>,
    /// Model, subckt or value
    pub model: Option<String>,
    pub params: Vec<(String, String)>,
    pub line: usize,
    pub text: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub params: Vec<(String, String)>,
    pub cards: Vec<Card>,
    pub line: usize,
    pub text: String,
}

/// Parsed netlist
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Netlist {
    /// Top-level elements
    pub cards: Vec<Card>,
    pub subckts: Vec<Subckt>,
    pub globals: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceKind {
    Mos,
    Capacitor,
    Resistor,
    Inductor,
    Diode,
    VoltageSource,
    CurrentSource,
    ControlledSource,
    Behavioral,
    /// Undefined non-kit subckt
    Opaque,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Drain,
    Gate,
    Source,
    Bulk,
    Positive,
    Negative,
    ControlPositive,
    ControlNegative,
    Pin(usize),
}

/// Flattened leaf element
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub terminals: Vec<(Terminal, String)>,
    pub model: Option<String>,
    pub line: usize,
}

/// Flattened top cell
#[derive(Debug, Clone, PartialEq)]
pub struct FlatNetlist {
    /// None for top-level elements
    pub cell: Option<String>,
    pub ports: Vec<String>,
    pub globals: Vec<String>,
    pub devices: Vec<Device>,
}

impl FlatNetlist {
    pub fn cell_name(&self) -> &str {
        self.cell.as_deref().unwrap_or("top level")
    }

    /// Top ports, ground and globals
    pub fn is_external(&self, net: &str) -> bool {
        let key = net.to_ascii_lowercase();
        GROUND_NETS.contains(&key.as_str())
            || self
                .ports
                .iter()
                .chain(&self.globals)
                .any(|name| name.eq_ignore_ascii_case(net))
    }
}

/// Parse netlist text. Read the first line like any other, since Elemure and
/// Magic files start with a comment or a card rather than a title.
pub fn parse(text: &str) -> Result<Netlist, NetlistError> {
    if text.trim().is_empty() {
        return Err(NetlistError::Empty);
    }

    let mut netlist = Netlist::default();
    let mut open: Vec<Subckt> = Vec::new();
    let mut in_control = false;

    for statement in statements(text)? {
        let tokens = tokenize(&statement.text);
        let keyword = tokens[0].to_ascii_lowercase();

        // Skip .control blocks
        if in_control {
            in_control = keyword != ".endc";
            continue;
        }

        // Track subckts, skip other dot lines
        if keyword.starts_with('.') {
            match keyword.as_str() {
                ".subckt" => open.push(subckt_header(&statement, &tokens)?),
                ".ends" => {
                    let subckt = close_subckt(&statement, &tokens, open.pop())?;
                    netlist.subckts.push(subckt);
                }
                ".global" => netlist.globals.extend(tokens[1..].iter().cloned()),
                ".control" => in_control = true,
                ".end" => break,
                _ => {}
            }
            continue;
        }

        // Add the card to the open subckt
        let card = parse_card(&statement, &tokens)?;
        match open.last_mut() {
            Some(subckt) => subckt.cards.push(card),
            None => netlist.cards.push(card),
        }
    }

    // Reject unclosed subckt and no elements
    if let Some(subckt) = open.pop() {
        let reason = format!(".subckt {} has no .ends", subckt.name);
        return Err(garbled(subckt.line, &subckt.text, reason));
    }

    let has_elements = !netlist.cards.is_empty()
        || netlist
            .subckts
            .iter()
            .any(|subckt| !subckt.cards.is_empty());
    if !has_elements {
        return Err(NetlistError::NoElements);
    }

    Ok(netlist)
}

impl Netlist {
    /// Find a subckt, last definition wins
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts
            .iter()
            .rev()
            .find(|subckt| subckt.name.eq_ignore_ascii_case(name))
    }

    /// Flatten the named cell, else top-level elements, else the last subckt
    pub fn flatten(&self, top: Option<&str>) -> Result<FlatNetlist, NetlistError> {
        // Pick the top cell
        let (cell, ports, cards) = match top {
            Some(name) => {
                let subckt = self
                    .subckt(name)
                    .ok_or_else(|| NetlistError::UnknownCell(name.to_string()))?;
                (
                    Some(subckt.name.clone()),
                    subckt.ports.clone(),
                    &subckt.cards,
                )
            }
            None if !self.cards.is_empty() => (None, Vec::new(), &self.cards),
            None => {
                let subckt = self.subckts.last().ok_or(NetlistError::NoElements)?;
                (
                    Some(subckt.name.clone()),
                    subckt.ports.clone(),
                    &subckt.cards,
                )
            }
        };

        // Expand from the top cell
        let mut flattener = Flattener {
            netlist: self,
            devices: Vec::new(),
        };
        let mut stack: Vec<String> = cell.iter().cloned().collect();
        flattener.expand(cards, "", &HashMap::new(), &mut stack)?;

        if flattener.devices.is_empty() {
            return Err(NetlistError::NoElements);
        }

        Ok(FlatNetlist {
            cell,
            ports,
            globals: self.globals.clone(),
            devices: flattener.devices,
        })
    }

    fn is_global(&self, net: &str) -> bool {
        let key = net.to_ascii_lowercase();
        GROUND_NETS.contains(&key.as_str())
            || self
                .globals
                .iter()
                .any(|name| name.eq_ignore_ascii_case(net))
    }
}

// Statements

struct Statement {
    line: usize,
    text: String,
}

/// Strip comments, join continuations
fn statements(text: &str) -> Result<Vec<Statement>, NetlistError> {
    let mut statements: Vec<Statement> = Vec::new();

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = strip_inline_comment(raw).trim();
        if content.is_empty() || content.starts_with('*') {
            continue;
        }

        if let Some(rest) = content.strip_prefix('+') {
            let Some(last) = statements.last_mut() else {
                return Err(garbled(
                    line,
                    raw,
                    "continuation line with nothing to continue",
                ));
            };
            last.text.push(' ');
            last.text.push_str(rest.trim());
            continue;
        }

        statements.push(Statement {
            line,
            text: content.to_string(),
        });
    }

    Ok(statements)
}

/// Cut inline comments
fn strip_inline_comment(line: &str) -> &str {
    let mut end = line.find(';').unwrap_or(line.len());

    // Require white space after `$`, since Magic and netgen put `$` inside names
    let comment = line[..end].match_indices('$').find(|(position, _)| {
        let next = line[position + 1..].chars().next();
        next.is_none_or(char::is_whitespace)
    });
    if let Some((position, _)) = comment {
        end = position;
    }

    &line[..end]
}

/// Split a statement into tokens. Keep braces, parentheses and quotes whole,
/// and rejoin `w = 1u`, since ngspice allows spaces around `=`.
fn tokenize(text: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut current = String::new();
    let mut depth = 0usize;
    let mut quoted = false;

    for character in text.chars() {
        match character {
            '\'' => quoted = !quoted,
            '{' | '(' if !quoted => depth += 1,
            '}' | ')' if !quoted => depth = depth.saturating_sub(1),
            _ => {}
        }
        if character.is_whitespace() && depth == 0 && !quoted {
            if !current.is_empty() {
                words.push(std::mem::take(&mut current));
            }
        } else {
            current.push(character);
        }
    }
    if !current.is_empty() {
        words.push(current);
    }

    let mut tokens: Vec<String> = Vec::new();
    for word in words {
        match tokens.last_mut() {
            Some(last) if word.starts_with('=') || last.ends_with('=') => last.push_str(&word),
            _ => tokens.push(word),
        }
    }
    tokens
}

/// Split positional words and parameters
fn split_params(tokens: &[String]) -> (Vec<String>, Vec<(String, String)>) {
    let mut positional = Vec::new();
    let mut params = Vec::new();

    for token in tokens {
        match token.split_once('=') {
            Some((key, value)) => params.push((key.to_string(), value.to_string())),
            None => positional.push(token.clone()),
        }
    }
    (positional, params)
}

fn garbled(line: usize, text: &str, reason: impl Into<String>) -> NetlistError {
    NetlistError::Garbled {
        line,
        text: text.trim().to_string(),
        reason: reason.into(),
    }
}

// Subckt definitions

fn subckt_header(statement: &Statement, tokens: &[String]) -> Result<Subckt, NetlistError> {
    let Some(name) = tokens.get(1).filter(|name| !name.contains('=')) else {
        return Err(garbled(
            statement.line,
            &statement.text,
            ".subckt without a name",
        ));
    };

    let (positional, params) = split_params(&tokens[2..]);
    let ports = positional
        .into_iter()
        .filter(|port| !port.eq_ignore_ascii_case("params:"))
        .collect();

    Ok(Subckt {
        name: name.clone(),
        ports,
        params,
        cards: Vec::new(),
        line: statement.line,
        text: statement.text.clone(),
    })
}

fn close_subckt(
    statement: &Statement,
    tokens: &[String],
    open: Option<Subckt>,
) -> Result<Subckt, NetlistError> {
    let Some(subckt) = open else {
        return Err(garbled(
            statement.line,
            &statement.text,
            ".ends without .subckt",
        ));
    };

    if let Some(name) = tokens.get(1) {
        if !name.eq_ignore_ascii_case(&subckt.name) {
            let reason = format!(".ends {name} closes .subckt {}", subckt.name);
            return Err(garbled(statement.line, &statement.text, reason));
        }
    }
    Ok(subckt)
}

// Element cards

fn parse_card(statement: &Statement, tokens: &[String]) -> Result<Card, NetlistError> {
    let name = tokens[0].clone();
    let letter = name.chars().next().unwrap_or_default();
    let Some(kind) = CardKind::from_letter(letter) else {
        return Err(garbled(
            statement.line,
            &statement.text,
            format!("unknown element `{name}`"),
        ));
    };

    let (positional, params) = split_params(&tokens[1..]);

    // Take nodes, then model or subckt
    let (nodes, model) = match kind {
        CardKind::Instance => {
            let Some((subckt, nodes)) = positional.split_last() else {
                return Err(garbled(
                    statement.line,
                    &statement.text,
                    "instance without a subckt name",
                ));
            };
            (nodes.to_vec(), Some(subckt.clone()))
        }
        _ => {
            let count = node_count(kind, tokens);
            let needed = if kind == CardKind::Mos {
                count + 1
            } else {
                count
            };
            if positional.len() < needed {
                let reason = if kind == CardKind::Mos {
                    format!("{name} needs 4 nodes and a model")
                } else {
                    format!("{name} needs {count} nodes")
                };
                return Err(garbled(statement.line, &statement.text, reason));
            }
            (positional[..count].to_vec(), positional.get(count).cloned())
        }
    };

    Ok(Card {
        name,
        kind,
        nodes,
        model,
        params,
        line: statement.line,
        text: statement.text.clone(),
    })
}

/// Count nodes. E and G written in the `value=` form have two nodes, not four.
fn node_count(kind: CardKind, tokens: &[String]) -> usize {
    let controlled = matches!(
        kind,
        CardKind::VoltageControlledVoltage | CardKind::VoltageControlledCurrent
    );
    if controlled && tokens.get(3).is_some_and(|token| token.contains('=')) {
        return 2;
    }
    kind.node_count()
}

// Flattening

struct Flattener<'a> {
    netlist: &'a Netlist,
    devices: Vec<Device>,
}

impl Flattener<'_> {
    /// Expand one cell's cards
    fn expand(
        &mut self,
        cards: &[Card],
        prefix: &str,
        ports: &HashMap<String, String>,
        stack: &mut Vec<String>,
    ) -> Result<(), NetlistError> {
        for card in cards {
            let nets: Vec<String> = card
                .nodes
                .iter()
                .map(|node| self.resolve(node, prefix, ports))
                .collect();
            let name = format!("{prefix}{}", card.name);

            if card.kind == CardKind::Instance {
                self.expand_instance(card, name, nets, stack)?;
                continue;
            }

            let terminals = card.kind.terminals().iter().copied().zip(nets).collect();
            self.devices.push(Device {
                name,
                kind: card.kind.device_kind(),
                terminals,
                model: card.model.clone(),
                line: card.line,
            });
        }
        Ok(())
    }

    fn expand_instance(
        &mut self,
        card: &Card,
        name: String,
        nets: Vec<String>,
        stack: &mut Vec<String>,
    ) -> Result<(), NetlistError> {
        let target = card.model.clone().unwrap_or_default();
        let key = target.to_ascii_lowercase();

        // Keep kit primitives whole even when the file defines their model subckt,
        // whose internals, such as the series elements of cap_rfcmim, read as DC paths.
        if MOS_PRIMITIVES.contains(&key.as_str()) {
            check_pins(card, &name, &target, 4, nets.len())?;
            let roles = [
                Terminal::Drain,
                Terminal::Gate,
                Terminal::Source,
                Terminal::Bulk,
            ];
            self.push_primitive(
                card,
                name,
                DeviceKind::Mos,
                roles.into_iter().zip(nets).collect(),
            );
            return Ok(());
        }

        // Allow cap_rfcmim its third pin, the substrate terminal of the kit model.
        if CAPACITOR_PRIMITIVES.contains(&key.as_str()) {
            let expected = if key == "cap_rfcmim" && nets.len() == 3 {
                3
            } else {
                2
            };
            check_pins(card, &name, &target, expected, nets.len())?;
            let roles = [Terminal::Positive, Terminal::Negative, Terminal::Bulk];
            self.push_primitive(
                card,
                name,
                DeviceKind::Capacitor,
                roles.into_iter().zip(nets).collect(),
            );
            return Ok(());
        }

        let Some(subckt) = self.netlist.subckt(&target) else {
            let terminals = nets
                .into_iter()
                .enumerate()
                .map(|(index, net)| (Terminal::Pin(index), net))
                .collect();
            self.push_primitive(card, name, DeviceKind::Opaque, terminals);
            return Ok(());
        };

        // Refuse recursion and pin mismatch
        if stack
            .iter()
            .any(|cell| cell.eq_ignore_ascii_case(&subckt.name))
        {
            let mut chain = stack.clone();
            chain.push(subckt.name.clone());
            return Err(NetlistError::Recursive(chain));
        }
        check_pins(card, &name, &subckt.name, subckt.ports.len(), nets.len())?;

        let ports = subckt
            .ports
            .iter()
            .map(|port| port.to_ascii_lowercase())
            .zip(nets)
            .collect();
        stack.push(subckt.name.clone());
        self.expand(&subckt.cards, &format!("{name}."), &ports, stack)?;
        stack.pop();
        Ok(())
    }

    fn push_primitive(
        &mut self,
        card: &Card,
        name: String,
        kind: DeviceKind,
        terminals: Vec<(Terminal, String)>,
    ) {
        self.devices.push(Device {
            name,
            kind,
            terminals,
            model: card.model.clone(),
            line: card.line,
        });
    }

    /// Map a node to its flat net
    fn resolve(&self, node: &str, prefix: &str, ports: &HashMap<String, String>) -> String {
        if self.netlist.is_global(node) {
            return node.to_string();
        }
        match ports.get(&node.to_ascii_lowercase()) {
            Some(net) => net.clone(),
            None => format!("{prefix}{node}"),
        }
    }
}

fn check_pins(
    card: &Card,
    instance: &str,
    cell: &str,
    expected: usize,
    found: usize,
) -> Result<(), NetlistError> {
    if expected == found {
        return Ok(());
    }
    Err(NetlistError::PinCount {
        line: card.line,
        text: card.text.clone(),
        instance: instance.to_string(),
        cell: cell.to_string(),
        expected,
        found,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SYNTAX: &str = include_str!("../../../tests/cases/lint/netlist_syntax.sp");
    const HIERARCHY: &str = include_str!("../../../tests/cases/lint/hierarchy_two_cells.sp");
    const UNKNOWN_ELEMENT: &str = include_str!("../../../tests/cases/lint/garbled_element.sp");
    const UNCLOSED: &str = include_str!("../../../tests/cases/lint/subckt_without_ends.sp");
    const STRAY_ENDS: &str = include_str!("../../../tests/cases/lint/ends_without_subckt.sp");
    const NAMELESS_INSTANCE: &str =
        include_str!("../../../tests/cases/lint/instance_without_subckt.sp");
    const SHORT_MOS: &str = include_str!("../../../tests/cases/lint/mos_too_few_nodes.sp");
    const RECURSIVE: &str = include_str!("../../../tests/cases/lint/recursive_subckt.sp");
    const OPAQUE: &str = include_str!("../../../tests/cases/lint/opaque_instance.sp");
    const COMMENTS_ONLY: &str = include_str!("../../../tests/cases/lint/comments_only.sp");

    fn device<'a>(flat: &'a FlatNetlist, name: &str) -> &'a Device {
        flat.devices
            .iter()
            .find(|device| device.name == name)
            .unwrap_or_else(|| panic!("no device {name}"))
    }

    fn nets(device: &Device) -> Vec<&str> {
        device
            .terminals
            .iter()
            .map(|(_, net)| net.as_str())
            .collect()
    }

    fn garbled_line(error: NetlistError) -> (usize, String, String) {
        match error {
            NetlistError::Garbled { line, text, reason } => (line, text, reason),
            other => panic!("expected a garbled-netlist error, got {other:?}"),
        }
    }

    #[test]
    fn reads_every_element_kind() {
        eprintln!("netlist: every element kind, comments and continuations");
        let netlist = parse(SYNTAX).unwrap();
        let flat = netlist.flatten(None).unwrap();

        assert_eq!(flat.cell_name(), "syntax");
        assert_eq!(flat.ports, ["a", "b", "c", "vdd", "vss"]);
        assert_eq!(flat.devices.len(), 14);

        let mos = device(&flat, "M1");
        assert_eq!(mos.kind, DeviceKind::Mos);
        assert_eq!(nets(mos), ["a", "b", "c", "vss"]);
        assert_eq!(mos.model.as_deref(), Some("sg13_lv_nmos"));

        let continued = device(&flat, "x2");
        assert_eq!(continued.kind, DeviceKind::Mos);
        assert_eq!(nets(continued), ["c", "a", "vdd", "vdd"]);
        assert_eq!(continued.line, 9);

        let capacitor = device(&flat, "XC1");
        assert_eq!(capacitor.kind, DeviceKind::Capacitor);
        assert_eq!(nets(capacitor), ["a", "c"]);

        let resistor = device(&flat, "r1");
        assert_eq!(resistor.kind, DeviceKind::Resistor);
        assert_eq!(resistor.model.as_deref(), Some("1k"));

        assert_eq!(nets(device(&flat, "E1")), ["a", "0", "b", "0"]);
        assert_eq!(nets(device(&flat, "G2")), ["b", "0"]);
        assert_eq!(nets(device(&flat, "V1")), ["vdd", "0"]);
        assert_eq!(device(&flat, "B1").kind, DeviceKind::Behavioral);
        assert_eq!(device(&flat, "H1").kind, DeviceKind::ControlledSource);

        let card = &netlist.subckt("SYNTAX").unwrap().cards[0];
        assert_eq!(
            card.params,
            [
                ("w".to_string(), "1u".to_string()),
                ("l".to_string(), "0.13u".to_string())
            ]
        );
    }

    #[test]
    fn flattens_hierarchy_with_instance_prefixes() {
        eprintln!("netlist: hierarchy flattened with inst.net names");
        let flat = parse(HIERARCHY).unwrap().flatten(None).unwrap();

        assert_eq!(flat.cell_name(), "fgpair");
        assert_eq!(flat.devices.len(), 8);
        assert_eq!(
            nets(device(&flat, "x1.X0")),
            ["out1", "x1.fg", "vdd", "vdd"]
        );
        assert_eq!(nets(device(&flat, "x2.XC1")), ["b", "x2.fg"]);

        let cell = parse(HIERARCHY).unwrap().flatten(Some("FGCELL")).unwrap();
        assert_eq!(cell.devices.len(), 4);
        assert!(cell.is_external("OUT"));
        assert!(!cell.is_external("fg"));
    }

    #[test]
    fn names_unknown_top_cell() {
        eprintln!("netlist: unknown top cell");
        let error = parse(HIERARCHY)
            .unwrap()
            .flatten(Some("nosuchcell"))
            .unwrap_err();
        assert!(error.to_string().contains("nosuchcell"), "{error}");
    }

    #[test]
    fn rejects_unknown_element() {
        eprintln!("netlist: unknown element letter");
        let (line, text, reason) = garbled_line(parse(UNKNOWN_ELEMENT).unwrap_err());
        assert_eq!(line, 4);
        assert_eq!(text, "Q1 a b");
        assert!(reason.contains("Q1"), "{reason}");
    }

    #[test]
    fn rejects_subckt_without_ends() {
        eprintln!("netlist: .subckt without .ends");
        let error = parse(UNCLOSED).unwrap_err();
        assert!(error.to_string().contains("has no .ends"), "{error}");
        let (line, text, _) = garbled_line(error);
        assert_eq!(line, 2);
        assert_eq!(text, ".subckt open a b");
    }

    #[test]
    fn rejects_ends_without_subckt() {
        eprintln!("netlist: .ends without .subckt");
        let (line, text, reason) = garbled_line(parse(STRAY_ENDS).unwrap_err());
        assert_eq!(line, 5);
        assert_eq!(text, ".ends");
        assert_eq!(reason, ".ends without .subckt");
    }

    #[test]
    fn rejects_instance_without_subckt() {
        eprintln!("netlist: instance without a subckt name");
        let (line, text, reason) = garbled_line(parse(NAMELESS_INSTANCE).unwrap_err());
        assert_eq!(line, 3);
        assert_eq!(text, "X1 w=1u");
        assert!(reason.contains("subckt name"), "{reason}");
    }

    #[test]
    fn rejects_mos_with_too_few_nodes() {
        eprintln!("netlist: MOS with too few nodes");
        let (line, text, reason) = garbled_line(parse(SHORT_MOS).unwrap_err());
        assert_eq!(line, 3);
        assert_eq!(text, "M1 d g s w=1u l=1u");
        assert!(reason.contains("4 nodes"), "{reason}");
    }

    #[test]
    fn rejects_recursive_subckt() {
        eprintln!("netlist: recursive subckt");
        let error = parse(RECURSIVE).unwrap().flatten(None).unwrap_err();
        assert!(matches!(error, NetlistError::Recursive(_)), "{error:?}");
        assert!(
            error.to_string().contains("ping -> pong -> ping"),
            "{error}"
        );
    }

    #[test]
    fn keeps_unknown_instance_opaque() {
        eprintln!("netlist: undefined subckt kept opaque");
        let flat = parse(OPAQUE).unwrap().flatten(None).unwrap();
        let opaque = device(&flat, "X2");
        assert_eq!(opaque.kind, DeviceKind::Opaque);
        assert_eq!(opaque.model.as_deref(), Some("rppd"));
        assert_eq!(
            opaque.terminals,
            [
                (Terminal::Pin(0), "fg".to_string()),
                (Terminal::Pin(1), "vss".to_string())
            ]
        );
    }

    #[test]
    fn rejects_netlist_without_elements() {
        eprintln!("netlist: comments and dot lines only");
        assert!(matches!(
            parse(COMMENTS_ONLY),
            Err(NetlistError::NoElements)
        ));
        assert!(matches!(parse("  \n\n"), Err(NetlistError::Empty)));
    }

    #[test]
    fn strips_inline_comments() {
        eprintln!("netlist: inline comments");
        assert_eq!(strip_inline_comment("R1 a b 1k ; load"), "R1 a b 1k ");
        assert_eq!(strip_inline_comment("R1 a b 1k $ load"), "R1 a b 1k ");
        assert_eq!(strip_inline_comment("R1 a$1 b 1k"), "R1 a$1 b 1k");
        assert_eq!(
            tokenize("X1 a b cell w = 2u l= {2 * x}"),
            ["X1", "a", "b", "cell", "w=2u", "l={2 * x}"]
        );
    }
}
