//! SPICE netlist reader

use std::collections::HashMap;

use thiserror::Error;

/// Global in every cell. ngspice reads `gnd` as node 0, so both names count.
pub const GROUND_NETS: [&str; 2] = ["0", "gnd"];

/// A device of the kit, called as a subckt of the kit's ngspice models
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct KitDevice {
    pub name: &'static str,
    pub kind: DeviceKind,
    pub terminals: &'static [Terminal],
}

const MOS_PINS: &[Terminal] = &[
    Terminal::Drain,
    Terminal::Gate,
    Terminal::Source,
    Terminal::Bulk,
];
const PLATES: &[Terminal] = &[Terminal::Positive, Terminal::Negative];
const PLATES_AND_SUBSTRATE: &[Terminal] = &[Terminal::Positive, Terminal::Negative, Terminal::Bulk];
/// G1, W, G2 and bn of the varactor
const VARACTOR_PINS: &[Terminal] = &[
    Terminal::Positive,
    Terminal::Negative,
    Terminal::Positive,
    Terminal::Bulk,
];
const ONE_PIN: &[Terminal] = &[Terminal::Pin(0)];
const TWO_PINS: &[Terminal] = &[Terminal::Pin(0), Terminal::Pin(1)];
const THREE_PINS: &[Terminal] = &[Terminal::Pin(0), Terminal::Pin(1), Terminal::Pin(2)];
const FOUR_PINS: &[Terminal] = &[
    Terminal::Pin(0),
    Terminal::Pin(1),
    Terminal::Pin(2),
    Terminal::Pin(3),
];
const FIVE_PINS: &[Terminal] = &[
    Terminal::Pin(0),
    Terminal::Pin(1),
    Terminal::Pin(2),
    Terminal::Pin(3),
    Terminal::Pin(4),
];

const fn kit(name: &'static str, kind: DeviceKind, terminals: &'static [Terminal]) -> KitDevice {
    KitDevice {
        name,
        kind,
        terminals,
    }
}

/// Subckts of $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models, with their pins in the kit's order
pub const KIT_DEVICES: &[KitDevice] = &[
    kit("sg13_lv_nmos", DeviceKind::Mos, MOS_PINS),
    kit("sg13_lv_pmos", DeviceKind::Mos, MOS_PINS),
    kit("sg13_hv_nmos", DeviceKind::Mos, MOS_PINS),
    kit("sg13_hv_pmos", DeviceKind::Mos, MOS_PINS),
    kit("cap_cmim", DeviceKind::KitCapacitor, PLATES),
    kit("cap_rfcmim", DeviceKind::KitCapacitor, PLATES_AND_SUBSTRATE),
    kit("sg13_hv_svaricap", DeviceKind::KitCapacitor, VARACTOR_PINS),
    kit("cparasitic", DeviceKind::Capacitor, PLATES),
    kit("rsil", DeviceKind::KitResistor, THREE_PINS),
    kit("rppd", DeviceKind::KitResistor, THREE_PINS),
    kit("rhigh", DeviceKind::KitResistor, THREE_PINS),
    kit("rparasitic", DeviceKind::KitResistor, TWO_PINS),
    kit("ptap1", DeviceKind::KitResistor, TWO_PINS),
    kit("ntap1", DeviceKind::KitResistor, TWO_PINS),
    kit("dantenna", DeviceKind::Diode, TWO_PINS),
    kit("dpantenna", DeviceKind::Diode, TWO_PINS),
    kit("dpwdnw", DeviceKind::Diode, TWO_PINS),
    kit("ddnwpsub", DeviceKind::Diode, TWO_PINS),
    kit("isolbox", DeviceKind::Diode, THREE_PINS),
    kit("schottky_nbl1", DeviceKind::Diode, THREE_PINS),
    kit("diodevdd_2kv", DeviceKind::Diode, THREE_PINS),
    kit("diodevdd_4kv", DeviceKind::Diode, THREE_PINS),
    kit("diodevss_2kv", DeviceKind::Diode, THREE_PINS),
    kit("diodevss_4kv", DeviceKind::Diode, THREE_PINS),
    kit("npn13g2", DeviceKind::Bipolar, FOUR_PINS),
    kit("npn13g2l", DeviceKind::Bipolar, FOUR_PINS),
    kit("npn13g2v", DeviceKind::Bipolar, FOUR_PINS),
    kit("npn13g2_5t", DeviceKind::Bipolar, FIVE_PINS),
    kit("npn13g2l_5t", DeviceKind::Bipolar, FIVE_PINS),
    kit("npn13g2v_5t", DeviceKind::Bipolar, FIVE_PINS),
    kit("pnpmpa", DeviceKind::Bipolar, THREE_PINS),
    kit("nmoscl_2", DeviceKind::Clamp, TWO_PINS),
    kit("nmoscl_4", DeviceKind::Clamp, TWO_PINS),
    kit("bondpad", DeviceKind::Pad, ONE_PIN),
];

/// Diode models that the kit's model files define outside any subckt
const KIT_DIODE_MODELS: &[&str] = &[
    "darea",
    "dperim",
    "dcorner",
    "dparea",
    "dpperim",
    "dpcorner",
    "dmain_mod",
    "drev_mod",
    "dsub_mod",
    "diodevdd_mod",
    "diodevss_mod",
    "dsub_2kv_mod",
    "dsub_4kv_mod",
];

/// The MIM model that the kit's capacitor library defines outside any subckt
const KIT_CAPACITOR_MODEL: &str = "cmim_core";

/// Dot lines that ngspice reads. Any other is an error.
const CONTROL_LINES: &[&str] = &[
    ".ac", ".alter", ".control", ".csparam", ".data", ".dc", ".disto", ".else", ".elseif", ".end",
    ".endc", ".endd", ".endif", ".endl", ".ends", ".four", ".func", ".global", ".ic", ".if",
    ".inc", ".include", ".lib", ".meas", ".measure", ".model", ".noise", ".nodeset", ".op",
    ".option", ".options", ".param", ".params", ".plot", ".print", ".probe", ".pz", ".save",
    ".sens", ".sp", ".subckt", ".temp", ".tf", ".title", ".tran",
];

/// Words of an independent source besides numbers
const SOURCE_WORDS: &[&str] = &[
    "dc", "ac", "distof1", "distof2", "pulse", "sin", "exp", "pwl", "sffm", "am", "trnoise",
    "trrandom", "external",
];

/// Find a kit device by its subckt name
pub fn kit_device(name: &str) -> Option<&'static KitDevice> {
    KIT_DEVICES
        .iter()
        .find(|device| device.name.eq_ignore_ascii_case(name))
}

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
    #[error(
        "unknown subckt at line {line}: {name} is neither defined in this file nor a device of the kit: `{text}`"
    )]
    UnknownSubckt {
        line: usize,
        text: String,
        name: String,
    },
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

    fn terminals(self, node_count: usize) -> &'static [Terminal] {
        match self {
            Self::Mos => MOS_PINS,
            Self::VoltageControlledVoltage | Self::VoltageControlledCurrent if node_count == 4 => {
                &[
                    Terminal::Positive,
                    Terminal::Negative,
                    Terminal::ControlPositive,
                    Terminal::ControlNegative,
                ]
            }
            _ => PLATES,
        }
    }

    /// Leaf kind, None for a subckt call
    fn device_kind(self) -> Option<DeviceKind> {
        let kind = match self {
            Self::Instance => return None,
            Self::Mos => DeviceKind::Mos,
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
        };
        Some(kind)
    }
}

/// One element card
#[derive(Debug, Clone, PartialEq)]
pub struct Card {
    pub name: String,
    pub kind: CardKind,
    pub nodes: Vec<String>,
    /// Model or subckt
    pub model: Option<String>,
    /// Value as written
    pub value: Option<String>,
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
    /// Names of .model lines, lower case
    pub models: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceKind {
    Mos,
    /// A designed capacitor of the kit: cap_cmim, cap_rfcmim, the varactor
    KitCapacitor,
    /// A C card or a parasitic capacitor
    Capacitor,
    /// An R card
    Resistor,
    KitResistor,
    Inductor,
    Diode,
    Bipolar,
    Clamp,
    Pad,
    VoltageSource,
    CurrentSource,
    ControlledSource,
    Behavioral,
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
    /// Numeric value of an R, C or L card
    pub value: Option<f64>,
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
        is_ground(net) || self.is_port(net) || self.is_global(net)
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|name| name.eq_ignore_ascii_case(net))
    }

    pub fn is_global(&self, net: &str) -> bool {
        self.globals
            .iter()
            .any(|name| name.eq_ignore_ascii_case(net))
    }
}

pub fn is_ground(net: &str) -> bool {
    GROUND_NETS
        .iter()
        .any(|ground| ground.eq_ignore_ascii_case(net))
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

        // Track subckts, globals and models, refuse unknown dot lines
        if keyword.starts_with('.') {
            if !CONTROL_LINES.contains(&keyword.as_str()) {
                let reason = format!("unknown control line `{}`", tokens[0]);
                return Err(garbled(statement.line, &statement.text, reason));
            }
            match keyword.as_str() {
                ".subckt" => open.push(subckt_header(&statement, &tokens)?),
                ".ends" => {
                    let subckt = close_subckt(&statement, &tokens, open.pop())?;
                    netlist.subckts.push(subckt);
                }
                ".global" => netlist.globals.extend(tokens[1..].iter().cloned()),
                ".model" => {
                    if tokens.len() < 3 {
                        return Err(garbled(
                            statement.line,
                            &statement.text,
                            ".model needs a name and a type",
                        ));
                    }
                    netlist.models.push(tokens[1].to_ascii_lowercase());
                }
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

    // Check what each card names
    for card in netlist.all_cards() {
        netlist.check_reference(card)?;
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

    fn all_cards(&self) -> impl Iterator<Item = &Card> {
        self.cards
            .iter()
            .chain(self.subckts.iter().flat_map(|subckt| &subckt.cards))
    }

    fn has_model(&self, name: &str) -> bool {
        let key = name.to_ascii_lowercase();
        self.models.contains(&key)
    }

    /// Check a card's model or subckt and its pin count
    fn check_reference(&self, card: &Card) -> Result<(), NetlistError> {
        let model = card.model.as_deref().unwrap_or_default();
        let unknown = |what: &str| {
            let reason = format!("unknown {what} `{model}`");
            Err(garbled(card.line, &card.text, reason))
        };

        match card.kind {
            CardKind::Instance => {
                // Keep kit devices whole even when the file defines their model subckt
                if let Some(device) = kit_device(model) {
                    let expected = device.terminals.len();
                    if card.nodes.len() != expected {
                        return Err(pin_count(card, device.name, expected));
                    }
                    return Ok(());
                }
                let Some(subckt) = self.subckt(model) else {
                    return Err(NetlistError::UnknownSubckt {
                        line: card.line,
                        text: card.text.clone(),
                        name: model.to_string(),
                    });
                };
                if subckt.ports.len() != card.nodes.len() {
                    return Err(pin_count(card, &subckt.name, subckt.ports.len()));
                }
                Ok(())
            }
            CardKind::Mos
                if kit_device(model).is_none_or(|device| device.kind != DeviceKind::Mos) =>
            {
                if self.has_model(model) {
                    Ok(())
                } else {
                    unknown("MOS model")
                }
            }
            CardKind::Diode => {
                let key = model.to_ascii_lowercase();
                if self.has_model(model) || KIT_DIODE_MODELS.contains(&key.as_str()) {
                    Ok(())
                } else {
                    unknown("diode model")
                }
            }
            CardKind::Resistor | CardKind::Capacitor | CardKind::Inductor
                if card.model.is_some() =>
            {
                let kit_mim = card.kind == CardKind::Capacitor
                    && model.eq_ignore_ascii_case(KIT_CAPACITOR_MODEL);
                if self.has_model(model) || kit_mim {
                    Ok(())
                } else {
                    unknown("model")
                }
            }
            _ => Ok(()),
        }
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
        is_ground(net)
            || self
                .globals
                .iter()
                .any(|name| name.eq_ignore_ascii_case(net))
    }
}

fn pin_count(card: &Card, cell: &str, expected: usize) -> NetlistError {
    NetlistError::PinCount {
        line: card.line,
        text: card.text.clone(),
        instance: card.name.clone(),
        cell: cell.to_string(),
        expected,
        found: card.nodes.len(),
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
            Some((key, value)) if !key.is_empty() && !value.is_empty() => {
                params.push((key.to_string(), value.to_string()))
            }
            _ => positional.push(token.clone()),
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

// Numbers

/// Read a SPICE number with its scale factor. ngspice ignores letters after
/// the scale factor, so `10pF` and `1kohm` are numbers.
pub fn parse_number(token: &str) -> Option<f64> {
    let lower = token.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let digit = |index: usize| bytes.get(index).is_some_and(u8::is_ascii_digit);

    // Take sign, digits and fraction
    let mut end = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        end += 1;
    }
    let mut digits = 0;
    while digit(end) {
        end += 1;
        digits += 1;
    }
    if bytes.get(end) == Some(&b'.') {
        end += 1;
        while digit(end) {
            end += 1;
            digits += 1;
        }
    }
    if digits == 0 {
        return None;
    }

    // Take an exponent only when digits follow the e
    if bytes.get(end) == Some(&b'e') {
        let mut exponent = end + 1;
        if matches!(bytes.get(exponent), Some(b'+' | b'-')) {
            exponent += 1;
        }
        if digit(exponent) {
            while digit(exponent) {
                exponent += 1;
            }
            end = exponent;
        }
    }
    let mantissa: f64 = lower[..end].parse().ok()?;

    // Apply the scale factor, then allow unit letters only
    let rest = &lower[end..];
    let (scale, unit) = if let Some(unit) = rest.strip_prefix("meg") {
        (1e6, unit)
    } else if let Some(unit) = rest.strip_prefix("mil") {
        (25.4e-6, unit)
    } else {
        let scale = match rest.chars().next() {
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            _ => 1.0,
        };
        let unit = if scale == 1.0 { rest } else { &rest[1..] };
        (scale, unit)
    };
    if !unit
        .chars()
        .all(|character| character.is_ascii_alphabetic())
    {
        return None;
    }
    Some(mantissa * scale)
}

/// A number or an expression in braces or quotes
fn is_value(token: &str) -> bool {
    let braced = token.starts_with('{') && token.ends_with('}');
    let quoted = token.len() > 1 && token.starts_with('\'') && token.ends_with('\'');
    braced || quoted || parse_number(token).is_some()
}

/// A plain node name
fn is_node(token: &str) -> bool {
    !token.contains(['(', ')', '{', '}', '\'', '"', '='])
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

/// Read one element card. Every positional word must fill a slot of its
/// element, so a stray line of text is an error and never an element.
fn parse_card(statement: &Statement, tokens: &[String]) -> Result<Card, NetlistError> {
    let name = tokens[0].clone();
    let fail = |reason: String| garbled(statement.line, &statement.text, reason);
    let letter = name.chars().next().unwrap_or_default();
    let Some(kind) = CardKind::from_letter(letter) else {
        return Err(fail(format!("unknown element `{name}`")));
    };

    let (mut positional, params) = split_params(&tokens[1..]);
    if kind == CardKind::Instance {
        positional.retain(|word| !word.eq_ignore_ascii_case("params:"));
    }
    let has_param = |keys: &[&str]| {
        params
            .iter()
            .any(|(key, _)| keys.iter().any(|wanted| key.eq_ignore_ascii_case(wanted)))
    };

    // Take the nodes
    let count = match kind {
        CardKind::Instance => positional.len().saturating_sub(1),
        CardKind::Mos => 4,
        CardKind::VoltageControlledVoltage | CardKind::VoltageControlledCurrent
            if positional.len() == 2 =>
        {
            2
        }
        CardKind::VoltageControlledVoltage | CardKind::VoltageControlledCurrent => 4,
        _ => 2,
    };
    if kind == CardKind::Instance && positional.is_empty() {
        return Err(fail("instance without a subckt name".to_string()));
    }
    if positional.len() < count {
        return Err(fail(match kind {
            CardKind::Mos => format!("{name} needs 4 nodes and a model"),
            _ => format!("{name} needs {count} nodes"),
        }));
    }
    let (nodes, rest) = positional.split_at(count);
    if let Some(node) = nodes.iter().find(|node| !is_node(node)) {
        return Err(fail(format!("`{node}` is not a node name")));
    }

    // Read the words after the nodes
    let unexpected = |word: &String| fail(format!("unexpected word `{word}` after {name}"));
    let mut model = None;
    let mut value = None;
    match kind {
        CardKind::Instance => model = Some(rest[0].clone()),
        CardKind::Mos => match rest {
            [word] => model = Some(word.clone()),
            [] => return Err(fail(format!("{name} needs 4 nodes and a model"))),
            [_, extra, ..] => return Err(unexpected(extra)),
        },
        CardKind::Resistor | CardKind::Capacitor | CardKind::Inductor => {
            let keys: &[&str] = match kind {
                CardKind::Resistor => &["r", "resistance"],
                CardKind::Capacitor => &["c", "capacitance"],
                _ => &["l", "inductance"],
            };
            match rest {
                [] if has_param(keys) => {}
                [] => return Err(fail(format!("{name} needs a value"))),
                [number] if is_value(number) => value = Some(number.clone()),
                [number, word] if is_value(number) && !is_value(word) => {
                    value = Some(number.clone());
                    model = Some(word.clone());
                }
                [word] if !is_value(word) && kind != CardKind::Inductor => {
                    model = Some(word.clone())
                }
                [word] => return Err(unexpected(word)),
                [_, _, extra, ..] | [_, extra] => return Err(unexpected(extra)),
            }
        }
        CardKind::Diode => {
            let Some((word, extras)) = rest.split_first() else {
                return Err(fail(format!("{name} needs 2 nodes and a model")));
            };
            model = Some(word.clone());
            let mut area = false;
            for extra in extras {
                if extra.eq_ignore_ascii_case("off") {
                    continue;
                }
                if parse_number(extra).is_some() && !area {
                    area = true;
                    continue;
                }
                return Err(unexpected(extra));
            }
        }
        CardKind::VoltageSource | CardKind::CurrentSource => {
            check_source(rest).map_err(|word| unexpected(&word))?
        }
        CardKind::VoltageControlledVoltage | CardKind::VoltageControlledCurrent => {
            match (count, rest) {
                (4, [gain]) if is_value(gain) => value = Some(gain.clone()),
                (4, []) => return Err(fail(format!("{name} needs a gain"))),
                (4, [word, ..]) if !is_value(word) => {
                    return Err(fail(format!("cannot read the form `{word}` of {name}")))
                }
                (4, [_, extra, ..]) => return Err(unexpected(extra)),
                _ if !has_param(&["value", "vol", "cur"]) => {
                    return Err(fail(format!("{name} needs 4 nodes and a gain, or a value")))
                }
                _ => {}
            }
        }
        CardKind::CurrentControlledCurrent | CardKind::CurrentControlledVoltage => match rest {
            [source, gain] if !is_value(source) && is_value(gain) => {
                model = Some(source.clone());
                value = Some(gain.clone());
            }
            [_, _, extra, ..] => return Err(unexpected(extra)),
            _ => {
                return Err(fail(format!(
                    "{name} needs 2 nodes, a controlling source and a gain"
                )))
            }
        },
        CardKind::Behavioral => {
            if let Some(word) = rest.first() {
                return Err(unexpected(word));
            }
            if !has_param(&["v", "i"]) {
                return Err(fail(format!("{name} needs v= or i=")));
            }
        }
    }

    Ok(Card {
        name,
        kind,
        nodes: nodes.to_vec(),
        model,
        value,
        params,
        line: statement.line,
        text: statement.text.clone(),
    })
}

/// Check the words of an independent source, returning the first that does not belong
fn check_source(words: &[String]) -> Result<(), String> {
    let mut after_function = false;
    for word in words {
        let lower = word.to_ascii_lowercase();
        let head = lower.split('(').next().unwrap_or_default();
        let group = lower.starts_with('(') && lower.ends_with(')');
        let function = head != lower && lower.ends_with(')') && SOURCE_WORDS.contains(&head);

        let readable = is_value(word)
            || SOURCE_WORDS.contains(&lower.as_str())
            || function
            || (group && after_function);
        if !readable {
            return Err(word.clone());
        }
        after_function = SOURCE_WORDS.contains(&lower.as_str());
    }
    Ok(())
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
            let Some(kind) = card.kind.device_kind() else {
                self.expand_instance(card, name, nets, stack)?;
                continue;
            };

            let value = match card.kind {
                CardKind::Resistor | CardKind::Capacitor | CardKind::Inductor => card_value(card),
                _ => None,
            };
            let terminals = card
                .kind
                .terminals(nets.len())
                .iter()
                .copied()
                .zip(nets)
                .collect();

            // Count a C card on the kit's MIM model as a kit capacitor
            let kit_mim = card.kind == CardKind::Capacitor
                && card
                    .model
                    .as_deref()
                    .is_some_and(|model| model.eq_ignore_ascii_case(KIT_CAPACITOR_MODEL));
            let kind = if kit_mim {
                DeviceKind::KitCapacitor
            } else {
                kind
            };
            self.devices.push(Device {
                name,
                kind,
                terminals,
                model: card.model.clone(),
                value,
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

        // Keep kit devices whole even when the file defines their model subckt,
        // whose internals, such as the series elements of cap_rfcmim, read as DC paths.
        if let Some(device) = kit_device(&target) {
            let terminals = device.terminals.iter().copied().zip(nets).collect();
            self.devices.push(Device {
                name,
                kind: device.kind,
                terminals,
                model: card.model.clone(),
                value: None,
                line: card.line,
            });
            return Ok(());
        }

        let Some(subckt) = self.netlist.subckt(&target) else {
            return Err(NetlistError::UnknownSubckt {
                line: card.line,
                text: card.text.clone(),
                name: target,
            });
        };

        // Refuse recursion
        if stack
            .iter()
            .any(|cell| cell.eq_ignore_ascii_case(&subckt.name))
        {
            let mut chain = stack.clone();
            chain.push(subckt.name.clone());
            return Err(NetlistError::Recursive(chain));
        }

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

/// Numeric value of an R, C or L card, from its value word or its parameter
fn card_value(card: &Card) -> Option<f64> {
    if let Some(value) = &card.value {
        return parse_number(value);
    }
    let keys: &[&str] = match card.kind {
        CardKind::Resistor => &["r", "resistance"],
        CardKind::Capacitor => &["c", "capacitance"],
        _ => &["l", "inductance"],
    };
    card.params
        .iter()
        .find(|(key, _)| keys.iter().any(|wanted| key.eq_ignore_ascii_case(wanted)))
        .and_then(|(_, value)| parse_number(value))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../tests/cases/lint")
            .join(name);
        std::fs::read_to_string(path).unwrap()
    }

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

    /// Parse one card inside a cell
    fn parse_one(card: &str) -> Result<Netlist, NetlistError> {
        parse(&format!(
            "* one card\n.model dmod d is=1f\n.model rmod r rsh=10\n.subckt one a b c d\n{card}\n.ends one\n"
        ))
    }

    #[test]
    fn reads_every_element_kind() {
        eprintln!("netlist: every element kind, comments and continuations");
        let netlist = parse(&case("netlist_syntax.sp")).unwrap();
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
        assert_eq!(capacitor.kind, DeviceKind::KitCapacitor);
        assert_eq!(nets(capacitor), ["a", "c"]);

        let resistor = device(&flat, "r1");
        assert_eq!(resistor.kind, DeviceKind::Resistor);
        assert_eq!(resistor.model, None);
        assert_eq!(resistor.value, Some(1000.0));

        assert_eq!(device(&flat, "C2").kind, DeviceKind::Capacitor);
        assert_eq!(device(&flat, "D1").model.as_deref(), Some("darea"));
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
        let text = case("hierarchy_two_cells.sp");
        let flat = parse(&text).unwrap().flatten(None).unwrap();

        assert_eq!(flat.cell_name(), "fgpair");
        assert_eq!(flat.devices.len(), 8);
        assert_eq!(
            nets(device(&flat, "x1.X0")),
            ["out1", "x1.fg", "vdd", "vdd"]
        );
        assert_eq!(nets(device(&flat, "x2.XC1")), ["b", "x2.fg"]);

        let cell = parse(&text).unwrap().flatten(Some("FGCELL")).unwrap();
        assert_eq!(cell.devices.len(), 4);
        assert!(cell.is_external("OUT"));
        assert!(!cell.is_external("fg"));
    }

    #[test]
    fn maps_ports_ignoring_case() {
        eprintln!("netlist: port FG of a cell joined to net fg inside it");
        let text =
            "* case\n.subckt inner FG\nR1 fg 0 1k\n.ends\n.subckt outer g\nx1 g inner\n.ends\n";
        let flat = parse(text).unwrap().flatten(Some("outer")).unwrap();
        assert_eq!(nets(device(&flat, "x1.R1")), ["g", "0"]);
    }

    #[test]
    fn names_unknown_top_cell() {
        eprintln!("netlist: unknown top cell");
        let error = parse(&case("hierarchy_two_cells.sp"))
            .unwrap()
            .flatten(Some("nosuchcell"))
            .unwrap_err();
        assert!(error.to_string().contains("nosuchcell"), "{error}");
    }

    #[test]
    fn rejects_unknown_element() {
        eprintln!("netlist: unknown element letter");
        let (line, text, reason) = garbled_line(parse(&case("garbled_element.sp")).unwrap_err());
        assert_eq!(line, 4);
        assert_eq!(text, "Q1 a b");
        assert!(reason.contains("Q1"), "{reason}");
    }

    #[test]
    fn rejects_subckt_without_ends() {
        eprintln!("netlist: .subckt without .ends");
        let error = parse(&case("subckt_without_ends.sp")).unwrap_err();
        assert!(error.to_string().contains("has no .ends"), "{error}");
        let (line, text, _) = garbled_line(error);
        assert_eq!(line, 2);
        assert_eq!(text, ".subckt open a b");
    }

    #[test]
    fn rejects_ends_without_subckt() {
        eprintln!("netlist: .ends without .subckt");
        let (line, text, reason) =
            garbled_line(parse(&case("ends_without_subckt.sp")).unwrap_err());
        assert_eq!(line, 5);
        assert_eq!(text, ".ends");
        assert_eq!(reason, ".ends without .subckt");
    }

    #[test]
    fn rejects_instance_without_subckt() {
        eprintln!("netlist: instance without a subckt name");
        let (line, text, reason) =
            garbled_line(parse(&case("instance_without_subckt.sp")).unwrap_err());
        assert_eq!(line, 3);
        assert_eq!(text, "X1 w=1u");
        assert!(reason.contains("subckt name"), "{reason}");
    }

    #[test]
    fn rejects_mos_with_too_few_nodes() {
        eprintln!("netlist: MOS with too few nodes");
        let (line, text, reason) = garbled_line(parse(&case("mos_too_few_nodes.sp")).unwrap_err());
        assert_eq!(line, 3);
        assert_eq!(text, "M1 d g s w=1u l=1u");
        assert!(reason.contains("4 nodes"), "{reason}");
    }

    #[test]
    fn rejects_recursive_subckt() {
        eprintln!("netlist: recursive subckt");
        let error = parse(&case("recursive_subckt.sp"))
            .unwrap()
            .flatten(None)
            .unwrap_err();
        assert!(matches!(error, NetlistError::Recursive(_)), "{error:?}");
        assert!(
            error.to_string().contains("ping -> pong -> ping"),
            "{error}"
        );
    }

    #[test]
    fn rejects_truncated_instance() {
        eprintln!("netlist: instance card cut off after one node");
        let error = parse(&case("truncated_instance.sp")).unwrap_err();
        let NetlistError::UnknownSubckt { line, text, name } = error else {
            panic!("expected an unknown subckt, got {error:?}");
        };
        assert_eq!((line, text.as_str(), name.as_str()), (7, "XR1 fg", "fg"));
    }

    #[test]
    fn rejects_stray_text_line() {
        eprintln!("netlist: text line that starts with an element letter");
        let (line, text, reason) = garbled_line(parse(&case("stray_text_line.sp")).unwrap_err());
        assert_eq!(line, 7);
        assert_eq!(text, "Done writing netlist for fgcell");
        assert_eq!(reason, "unexpected word `fgcell` after Done");
    }

    #[test]
    fn rejects_unknown_subckt() {
        eprintln!("netlist: subckt neither in the file nor in the kit");
        let error = parse(&case("unknown_subckt.sp")).unwrap_err();
        assert!(
            matches!(&error, NetlistError::UnknownSubckt { line: 6, name, .. } if name == "leakres"),
            "{error:?}"
        );
    }

    #[test]
    fn rejects_kit_device_with_wrong_pins() {
        eprintln!("netlist: rppd with two pins");
        let error = parse(&case("kit_device_wrong_pins.sp")).unwrap_err();
        assert!(
            matches!(
                &error,
                NetlistError::PinCount {
                    line: 6,
                    expected: 3,
                    found: 2,
                    ..
                }
            ),
            "{error:?}"
        );
    }

    #[test]
    fn reads_kit_resistor_whole() {
        eprintln!("netlist: kit resistor kept as one device");
        let flat = parse(&case("kit_resistor_on_gate.sp"))
            .unwrap()
            .flatten(None)
            .unwrap();
        let resistor = device(&flat, "X2");
        assert_eq!(resistor.kind, DeviceKind::KitResistor);
        assert_eq!(resistor.model.as_deref(), Some("rppd"));
        assert_eq!(nets(resistor), ["fg", "vss", "vss"]);
    }

    #[test]
    fn reads_every_kit_device() {
        eprintln!("netlist: every device of the kit table, with its pins");
        for kit in KIT_DEVICES {
            let pins: Vec<String> = (0..kit.terminals.len())
                .map(|pin| format!("n{pin}"))
                .collect();
            let text = format!(
                "* {0}\nX1 {1} {0}\n",
                kit.name.to_uppercase(),
                pins.join(" ")
            );
            let flat = parse(&text).unwrap().flatten(None).unwrap();
            assert_eq!(flat.devices[0].kind, kit.kind, "{}", kit.name);
            assert_eq!(flat.devices[0].terminals.len(), pins.len(), "{}", kit.name);

            let short = format!("* {0}\nX1 {1} {0}\n", kit.name, pins[1..].join(" "));
            assert!(parse(&short).is_err(), "{} with a pin missing", kit.name);
        }
    }

    #[test]
    fn rejects_unreadable_cards() {
        eprintln!("netlist: cards with missing or extra words");
        let cases = [
            ("R1 a", "R1 needs 2 nodes"),
            ("R1 a b", "R1 needs a value"),
            ("R1 a b 1k 2k", "unexpected word `2k` after R1"),
            ("R1 a b 1k rmod extra", "unexpected word `extra` after R1"),
            ("R1 a b nomodel", "unknown model `nomodel`"),
            ("C1 a b", "C1 needs a value"),
            ("L1 a b henry", "unexpected word `henry` after L1"),
            ("D1 a b", "D1 needs 2 nodes and a model"),
            ("D1 a b nodiode", "unknown diode model `nodiode`"),
            ("D1 a b dmod 2 3", "unexpected word `3` after D1"),
            ("D1 a b dmod on", "unexpected word `on` after D1"),
            ("M1 a b c d", "M1 needs 4 nodes and a model"),
            (
                "M1 a b c d sg13_lv_nmos extra",
                "unexpected word `extra` after M1",
            ),
            ("M1 a b c d cap_cmim", "unknown MOS model `cap_cmim`"),
            ("V1 a b DC 1 volts", "unexpected word `volts` after V1"),
            (
                "I1 a b wobble(1 2)",
                "unexpected word `wobble(1 2)` after I1",
            ),
            ("E1 a b c d", "E1 needs a gain"),
            ("E1 a b c d 2 3", "unexpected word `3` after E1"),
            ("E1 a b poly(1) c d 0 1", "`poly(1)` is not a node name"),
            ("G1 a b", "G1 needs 4 nodes and a gain, or a value"),
            (
                "F1 a b 2",
                "F1 needs 2 nodes, a controlling source and a gain",
            ),
            ("H1 a b V1 1k extra", "unexpected word `extra` after H1"),
            ("B1 a b", "B1 needs v= or i="),
            ("B1 a b extra v=1", "unexpected word `extra` after B1"),
            (
                "Done writing to fgcell.spice",
                "unknown diode model `fgcell.spice`",
            ),
            ("Resistor values below", "Resistor needs a value"),
        ];
        for (card, expected) in cases {
            let (line, text, reason) = garbled_line(parse_one(card).unwrap_err());
            assert_eq!((line, text.as_str()), (5, card));
            assert_eq!(reason, expected, "{card}");
        }
    }

    #[test]
    fn reads_card_forms() {
        eprintln!("netlist: accepted forms of each card");
        let cases = [
            ("R1 a b 2.5", Some(2.5)),
            ("R1 a b r=1meg", Some(1e6)),
            ("R1 a b 10 rmod", Some(10.0)),
            ("R1 a b rmod l=10u w=1u", None),
            ("R1 a b {rval}", None),
            ("C1 a b 0.12f", None),
            ("C1 a b cmim_core w=2u l=2u", None),
            ("L1 a b 1n", None),
            ("D1 a b dmod 2 off", None),
            ("D1 a b darea area=0.6", None),
            ("M1 a b c d sg13_hv_pmos w=1u l=1u", None),
            ("V1 a b", None),
            ("V1 a b DC 1.2 AC 1", None),
            ("V1 a b PULSE(0 1.5 1u 1u 1u 1m 2m)", None),
            ("V1 a b pulse (0 1.5 1u 1u 1u 1m 2m)", None),
            ("I1 a b sin(0 1n 10k)", None),
            ("E1 a b c d 2", None),
            ("E1 a b vol='v(c)*2'", None),
            ("G1 a b cur={v(c) * 1m}", None),
            ("F1 a b V1 2", None),
            ("B1 a b i=v(c)*1p", None),
            ("X1 a b c d sg13_hv_nmos params: w=1u", None),
        ];
        for (card, value) in cases {
            let netlist = parse_one(card).unwrap_or_else(|error| panic!("{card}: {error}"));
            let flat = netlist.flatten(Some("one")).unwrap();
            assert_eq!(flat.devices.len(), 1, "{card}");
            if card.starts_with('R') {
                assert_eq!(flat.devices[0].value, value, "{card}");
            }
        }
        let mim = parse_one("C1 a b cmim_core w=2u l=2u")
            .unwrap()
            .flatten(None)
            .unwrap();
        assert_eq!(mim.devices[0].kind, DeviceKind::KitCapacitor);
    }

    #[test]
    fn rejects_unknown_control_line() {
        eprintln!("netlist: unknown dot line");
        let (line, text, reason) =
            garbled_line(parse("* deck\nR1 a b 1k\n.frobnicate now\n").unwrap_err());
        assert_eq!((line, text.as_str()), (3, ".frobnicate now"));
        assert_eq!(reason, "unknown control line `.frobnicate`");
    }

    #[test]
    fn reads_numbers_with_scale_factors() {
        eprintln!("netlist: SPICE numbers");
        let cases = [
            ("1k", Some(1e3)),
            ("1.001k", Some(1001.0)),
            ("1000", Some(1000.0)),
            ("10pF", Some(10e-12)),
            ("1meg", Some(1e6)),
            ("1MEG", Some(1e6)),
            ("2mil", Some(50.8e-6)),
            ("-2.5e-3", Some(-2.5e-3)),
            ("4.21", Some(4.21)),
            (".5", Some(0.5)),
            ("1kohm", Some(1e3)),
            ("abc", None),
            ("1.2.3", None),
            ("1k5", None),
            ("", None),
            ("-", None),
        ];
        for (token, expected) in cases {
            let value = parse_number(token);
            match (value, expected) {
                (Some(value), Some(expected)) => {
                    assert!(
                        (value - expected).abs() <= expected.abs() * 1e-12,
                        "{token}: {value}"
                    )
                }
                _ => assert_eq!(value, expected, "{token}"),
            }
        }
    }

    #[test]
    fn rejects_netlist_without_elements() {
        eprintln!("netlist: comments and dot lines only");
        assert!(matches!(
            parse(&case("comments_only.sp")),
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
