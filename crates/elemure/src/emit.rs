//! SPICE, GDS and LEF writers

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, CellError, Device, Direction};
use crate::geom::{format_um, Nm, Rect};
use crate::kit::Kit;
use crate::tech::{Layers, Metal, TechError};

#[derive(Debug, thiserror::Error)]
pub enum EmitError {
    #[error(transparent)]
    Tech(#[from] TechError),
    #[error(transparent)]
    Hierarchy(#[from] CellError),
    #[error("cell {cell}: {detail}")]
    Cell { cell: String, detail: String },
    #[error("writing {path}: {detail}")]
    Write { path: PathBuf, detail: String },
}

fn metres(value: Nm) -> String {
    format!("{}u", format_um(value))
}

/// How a netlist writes its devices.
#[derive(Clone, Copy, PartialEq, Eq)]
enum Dialect {
    /// Subcircuit calls of the kit's models, for ngspice, Magic and Netgen.
    Spice,
    /// M and C elements for the kit's KLayout LVS, without shorted capacitors.
    Cdl,
}

/// The schematic of a cell: a subcircuit for it and for each cell below it that holds devices.
pub fn spice(cell: &Cell) -> Result<String, EmitError> {
    netlist(cell, Dialect::Spice)
}

/// The netlist that the kit's KLayout LVS reads: transistors as M and capacitors as C elements.
///
/// A capacitor with both plates on one net is left out, as the kit's extraction leaves out the
/// shorted dummy units of a capacitor array.
pub fn cdl(cell: &Cell) -> Result<String, EmitError> {
    netlist(cell, Dialect::Cdl)
}

/// Cells without devices, such as guard rings, are left out with their instances: they are
/// wires of the nets that their ports name, which the parent joins in its own layout.
fn netlist(top: &Cell, dialect: Dialect) -> Result<String, EmitError> {
    let (purpose, subckt, ends, mos, mim, size) = match dialect {
        Dialect::Spice => (
            "from the same object as its GDS and LEF",
            ".subckt",
            ".ends",
            "X",
            "X",
            ("w", "l"),
        ),
        Dialect::Cdl => (
            "for the kit's KLayout LVS",
            ".SUBCKT",
            ".ENDS",
            "M",
            "C",
            ("W", "L"),
        ),
    };
    let mut text = String::new();
    let _ = writeln!(text, "* {}: written by elemure build {purpose}", top.name);
    for cell in top.hierarchy()? {
        if !cell.has_devices() {
            continue;
        }
        let _ = writeln!(
            text,
            "{subckt} {} {}",
            cell.name,
            cell.port_names().join(" ")
        );
        for device in &cell.devices {
            match device {
                Device::Mos {
                    name,
                    flavour,
                    drain,
                    gate,
                    source,
                    bulk,
                    total_width,
                    length,
                    fingers,
                } => {
                    // Leave out a dummy with every terminal on one net, which the kit's LVS
                    // drops from the layout
                    let shorted = [gate, source, bulk].iter().all(|net| *net == drain);
                    if dialect == Dialect::Cdl && shorted {
                        continue;
                    }
                    let _ = writeln!(
                        text,
                        "{mos}{name} {drain} {gate} {source} {bulk} {} {}={} {}={} ng={fingers}",
                        flavour.model(),
                        size.0,
                        metres(total_width.as_nm()),
                        size.1,
                        metres(length.as_nm()),
                    );
                }
                Device::Mim {
                    name,
                    top,
                    bottom,
                    width,
                    length,
                } => {
                    if dialect == Dialect::Cdl && top == bottom {
                        continue;
                    }
                    let _ = writeln!(
                        text,
                        "{mim}{name} {top} {bottom} cap_cmim w={} l={}",
                        metres(width.as_nm()),
                        metres(length.as_nm()),
                    );
                }
            }
        }
        for instance in &cell.instances {
            if instance.cell.has_devices() {
                let _ = writeln!(
                    text,
                    "X{} {} {}",
                    instance.name,
                    instance.nets.join(" "),
                    instance.cell.name
                );
            }
        }
        let _ = writeln!(text, "{ends} {}", cell.name);
    }
    Ok(text)
}

/// Parameters that the benches read: the designed weight of each floating-gate input.
pub fn design_parameters(name: &str, weights: &[f64]) -> String {
    let mut text = format!("* {name}: designed coupling weights, written by elemure build\n");
    for (index, weight) in weights.iter().enumerate() {
        let _ = writeln!(text, ".param {name}_w{}_design = {weight:.6}", index + 1);
    }
    text
}

/// The GDS library of a cell and every cell below it, on a 1 nm database unit.
pub fn gds(top: &Cell, layers: &Layers) -> Result<GdsLibrary, EmitError> {
    let mut library = GdsLibrary::new(top.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();
    for cell in top.hierarchy()? {
        library.structs.push(structure(cell, layers));
    }
    Ok(library)
}

fn structure(cell: &Cell, layers: &Layers) -> GdsStruct {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    let boundary = |layer: (i16, i16), rect: &Rect| {
        GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: GdsPoint::vec(&[
                (rect.x0 as i32, rect.y0 as i32),
                (rect.x1 as i32, rect.y0 as i32),
                (rect.x1 as i32, rect.y1 as i32),
                (rect.x0 as i32, rect.y1 as i32),
                (rect.x0 as i32, rect.y0 as i32),
            ]),
            ..Default::default()
        })
    };

    // Write shapes, then each pin with its label on the pin purpose
    for (layer, rect) in &cell.shapes {
        structure.elems.push(boundary(layer.number, rect));
    }
    for port in &cell.ports {
        for (metal, rect) in &port.pins {
            let pin = layers.pin(*metal).number;
            structure.elems.push(boundary(pin, rect));
            // Label the pin on the pin purpose for Magic and on the text purpose for KLayout
            let centre = rect.centre();
            for purpose in [pin, layers.text(*metal).number] {
                structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: port.name.clone(),
                    layer: purpose.0,
                    texttype: purpose.1,
                    xy: GdsPoint::new(centre.x as i32, centre.y as i32),
                    ..Default::default()
                }));
            }
        }
    }

    // Reference each instance with its reflection and rotation
    for instance in &cell.instances {
        let orientation = instance.transform.orientation;
        let turns = orientation.quarter_turns();
        let strans = (orientation.reflected() || turns != 0).then(|| GdsStrans {
            reflected: orientation.reflected(),
            angle: (turns != 0).then_some(90.0 * turns as f64),
            ..Default::default()
        });
        let offset = instance.transform.offset;
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(offset.x as i32, offset.y as i32),
            strans,
            ..Default::default()
        }));
    }
    structure
}

/// Fixed time stamps, so that a rebuilt GDS equals the last one byte for byte.
fn fixed_dates() -> gds21::GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|date| date.and_hms_opt(0, 0, 0))
        .expect("valid date");
    gds21::GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

/// The LEF abstract of a cell whose outline starts at the origin.
pub fn lef(cell: &Cell, kit: &Kit) -> Result<String, EmitError> {
    let outline = cell.bounding_box().ok_or_else(|| EmitError::Cell {
        cell: cell.name.clone(),
        detail: "nothing is drawn".into(),
    })?;
    if outline.x0 != 0 || outline.y0 != 0 {
        return Err(EmitError::Cell {
            cell: cell.name.clone(),
            detail: "outline does not start at the origin; normalise it first".into(),
        });
    }

    let mut abstract_view = LefMacro::new(cell.name.clone());
    abstract_view.class = Some(LefMacroClass::Block { tp: None });
    abstract_view.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(decimal(0), decimal(0))),
        orient: Default::default(),
    });
    abstract_view.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    abstract_view.size = Some((decimal(outline.x1), decimal(outline.y1)));

    // List the pins with their metal shapes
    for port in &cell.ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for (metal, rect) in &port.pins {
            match layers
                .iter_mut()
                .find(|group| group.layer_name == metal.name())
            {
                Some(group) => group.geometries.push(lef_rect(rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name: metal.name().to_string(),
                    geometries: vec![lef_rect(rect)],
                    ..Default::default()
                }),
            }
        }
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Analog),
            Direction::Output => (
                LefPinDirection::Output { tristate: false },
                LefPinUse::Analog,
            ),
            Direction::InOut => (LefPinDirection::Inout, LefPinUse::Analog),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        abstract_view.pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    for (metal, rects) in obstructions(cell, kit, &outline)? {
        abstract_view.obs.push(LefLayerGeometries {
            layer_name: metal.name().to_string(),
            geometries: rects.iter().map(lef_rect).collect(),
            ..Default::default()
        });
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(abstract_view);
    library.to_string().map_err(|error| EmitError::Cell {
        cell: cell.name.clone(),
        detail: format!("LEF writer: {error:?}"),
    })
}

/// The abstract's obstructions, by metal.
///
/// A metal that carries a pin is obstructed where the cell draws it and nowhere else, so that a
/// router reaches each pin on its own layer. Metal of the pin's own net is written as drawn.
/// Metal of other nets is grown by the layer's least spacing, so that a router that keeps only
/// its own wire's width clear of an obstruction still leaves the kit's space. Pin shapes are
/// cut out of both. A metal that carries no pin is blocked over the whole outline.
fn obstructions(
    cell: &Cell,
    kit: &Kit,
    outline: &Rect,
) -> Result<Vec<(Metal, Vec<Rect>)>, EmitError> {
    let shapes = cell.flat_shapes();
    let mut metals: Vec<Metal> = shapes
        .iter()
        .filter_map(|(layer, _)| kit.layers.metal_of(*layer))
        .collect();
    // Block TopMetal2 too over a cell that draws TopMetal1, so that no wire couples to a gate plate
    if metals.contains(&Metal::TopMetal1) {
        metals.push(Metal::TopMetal2);
    }
    metals.sort();
    metals.dedup();

    let mut layers = Vec::new();
    for metal in metals {
        let pins: Vec<Rect> = cell
            .ports
            .iter()
            .flat_map(|port| &port.pins)
            .filter(|(layer, _)| *layer == metal)
            .map(|(_, rect)| *rect)
            .collect();
        if pins.is_empty() {
            layers.push((metal, vec![*outline]));
            continue;
        }
        let (_, space) = kit.tech.metal_rules(metal)?;
        let drawn: Vec<Rect> = shapes
            .iter()
            .filter(|(layer, _)| *layer == kit.layers.metal(metal))
            .map(|(_, rect)| *rect)
            .collect();

        // Find which pieces of metal hold a pin
        let groups = touching_groups(&drawn);
        let group_count = groups.iter().max().map_or(0, |last| last + 1);
        let mut pinned = vec![false; group_count];
        for (rect, &group) in drawn.iter().zip(&groups) {
            if pins.iter().any(|pin| pin.overlaps(rect)) {
                pinned[group] = true;
            }
        }

        // Cover the drawn metal, grown where it is another net's, and cut the pins out
        let mut rects: Vec<Rect> = Vec::new();
        for (rect, &group) in drawn.iter().zip(&groups) {
            let cover = if pinned[group] {
                Some(*rect)
            } else {
                rect.grow(space).intersection(outline)
            };
            let mut pieces: Vec<Rect> = cover.into_iter().collect();
            for pin in &pins {
                pieces = pieces
                    .iter()
                    .flat_map(|piece| piece.subtract(pin))
                    .collect();
            }
            rects.extend(pieces);
        }

        // Drop pieces that another piece holds, keeping the first of equal ones
        let mut kept: Vec<Rect> = Vec::new();
        for (index, rect) in rects.iter().enumerate() {
            let held = rects.iter().enumerate().any(|(other, cover)| {
                other != index && cover.contains(rect) && (cover != rect || other < index)
            });
            if !held {
                kept.push(*rect);
            }
        }
        layers.push((metal, kept));
    }
    Ok(layers)
}

/// Number the groups of rectangles that touch one another, directly or through others.
fn touching_groups(rects: &[Rect]) -> Vec<usize> {
    fn root(parent: &mut [usize], mut index: usize) -> usize {
        while parent[index] != index {
            parent[index] = parent[parent[index]];
            index = parent[index];
        }
        index
    }

    // Join each touching pair under the lower index
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    for first in 0..rects.len() {
        for second in first + 1..rects.len() {
            if rects[first].touches(&rects[second]) {
                let (a, b) = (root(&mut parent, first), root(&mut parent, second));
                parent[a.max(b)] = a.min(b);
            }
        }
    }

    // Renumber the roots from zero in order of first use
    let mut numbers: Vec<Option<usize>> = vec![None; rects.len()];
    let mut next = 0;
    (0..rects.len())
        .map(|index| {
            let top = root(&mut parent, index);
            *numbers[top].get_or_insert_with(|| {
                next += 1;
                next - 1
            })
        })
        .collect()
}

/// Write a file through a temporary name, so that a failed run leaves no half-written view.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<(), EmitError> {
    let failure = |error: std::io::Error| EmitError::Write {
        path: path.to_path_buf(),
        detail: error.to_string(),
    };
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(failure)?;
    }
    let temporary = path.with_extension("partial");
    fs::write(&temporary, bytes).map_err(failure)?;
    fs::rename(&temporary, path).map_err(failure)
}

/// Write a GDS library through a temporary name.
pub fn write_gds(path: &Path, library: &GdsLibrary) -> Result<(), EmitError> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(|error| EmitError::Write {
            path: path.to_path_buf(),
            detail: error.to_string(),
        })?;
    }
    let temporary = path.with_extension("partial");
    library.save(&temporary).map_err(|error| EmitError::Write {
        path: path.to_path_buf(),
        detail: format!("{error:?}"),
    })?;
    fs::rename(&temporary, path).map_err(|error| EmitError::Write {
        path: path.to_path_buf(),
        detail: error.to_string(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::MosFlavour;
    use crate::geom::Length;
    use crate::library;

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn small_cell() -> Cell {
        let kit = kit();
        let mut cell = Cell::new("pair");
        cell.add_port(
            "A",
            Direction::Input,
            Metal::Metal1,
            Rect::new(0, 0, 400, 400),
        );
        cell.add_port(
            "VDD",
            Direction::Power,
            Metal::Metal1,
            Rect::new(600, 0, 1000, 400),
        );
        cell.draw(kit.layers.metal(Metal::Metal1), Rect::new(0, 0, 1000, 400));
        cell.add_device(Device::Mos {
            name: "M0".into(),
            flavour: MosFlavour::HvPmos,
            drain: "A".into(),
            gate: "A".into(),
            source: "VDD".into(),
            bulk: "VDD".into(),
            total_width: Length::um(2.0),
            length: Length::um(0.5),
            fingers: 2,
        });
        cell.add_device(Device::Mim {
            name: "C0".into(),
            top: "A".into(),
            bottom: "VDD".into(),
            width: Length::um(2.53),
            length: Length::um(2.53),
        });
        cell.add_device(Device::Mim {
            name: "D0".into(),
            top: "VDD".into(),
            bottom: "VDD".into(),
            width: Length::um(2.53),
            length: Length::um(2.53),
        });
        cell
    }

    #[test]
    fn spice_keeps_every_device_as_a_subcircuit_call() {
        eprintln!("emit: SPICE view");
        let text = spice(&small_cell()).unwrap();
        assert!(text.contains(".subckt pair A VDD"));
        assert!(text.contains("XM0 A A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2"));
        assert!(text.contains("XC0 A VDD cap_cmim w=2.53u l=2.53u"));
        assert!(text.contains("XD0 VDD VDD cap_cmim"));
    }

    #[test]
    fn cdl_uses_elements_and_drops_shorted_capacitors() {
        eprintln!("emit: netlist for the kit's LVS");
        let text = cdl(&small_cell()).unwrap();
        assert!(text.contains("MM0 A A VDD VDD sg13_hv_pmos W=2u L=0.5u ng=2"));
        assert!(text.contains("CC0 A VDD cap_cmim w=2.53u l=2.53u"));
        assert!(!text.contains("D0"));

        // Drop a dummy transistor shorted on VDD, keep one whose bulk differs
        let mut cell = small_cell();
        for (name, bulk) in [("MD", "VDD"), ("MK", "VSS")] {
            cell.add_device(Device::Mos {
                name: name.into(),
                flavour: MosFlavour::HvPmos,
                drain: "VDD".into(),
                gate: "VDD".into(),
                source: "VDD".into(),
                bulk: bulk.into(),
                total_width: Length::um(2.0),
                length: Length::um(0.5),
                fingers: 2,
            });
        }
        let text = cdl(&cell).unwrap();
        assert!(!text.contains("MMD "), "{text}");
        assert!(text.contains("MMK VDD VDD VDD VSS"), "{text}");
        assert!(spice(&cell).unwrap().contains("XMD VDD VDD VDD VDD"));
    }

    /// A parent with an L-shaped child in each of the eight orientations, and a ring cell
    /// without devices.
    fn hierarchical_cell(kit: &Kit) -> Cell {
        use crate::cell::{Orientation, Transform};
        use crate::geom::Point;
        use std::sync::Arc;

        let metal1 = kit.layers.metal(Metal::Metal1);
        let mut child = Cell::new("child");
        child.draw(metal1, Rect::new(0, 0, 1000, 200));
        child.draw(kit.layers.activ, Rect::new(0, 0, 200, 600));
        child.add_port(
            "A",
            Direction::InOut,
            Metal::Metal1,
            Rect::new(0, 0, 200, 200),
        );
        child.add_device(Device::Mim {
            name: "C0".into(),
            top: "A".into(),
            bottom: "A".into(),
            width: Length::um(2.0),
            length: Length::um(2.0),
        });
        let child = Arc::new(child);
        let mut wire = Cell::new("wire");
        wire.draw(metal1, Rect::new(0, 0, 300, 300));
        wire.add_port(
            "B",
            Direction::InOut,
            Metal::Metal1,
            Rect::new(0, 0, 300, 300),
        );
        let wire = Arc::new(wire);

        let mut parent = Cell::new("parent");
        for (index, orientation) in Orientation::ALL.into_iter().enumerate() {
            let at = Point::new(3000 * index as i64, 1000 * (index as i64 % 3));
            parent
                .place(
                    &format!("x{index}"),
                    child.clone(),
                    Transform::new(orientation, at),
                    &["n"],
                )
                .unwrap();
        }
        parent
            .place("ring", wire, Transform::translation(0, -2000), &["n"])
            .unwrap();
        parent
    }

    #[test]
    fn spice_writes_each_cell_once_without_layout_only_cells() {
        eprintln!("emit: hierarchical SPICE view");
        let kit = kit();
        let text = spice(&hierarchical_cell(&kit)).unwrap();
        assert_eq!(text.matches(".subckt child A").count(), 1);
        assert!(text.contains("Xx7 n child"));
        assert!(!text.contains("wire"));
        let child_at = text.find(".subckt child").unwrap();
        let parent_at = text.find(".subckt parent").unwrap();
        assert!(child_at < parent_at);
    }

    /// Flatten a written GDS with KLayout and list its boxes as layer, datatype and corners.
    fn klayout_boxes(path: &std::path::Path) -> Vec<(i16, i16, Rect)> {
        let script = "import sys, klayout.db as db\n\
            layout = db.Layout(); layout.read(sys.argv[1])\n\
            top = layout.top_cell(); top.flatten(True)\n\
            for index in layout.layer_indexes():\n\
            \x20   info = layout.get_info(index)\n\
            \x20   for shape in top.shapes(index).each():\n\
            \x20       if shape.is_box() or shape.is_polygon():\n\
            \x20           box = shape.bbox()\n\
            \x20           print(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)\n";
        let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
        let output = std::process::Command::new(python)
            .args(["-c", script])
            .arg(path)
            .output()
            .expect("python runs");
        assert!(
            output.status.success(),
            "KLayout could not read the GDS: {}",
            String::from_utf8_lossy(&output.stderr)
        );
        let mut boxes: Vec<(i16, i16, Rect)> = String::from_utf8(output.stdout)
            .unwrap()
            .lines()
            .map(|line| {
                let words: Vec<i64> = line.split(' ').map(|word| word.parse().unwrap()).collect();
                (
                    words[0] as i16,
                    words[1] as i16,
                    Rect::new(words[2], words[3], words[4], words[5]),
                )
            })
            .collect();
        boxes.sort_by_key(|(layer, datatype, rect)| {
            (*layer, *datatype, rect.x0, rect.y0, rect.x1, rect.y1)
        });
        boxes
    }

    #[test]
    fn gds_orientations_flatten_as_klayout_reads_them() {
        eprintln!("emit: eight orientations against KLayout's flattening");
        let kit = kit();
        let cell = hierarchical_cell(&kit);
        let library = gds(&cell, &kit.layers).unwrap();
        assert_eq!(library.structs.len(), 3);
        let folder = std::env::temp_dir().join(format!("elemure-gds-{}", std::process::id()));
        let path = folder.join("parent.gds");
        write_gds(&path, &library).unwrap();

        // Compare drawn shapes and pins, as the library flattens them, with KLayout's boxes
        let mut expected: Vec<(i16, i16, Rect)> = cell
            .flat_shapes()
            .iter()
            .map(|(layer, rect)| (layer.number.0, layer.number.1, *rect))
            .collect();
        let pin = kit.layers.pin(Metal::Metal1).number;
        for instance in &cell.instances {
            for (_, rect) in instance.pins(&instance.cell.ports[0].name) {
                expected.push((pin.0, pin.1, rect));
            }
        }
        expected.sort_by_key(|(layer, datatype, rect)| {
            (*layer, *datatype, rect.x0, rect.y0, rect.x1, rect.y1)
        });
        assert_eq!(klayout_boxes(&path), expected);
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn lef_needs_an_outline_at_the_origin() {
        eprintln!("emit: LEF view");
        let kit = kit();
        let cell = small_cell();
        let text = lef(&cell, &kit).unwrap();
        assert!(text.contains("MACRO pair"));
        assert!(text.contains("PIN VDD"));
        let mut moved = small_cell();
        moved.shapes[0].1 = Rect::new(100, 100, 1000, 400);
        moved.ports.clear();
        assert!(lef(&moved, &kit)
            .unwrap_err()
            .to_string()
            .contains("origin"));
    }

    /// Outline, pins by name and obstructions of a written LEF.
    struct Abstract {
        outline: Rect,
        pins: Vec<(String, String, Rect)>,
        obstructions: Vec<(String, Rect)>,
    }

    fn nm(word: &str) -> Nm {
        (word.parse::<f64>().expect("a number") * 1000.0).round() as Nm
    }

    /// Read back the SIZE, PIN and OBS statements that `lef` writes.
    ///
    /// The test reads the text itself because lef21 0.2.0 does not read back the `MACRO name ;`
    /// line that its own writer puts out.
    fn read_back(text: &str) -> Abstract {
        let mut outline = None;
        let mut pins = Vec::new();
        let mut obstructions = Vec::new();
        let mut pin: Option<String> = None;
        let mut layer = String::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["SIZE", width, "BY", height, ..] => {
                    outline = Some(Rect::new(0, 0, nm(width), nm(height)))
                }
                ["PIN", name, ..] => pin = Some(name.to_string()),
                ["END", name, ..] if pin.as_deref() == Some(*name) => pin = None,
                ["OBS", ..] => pin = None,
                ["LAYER", name, ..] => layer = name.to_string(),
                ["RECT", x0, y0, x1, y1, ..] => {
                    let rect = Rect::new(nm(x0), nm(y0), nm(x1), nm(y1));
                    match &pin {
                        Some(name) => pins.push((name.clone(), layer.clone(), rect)),
                        None => obstructions.push((layer.clone(), rect)),
                    }
                }
                _ => {}
            }
        }
        Abstract {
            outline: outline.expect("SIZE"),
            pins,
            obstructions,
        }
    }

    /// Whether a wire of the given width runs from the pin to the edge of the outline.
    ///
    /// The flood moves the wire's centre line over a grid made of the obstacles' edges, with
    /// each obstacle grown by half the width. A gap of exactly the width closes to nothing on
    /// that grid, so the flood errs on the side of a miss.
    fn reaches_outline(outline: Rect, pin: Rect, obstacles: &[Rect], width: Nm) -> bool {
        let grown: Vec<Rect> = obstacles.iter().map(|rect| rect.grow(width / 2)).collect();

        // Build the grid from every edge inside the outline
        let mut xs = vec![outline.x0, outline.x1, pin.x0, pin.x1];
        let mut ys = vec![outline.y0, outline.y1, pin.y0, pin.y1];
        for rect in &grown {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        xs.retain(|x| (outline.x0..=outline.x1).contains(x));
        ys.retain(|y| (outline.y0..=outline.y1).contains(y));
        for values in [&mut xs, &mut ys] {
            values.sort();
            values.dedup();
        }
        let (columns, rows) = (xs.len() - 1, ys.len() - 1);
        let tile =
            |column: usize, row: usize| Rect::new(xs[column], ys[row], xs[column + 1], ys[row + 1]);
        let free: Vec<bool> = (0..columns * rows)
            .map(|index| {
                let piece = tile(index % columns, index / columns);
                !grown.iter().any(|rect| rect.overlaps(&piece))
            })
            .collect();

        // Start from the free tiles on the pin and spread to free neighbours
        let mut seen = vec![false; columns * rows];
        let mut queue: Vec<usize> = (0..columns * rows)
            .filter(|&index| free[index] && pin.contains(&tile(index % columns, index / columns)))
            .collect();
        for &index in &queue {
            seen[index] = true;
        }
        while let Some(index) = queue.pop() {
            let (column, row) = (index % columns, index / columns);
            if column == 0 || row == 0 || column == columns - 1 || row == rows - 1 {
                return true;
            }
            for next in [index - 1, index + 1, index - columns, index + columns] {
                if free[next] && !seen[next] {
                    seen[next] = true;
                    queue.push(next);
                }
            }
        }
        false
    }

    /// Pins of a cell's LEF that no wire of their layer's least width reaches from the outline.
    fn buried_pins(cell: &Cell, kit: &Kit) -> Vec<String> {
        let view = read_back(&lef(cell, kit).unwrap());
        let mut buried = Vec::new();
        for (name, layer, pin) in &view.pins {
            let metal = Metal::from_name(layer).expect("a metal");
            let (width, space) = kit.tech.metal_rules(metal).unwrap();

            // Take the layer's obstructions and the other nets' pins, a space apart
            let mut obstacles: Vec<Rect> = view
                .obstructions
                .iter()
                .filter(|(metal, _)| metal == layer)
                .map(|(_, rect)| *rect)
                .collect();
            obstacles.extend(
                view.pins
                    .iter()
                    .filter(|(other, metal, _)| other != name && metal == layer)
                    .map(|(_, _, rect)| rect.grow(space)),
            );
            if !reaches_outline(view.outline, *pin, &obstacles, width) {
                buried.push(format!("{}/{name}", cell.name));
            }
        }
        buried
    }

    fn built_cells(kit: &Kit) -> Vec<Cell> {
        let mut cells: Vec<Cell> = library::floating_gate_cells(kit)
            .unwrap()
            .iter()
            .map(|fg| fg.build(kit).unwrap())
            .collect();
        cells.push(library::device_cell(kit).unwrap());
        cells.extend(library::matched_cells(kit).unwrap());
        cells
    }

    #[test]
    fn every_pin_reaches_the_outline_on_its_layer() {
        let kit = kit();
        for cell in built_cells(&kit) {
            eprintln!("emit: flood from each pin of {}", cell.name);
            let buried = buried_pins(&cell, &kit);
            assert!(buried.is_empty(), "pins walled in: {buried:?}");
        }
    }

    /// A pin in the middle of a Metal1 ring of another net, with the ring's right side left out
    /// when `open` is set.
    fn ringed_cell(open: bool) -> Cell {
        let kit = kit();
        let metal1 = kit.layers.metal(Metal::Metal1);
        let mut cell = Cell::new("ringed");
        cell.draw(kit.layers.activ, Rect::new(0, 0, 4000, 4000));
        cell.draw(metal1, Rect::new(1800, 1800, 2200, 2200));
        cell.add_port(
            "A",
            Direction::Input,
            Metal::Metal1,
            Rect::new(1800, 1800, 2200, 2200),
        );
        let mut ring = vec![
            Rect::new(1000, 1000, 3000, 1200),
            Rect::new(1000, 2800, 3000, 3000),
            Rect::new(1000, 1000, 1200, 3000),
        ];
        if !open {
            ring.push(Rect::new(2800, 1000, 3000, 3000));
        }
        for rect in ring {
            cell.draw(metal1, rect);
        }
        cell
    }

    #[test]
    fn a_walled_in_pin_fails_the_flood() {
        eprintln!("emit: flood from a pin inside a closed ring");
        let kit = kit();
        assert_eq!(buried_pins(&ringed_cell(true), &kit), Vec::<String>::new());
        assert_eq!(buried_pins(&ringed_cell(false), &kit), vec!["ringed/A"]);
    }

    #[test]
    fn obstructions_follow_the_drawn_metal() {
        eprintln!("emit: obstructions of the ringed cell");
        let kit = kit();
        let view = read_back(&lef(&ringed_cell(false), &kit).unwrap());
        let metal1: Vec<Rect> = view
            .obstructions
            .iter()
            .filter(|(layer, _)| layer == "Metal1")
            .map(|(_, rect)| *rect)
            .collect();

        // Grow the ring by the Metal1 space, and leave the pin and the middle open
        assert!(metal1.contains(&Rect::new(820, 820, 3180, 1380)));
        let pin = Rect::new(1800, 1800, 2200, 2200);
        assert!(metal1.iter().all(|rect| !rect.overlaps(&pin.grow(400))));
    }
}
