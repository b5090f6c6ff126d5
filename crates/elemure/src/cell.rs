//! Cells with layout, schematic and abstract

use crate::geom::{bounding_box, Length, Rect};

/// Port direction as the LEF abstract gives it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    InOut,
    Power,
    Ground,
}

/// A port: a net name and the metal shapes that carry its pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    /// Metal layer names ("Metal4") with the pin rectangles.
    pub pins: Vec<(String, Rect)>,
}

/// Transistor flavours of the kit that Elemure draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosFlavour {
    HvNmos,
    HvPmos,
}

impl MosFlavour {
    pub fn model(self) -> &'static str {
        match self {
            MosFlavour::HvNmos => "sg13_hv_nmos",
            MosFlavour::HvPmos => "sg13_hv_pmos",
        }
    }
}

/// One device of the schematic view.
#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    Mos {
        name: String,
        flavour: MosFlavour,
        drain: String,
        gate: String,
        source: String,
        bulk: String,
        total_width: Length,
        length: Length,
        fingers: u32,
    },
    Mim {
        name: String,
        top: String,
        bottom: String,
        width: Length,
        length: Length,
    },
}

/// A cell: its drawn shapes, its schematic devices and its ports.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    /// Kit layer names ("Metal1.drawing") with rectangles.
    pub shapes: Vec<(String, Rect)>,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    /// Nets that are floating gates, each with its reset switch.
    pub floating_gates: Vec<String>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn draw(&mut self, layer: &str, rect: Rect) {
        self.shapes.push((layer.to_string(), rect));
    }

    pub fn add_port(&mut self, name: &str, direction: Direction, metal: &str, rect: Rect) {
        match self.ports.iter_mut().find(|port| port.name == name) {
            Some(port) => port.pins.push((metal.to_string(), rect)),
            None => self.ports.push(Port {
                name: name.to_string(),
                direction,
                pins: vec![(metal.to_string(), rect)],
            }),
        }
    }

    pub fn add_device(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// Outline of every drawn shape.
    pub fn bounding_box(&self) -> Option<Rect> {
        bounding_box(self.shapes.iter().map(|(_, rect)| rect))
    }

    /// Move every shape and pin so that the outline starts at the origin.
    pub fn normalise(&mut self) {
        let Some(bound) = self.bounding_box() else {
            return;
        };
        let (dx, dy) = (-bound.x0, -bound.y0);
        for (_, rect) in self.shapes.iter_mut() {
            *rect = rect.translate(dx, dy);
        }
        for port in self.ports.iter_mut() {
            for (_, rect) in port.pins.iter_mut() {
                *rect = rect.translate(dx, dy);
            }
        }
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|port| port.name.as_str()).collect()
    }
}
