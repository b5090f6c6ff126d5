//! SPICE, GDS and LEF writers

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, Device, Direction};
use crate::geom::{format_um, Nm, Rect};
use crate::tech::{Tech, TechError};

#[derive(Debug, thiserror::Error)]
pub enum EmitError {
    #[error(transparent)]
    Tech(#[from] TechError),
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

/// The schematic subcircuit of a cell.
pub fn spice(cell: &Cell) -> String {
    netlist(cell, Dialect::Spice)
}

/// The netlist that the kit's KLayout LVS reads: transistors as M and capacitors as C elements.
///
/// A capacitor with both plates on one net is left out, as the kit's extraction leaves out the
/// shorted dummy units of a capacitor array.
pub fn cdl(cell: &Cell) -> String {
    netlist(cell, Dialect::Cdl)
}

fn netlist(cell: &Cell, dialect: Dialect) -> String {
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
    let _ = writeln!(text, "* {}: written by elemure build {purpose}", cell.name);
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
    let _ = writeln!(text, "{ends} {}", cell.name);
    text
}

/// Parameters that the benches read: the designed weight of each floating-gate input.
pub fn design_parameters(name: &str, weights: &[f64]) -> String {
    let mut text = format!("* {name}: designed coupling weights, written by elemure build\n");
    for (index, weight) in weights.iter().enumerate() {
        let _ = writeln!(text, ".param {name}_w{}_design = {weight:.6}", index + 1);
    }
    text
}

fn pin_layer(metal: &str) -> String {
    format!("{metal}.pin")
}

/// The GDS library holding one cell, on a 1 nm database unit.
pub fn gds(cell: &Cell, tech: &Tech) -> Result<GdsLibrary, EmitError> {
    let mut structure = GdsStruct::new(cell.name.clone());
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
        structure.elems.push(boundary(tech.layer(layer)?, rect));
    }
    for port in &cell.ports {
        for (metal, rect) in &port.pins {
            let layer = tech.layer(&pin_layer(metal))?;
            structure.elems.push(boundary(layer, rect));
            // Label the pin on the pin purpose for Magic and on the text purpose for KLayout
            let centre = rect.centre();
            for purpose in [layer, tech.layer(&format!("{metal}.text"))?] {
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

    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = fixed_dates();
    structure.dates = fixed_dates();
    library.structs.push(structure);
    Ok(library)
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
pub fn lef(cell: &Cell) -> Result<String, EmitError> {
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
            match layers.iter_mut().find(|group| &group.layer_name == metal) {
                Some(group) => group.geometries.push(lef_rect(rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name: metal.clone(),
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

    // Block every metal that the cell draws over its whole outline
    let mut metals: Vec<String> = Vec::new();
    for (layer, _) in &cell.shapes {
        if let Some(metal) = layer.strip_suffix(".drawing") {
            if (metal.starts_with("Metal") || metal.starts_with("TopMetal"))
                && !metals.iter().any(|m| m == metal)
            {
                metals.push(metal.to_string());
            }
        }
    }
    // Block TopMetal2 too over a cell that draws TopMetal1, so that no wire couples to a gate plate
    if metals.iter().any(|metal| metal == "TopMetal1") {
        metals.push("TopMetal2".to_string());
    }
    metals.sort();
    for metal in metals {
        abstract_view.obs.push(LefLayerGeometries {
            layer_name: metal,
            geometries: vec![lef_rect(&outline)],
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

    fn small_cell() -> Cell {
        let mut cell = Cell::new("pair");
        cell.add_port("A", Direction::Input, "Metal1", Rect::new(0, 0, 400, 400));
        cell.add_port(
            "VDD",
            Direction::Power,
            "Metal1",
            Rect::new(600, 0, 1000, 400),
        );
        cell.draw("Metal1.drawing", Rect::new(0, 0, 1000, 400));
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
        let text = spice(&small_cell());
        assert!(text.contains(".subckt pair A VDD"));
        assert!(text.contains("XM0 A A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2"));
        assert!(text.contains("XC0 A VDD cap_cmim w=2.53u l=2.53u"));
        assert!(text.contains("XD0 VDD VDD cap_cmim"));
    }

    #[test]
    fn cdl_uses_elements_and_drops_shorted_capacitors() {
        eprintln!("emit: netlist for the kit's LVS");
        let text = cdl(&small_cell());
        assert!(text.contains("MM0 A A VDD VDD sg13_hv_pmos W=2u L=0.5u ng=2"));
        assert!(text.contains("CC0 A VDD cap_cmim w=2.53u l=2.53u"));
        assert!(!text.contains("D0"));
    }

    #[test]
    fn lef_needs_an_outline_at_the_origin() {
        eprintln!("emit: LEF view");
        let cell = small_cell();
        let text = lef(&cell).unwrap();
        assert!(text.contains("MACRO pair"));
        assert!(text.contains("PIN VDD"));
        let mut moved = small_cell();
        moved.shapes[0].1 = Rect::new(100, 100, 1000, 400);
        moved.ports.clear();
        assert!(lef(&moved).unwrap_err().to_string().contains("origin"));
    }
}
