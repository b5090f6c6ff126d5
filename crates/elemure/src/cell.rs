//! Cells with layout, schematic and abstract, and instances of cells

use std::sync::Arc;

use crate::geom::{bounding_box, Length, Point, Rect};
use crate::tech::{Layer, Metal};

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
    pub pins: Vec<(Metal, Rect)>,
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

/// The eight orientations of GDS: a reflection about the x axis, if any, then a rotation
/// counter-clockwise by quarter turns.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    R90,
    R180,
    R270,
    /// Reflected about the x axis: y becomes -y.
    MX,
    MXR90,
    /// Reflected about the y axis: x becomes -x.
    MY,
    MYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MX,
        Orientation::MXR90,
        Orientation::MY,
        Orientation::MYR90,
    ];

    pub fn reflected(self) -> bool {
        matches!(
            self,
            Orientation::MX | Orientation::MXR90 | Orientation::MY | Orientation::MYR90
        )
    }

    pub fn quarter_turns(self) -> u8 {
        match self {
            Orientation::R0 | Orientation::MX => 0,
            Orientation::R90 | Orientation::MXR90 => 1,
            Orientation::R180 | Orientation::MY => 2,
            Orientation::R270 | Orientation::MYR90 => 3,
        }
    }

    pub fn apply(self, point: Point) -> Point {
        let (x, y) = if self.reflected() {
            (point.x, -point.y)
        } else {
            (point.x, point.y)
        };
        match self.quarter_turns() {
            0 => Point::new(x, y),
            1 => Point::new(-y, x),
            2 => Point::new(-x, -y),
            _ => Point::new(y, -x),
        }
    }

    /// The orientation of applying `self` first and `after` second.
    pub fn then(self, after: Orientation) -> Orientation {
        let probe = after.apply(self.apply(Point::new(1, 2)));
        Orientation::ALL
            .into_iter()
            .find(|candidate| candidate.apply(Point::new(1, 2)) == probe)
            .expect("the eight orientations form a group")
    }
}

/// An orientation about the origin, then a move.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset: Point,
}

impl Transform {
    pub const IDENTITY: Transform = Transform {
        orientation: Orientation::R0,
        offset: Point { x: 0, y: 0 },
    };

    pub fn new(orientation: Orientation, offset: Point) -> Transform {
        Transform {
            orientation,
            offset,
        }
    }

    pub fn translation(x: i64, y: i64) -> Transform {
        Transform::new(Orientation::R0, Point::new(x, y))
    }

    pub fn apply(&self, point: Point) -> Point {
        let turned = self.orientation.apply(point);
        Point::new(turned.x + self.offset.x, turned.y + self.offset.y)
    }

    pub fn apply_rect(&self, rect: &Rect) -> Rect {
        let a = self.apply(Point::new(rect.x0, rect.y0));
        let b = self.apply(Point::new(rect.x1, rect.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The transform of applying `self` first and `after` second.
    pub fn then(&self, after: &Transform) -> Transform {
        Transform::new(
            self.orientation.then(after.orientation),
            after.apply(self.offset),
        )
    }
}

/// A placed copy of another cell, with the parent's nets on the child's ports in port order.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Arc<Cell>,
    pub transform: Transform,
    pub nets: Vec<String>,
}

impl Instance {
    /// A pin of the child's port, in the parent's coordinates.
    pub fn pin(&self, port: &str) -> Option<(Metal, Rect)> {
        let port = self.cell.port(port)?;
        let (metal, rect) = port.pins.first()?;
        Some((*metal, self.transform.apply_rect(rect)))
    }

    /// Every pin of the child's port, in the parent's coordinates.
    pub fn pins(&self, port: &str) -> Vec<(Metal, Rect)> {
        self.cell.port(port).map_or(Vec::new(), |port| {
            port.pins
                .iter()
                .map(|(metal, rect)| (*metal, self.transform.apply_rect(rect)))
                .collect()
        })
    }

    /// The child's outline in the parent's coordinates.
    pub fn outline(&self) -> Option<Rect> {
        self.cell
            .bounding_box()
            .map(|rect| self.transform.apply_rect(&rect))
    }
}

/// Why an instance cannot be placed.
#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum CellError {
    #[error("cell {parent}: instance {instance} of {child} has {given} nets for {ports} ports")]
    NetCount {
        parent: String,
        instance: String,
        child: String,
        given: usize,
        ports: usize,
    },
    #[error("cell {parent}: instance name {instance} is used twice")]
    InstanceName { parent: String, instance: String },
    #[error("cell {parent}: two different cells are both named {child}")]
    CellName { parent: String, child: String },
}

/// A cell: its drawn shapes, its schematic devices, its instances of other cells and its ports.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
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

    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn add_port(&mut self, name: &str, direction: Direction, metal: Metal, rect: Rect) {
        match self.ports.iter_mut().find(|port| port.name == name) {
            Some(port) => port.pins.push((metal, rect)),
            None => self.ports.push(Port {
                name: name.to_string(),
                direction,
                pins: vec![(metal, rect)],
            }),
        }
    }

    pub fn add_device(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// Place a copy of another cell, its ports on the given nets in port order.
    pub fn place(
        &mut self,
        name: &str,
        cell: Arc<Cell>,
        transform: Transform,
        nets: &[&str],
    ) -> Result<Instance, CellError> {
        if nets.len() != cell.ports.len() {
            return Err(CellError::NetCount {
                parent: self.name.clone(),
                instance: name.to_string(),
                child: cell.name.clone(),
                given: nets.len(),
                ports: cell.ports.len(),
            });
        }
        if self.instances.iter().any(|instance| instance.name == name) {
            return Err(CellError::InstanceName {
                parent: self.name.clone(),
                instance: name.to_string(),
            });
        }
        let instance = Instance {
            name: name.to_string(),
            cell,
            transform,
            nets: nets.iter().map(|net| net.to_string()).collect(),
        };
        self.instances.push(instance.clone());
        Ok(instance)
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }

    /// Every shape of the cell and of its instances, in the cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<(Layer, Rect)> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            for (layer, rect) in instance.cell.flat_shapes() {
                shapes.push((layer, instance.transform.apply_rect(&rect)));
            }
        }
        shapes
    }

    /// Outline of every drawn shape, the instances' included.
    pub fn bounding_box(&self) -> Option<Rect> {
        let own = bounding_box(self.shapes.iter().map(|(_, rect)| rect));
        let placed: Vec<Rect> = self
            .instances
            .iter()
            .filter_map(Instance::outline)
            .chain(own)
            .collect();
        bounding_box(placed.iter())
    }

    /// Move every shape, pin and instance so that the outline starts at the origin.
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
        for instance in self.instances.iter_mut() {
            instance.transform.offset.x += dx;
            instance.transform.offset.y += dy;
        }
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|port| port.name.as_str()).collect()
    }

    /// Whether the cell or any cell below it holds a schematic device.
    pub fn has_devices(&self) -> bool {
        !self.devices.is_empty()
            || self
                .instances
                .iter()
                .any(|instance| instance.cell.has_devices())
    }

    /// This cell and every cell below it, each once, children before parents.
    ///
    /// Two different cells of one name are an error, since a GDS library and a netlist both
    /// know a cell by its name alone.
    pub fn hierarchy(&self) -> Result<Vec<&Cell>, CellError> {
        let mut order: Vec<&Cell> = Vec::new();
        self.collect(&mut order, &self.name)?;
        Ok(order)
    }

    fn collect<'a>(&'a self, order: &mut Vec<&'a Cell>, top: &str) -> Result<(), CellError> {
        for instance in &self.instances {
            instance.cell.collect(order, top)?;
        }
        match order.iter().find(|seen| seen.name == self.name) {
            Some(seen) if std::ptr::eq(*seen, self) || *seen == self => Ok(()),
            Some(_) => Err(CellError::CellName {
                parent: top.to_string(),
                child: self.name.clone(),
            }),
            None => {
                order.push(self);
                Ok(())
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn layer() -> Layer {
        Layer {
            number: (8, 0),
            name: "Metal1.drawing",
        }
    }

    fn leaf(name: &str, rect: Rect) -> Arc<Cell> {
        let mut cell = Cell::new(name);
        cell.draw(layer(), rect);
        cell.add_port("A", Direction::InOut, Metal::Metal1, rect);
        Arc::new(cell)
    }

    #[test]
    fn orientations_move_a_point_as_gds_does() {
        eprintln!("cell: the eight orientations");
        let point = Point::new(3, 1);
        let expected = [
            (Orientation::R0, (3, 1)),
            (Orientation::R90, (-1, 3)),
            (Orientation::R180, (-3, -1)),
            (Orientation::R270, (1, -3)),
            (Orientation::MX, (3, -1)),
            (Orientation::MXR90, (1, 3)),
            (Orientation::MY, (-3, 1)),
            (Orientation::MYR90, (-1, -3)),
        ];
        for (orientation, (x, y)) in expected {
            assert_eq!(
                orientation.apply(point),
                Point::new(x, y),
                "{orientation:?}"
            );
        }

        // Compose every pair and compare with applying both in turn
        for first in Orientation::ALL {
            for second in Orientation::ALL {
                assert_eq!(
                    first.then(second).apply(point),
                    second.apply(first.apply(point))
                );
            }
        }
    }

    #[test]
    fn transforms_compose_in_order() {
        eprintln!("cell: transforms");
        let inner = Transform::new(Orientation::R90, Point::new(10, 0));
        let outer = Transform::new(Orientation::MX, Point::new(0, 100));
        let point = Point::new(2, 5);
        assert_eq!(
            inner.then(&outer).apply(point),
            outer.apply(inner.apply(point))
        );
        let rect =
            Transform::new(Orientation::R270, Point::new(0, 0)).apply_rect(&Rect::new(0, 0, 4, 2));
        assert_eq!(rect, Rect::new(0, -4, 2, 0));
    }

    #[test]
    fn instances_flatten_and_normalise() {
        eprintln!("cell: instances");
        let child = leaf("child", Rect::new(0, 0, 100, 50));
        let mut parent = Cell::new("parent");
        parent.draw(layer(), Rect::new(-20, -20, 0, 0));
        parent
            .place(
                "x1",
                child.clone(),
                Transform::new(Orientation::R90, Point::new(500, 0)),
                &["n1"],
            )
            .unwrap();
        let flat = parent.flat_shapes();
        assert_eq!(flat[1].1, Rect::new(450, 0, 500, 100));
        assert_eq!(parent.bounding_box(), Some(Rect::new(-20, -20, 500, 100)));
        parent.normalise();
        assert_eq!(parent.bounding_box(), Some(Rect::new(0, 0, 520, 120)));
        assert_eq!(
            parent.instances[0].pin("A"),
            Some((Metal::Metal1, Rect::new(470, 20, 520, 120)))
        );
    }

    #[test]
    fn placement_errors_name_the_cell() {
        eprintln!("cell: bad instances");
        let child = leaf("child", Rect::new(0, 0, 100, 50));
        let mut parent = Cell::new("parent");
        let error = parent
            .place("x1", child.clone(), Transform::IDENTITY, &[])
            .unwrap_err();
        assert!(error
            .to_string()
            .contains("cell parent: instance x1 of child has 0 nets for 1 ports"));
        parent
            .place("x1", child.clone(), Transform::IDENTITY, &["a"])
            .unwrap();
        let twice = parent
            .place("x1", child, Transform::IDENTITY, &["a"])
            .unwrap_err();
        assert!(twice.to_string().contains("x1 is used twice"));
    }

    #[test]
    fn hierarchy_lists_each_cell_once() {
        eprintln!("cell: hierarchy order");
        let child = leaf("child", Rect::new(0, 0, 100, 50));
        let mut middle = Cell::new("middle");
        middle.add_port(
            "A",
            Direction::InOut,
            Metal::Metal1,
            Rect::new(0, 0, 10, 10),
        );
        middle
            .place("x1", child.clone(), Transform::IDENTITY, &["A"])
            .unwrap();
        middle
            .place("x2", child.clone(), Transform::translation(200, 0), &["A"])
            .unwrap();
        let middle = Arc::new(middle);
        let mut top = Cell::new("top");
        top.place("x1", middle.clone(), Transform::IDENTITY, &["n"])
            .unwrap();
        top.place("x2", child, Transform::translation(0, 500), &["n"])
            .unwrap();
        let names: Vec<&str> = top
            .hierarchy()
            .unwrap()
            .iter()
            .map(|cell| cell.name.as_str())
            .collect();
        assert_eq!(names, vec!["child", "middle", "top"]);

        // Give a different cell the child's name
        let impostor = leaf("child", Rect::new(0, 0, 90, 50));
        top.place("x3", impostor, Transform::IDENTITY, &["n"])
            .unwrap();
        let error = top.hierarchy().unwrap_err().to_string();
        assert!(
            error.contains("two different cells are both named child"),
            "{error}"
        );
    }
}
