//! The cells that `elemure build` writes

use std::sync::Arc;

use crate::cell::{Cell, Direction, MosFlavour, Orientation, Transform};
use crate::compose::{CapArray, CommonCentroidMirror, FgMos, GuardRing, MatchedPair, RingKind};
use crate::device::{via_stack, DeviceError, Mos, MosTerminals};
use crate::geom::{Length, Point, Rect};
use crate::kit::Kit;
use crate::place::{beside, Footprint, Side};
use crate::tech::Metal;

/// Width of the Metal2 lines that leave the rings, and the length of their pins.
const LINE: i64 = 300;
const PIN: i64 = 400;

/// Every floating-gate cell of the library, by name.
pub fn floating_gate_cells(kit: &Kit) -> Result<Vec<FgMos>, DeviceError> {
    let um = Length::um;
    Ok(vec![
        // Signal-path size of the plan: 4/4 um device, 20 fF inputs
        FgMos::new(&kit.tech, "fgmos2", 2, 2, um(2.53), um(4.0), um(4.0))?,
        FgMos::new(&kit.tech, "fgmos3", 3, 2, um(2.53), um(4.0), um(4.0))?,
    ])
}

/// The matched cells, at the signal-path study's sizes where it chose them: the nMOS reference
/// of the reset current with its six copies, the output filter's pMOS diode with the IOUT copy
/// of twice its size, the nMOS input pair of a switch-well buffer at the plan's 8 um2 a device,
/// and a 1:2:4 array of the loop's capacitor unit.
pub fn matched_cells(kit: &Kit) -> Result<Vec<Cell>, DeviceError> {
    let um = Length::um;
    let reset = CommonCentroidMirror::new(
        "reset_mirror",
        MosFlavour::HvNmos,
        um(5.0),
        um(10.0),
        &[1; 7],
        10,
        12,
        6,
    )?
    .diode_connected();
    let output = CommonCentroidMirror::new(
        "output_mirror",
        MosFlavour::HvPmos,
        um(5.0),
        um(10.0),
        &[1, 2],
        10,
        10,
        3,
    )?;
    let pair = MatchedPair::new("input_pair", MosFlavour::HvNmos, um(2.0), um(1.0), 2)?;
    let capacitors = CapArray::new(&kit.tech, "cap_array_units", um(2.0), &[1, 2, 4], 1, "COM")?;
    Ok(vec![
        reset.build(kit)?,
        output.build(kit)?,
        pair.build(kit)?,
        ringed_array(kit, "cap_array", &capacitors)?,
    ])
}

/// A capacitor array inside a p+ ring on VSS, which gives the substrate under it a tie.
fn ringed_array(kit: &Kit, name: &str, array: &CapArray) -> Result<Cell, DeviceError> {
    let inner = Arc::new(array.build(kit)?);
    let mut cell = Cell::new(name);
    let nets = inner.port_names();
    let placed = cell.place("array", inner.clone(), Transform::IDENTITY, &nets)?;
    let ring =
        GuardRing::new("substrate_ring", RingKind::Substrate, "VSS").surround(kit, &mut cell)?;
    let outline = ring.outline().expect("substrate ring");

    // Run each pin across the ring to the nearest edge of the outline
    for port in &inner.ports {
        let (metal, pin) = placed.pin(&port.name).expect("array pin");
        let reach = [
            (
                pin.x0 - outline.x0,
                Rect::new(outline.x0, pin.y0, pin.x1, pin.y1),
            ),
            (
                outline.x1 - pin.x1,
                Rect::new(pin.x0, pin.y0, outline.x1, pin.y1),
            ),
            (
                pin.y0 - outline.y0,
                Rect::new(pin.x0, outline.y0, pin.x1, pin.y1),
            ),
            (
                outline.y1 - pin.y1,
                Rect::new(pin.x0, pin.y0, pin.x1, outline.y1),
            ),
        ];
        let (index, (_, line)) = reach
            .iter()
            .enumerate()
            .min_by_key(|(_, (distance, _))| *distance)
            .expect("four sides");
        cell.draw(kit.layers.metal(metal), *line);
        let end = match index {
            0 => Rect::new(line.x0, line.y0, line.x0 + PIN, line.y1),
            1 => Rect::new(line.x1 - PIN, line.y0, line.x1, line.y1),
            2 => Rect::new(line.x0, line.y0, line.x1, line.y0 + PIN),
            _ => Rect::new(line.x0, line.y1 - PIN, line.x1, line.y1),
        };
        cell.add_port(&port.name, port.direction, metal, end);
    }
    for (_, side) in ring.pins("VSS") {
        cell.add_port("VSS", Direction::Ground, Metal::Metal1, side);
    }
    cell.normalise();
    Ok(cell)
}

/// A cell of single hv transistors with several fingers, each inside its guard rings, so that
/// sign-off draws, checks and matches the device primitives that the floating-gate cells do
/// not use: the nMOS inside a p+ ring, the pMOS inside an n+ ring in its well and the well
/// inside a p+ ring.
pub fn device_cell(kit: &Kit) -> Result<Cell, DeviceError> {
    let um = Length::um;
    let nmos = Mos::new(MosFlavour::HvNmos, um(1.0), um(0.45), 2)?;
    let pmos = Mos::new(MosFlavour::HvPmos, um(1.0), um(0.4), 2)?;
    let nmos = Arc::new(ringed_transistor(kit, "hvdevices_nmos", &nmos)?);
    let pmos = Arc::new(ringed_transistor(kit, "hvdevices_pmos", &pmos)?);
    let mut cell = Cell::new("hvdevices");

    // Mirror the nMOS, so that its drain leaves on the left, and place the pMOS right of it
    let mirror = Transform::new(Orientation::MY, Point::new(0, 0));
    let n_print = Footprint::of_cell(&nmos).transformed(&mirror);
    let p_print = Footprint::of_cell(&pmos);
    let shift = beside(&n_print, &p_print, Side::Right, &kit.spacing);
    let low = n_print.outline().expect("nMOS").y0 - p_print.outline().expect("pMOS").y0;
    let n = cell.place("nmos", nmos.clone(), mirror, &["NS", "ND", "NG", "VSS"])?;
    let p = cell.place(
        "pmos",
        pmos.clone(),
        Transform::translation(shift, low),
        &["PS", "PD", "PG", "VDD", "VSS"],
    )?;

    // Bridge the two p+ rings on Metal1 where their facing sides overlap
    let facing = |pins: Vec<(Metal, Rect)>, right: bool| {
        pins.into_iter()
            .map(|(_, rect)| rect)
            .max_by_key(|rect| if right { rect.x1 } else { -rect.x0 })
            .expect("ring sides")
    };
    let n_side = facing(n.pins("VSS"), true);
    let p_side = facing(p.pins("VSS"), false);
    let (low, high) = (n_side.y0.max(p_side.y0), n_side.y1.min(p_side.y1));
    let middle = (low + high) / 2;
    cell.draw(
        kit.layers.metal(Metal::Metal1),
        Rect::new(n_side.x0, middle - LINE, p_side.x1, middle + LINE),
    );

    // Promote the pins, in the order of the first cell's subcircuit
    for (instance, prefix) in [(&n, "N"), (&p, "P")] {
        for terminal in ["S", "D", "G"] {
            let (metal, rect) = instance.pin(terminal).expect("terminal pin");
            cell.add_port(
                &format!("{prefix}{terminal}"),
                Direction::InOut,
                metal,
                rect,
            );
        }
        if prefix == "N" {
            let (metal, rect) = instance.pin("VSS").expect("ring pin");
            cell.add_port("VSS", Direction::Ground, metal, rect);
        }
    }
    let (metal, rect) = p.pin("VDD").expect("well pin");
    cell.add_port("VDD", Direction::Power, metal, rect);
    cell.normalise();
    Ok(cell)
}

/// One transistor with its fingers strapped, inside its rings, with its terminals on Metal2
/// lines that leave the rings: the source down, the drain right and the gate up.
fn ringed_transistor(kit: &Kit, name: &str, mos: &Mos) -> Result<Cell, DeviceError> {
    let layers = &kit.layers;
    let mut cell = Cell::new(name);
    let terminals = mos.draw(&mut cell, kit, Point::new(0, 0), false);
    let (source, drain) = strap_fingers(&mut cell, kit, &terminals);
    let bulk = match mos.flavour {
        MosFlavour::HvNmos => "VSS",
        MosFlavour::HvPmos => "VDD",
    };
    cell.add_device(mos.device("M0", "D", "G", "S", bulk));

    // Land the three terminals on Metal2
    let source_via = Point::new(source.x0 + kit.rules.via_pad / 2, source.centre().y);
    let drain_via = drain.centre();
    let gate_via = terminals.gate.centre();
    for at in [source_via, drain_via, gate_via] {
        via_stack(&mut cell, kit, at, Metal::Metal1, Metal::Metal2);
    }

    // Ring the device, in n+ and then p+ for a pMOS
    let mut bulk_pin = None;
    if mos.flavour == MosFlavour::HvPmos {
        let well = GuardRing::new("well_ring", RingKind::Well, "VDD").surround(kit, &mut cell)?;
        bulk_pin = Some(well.pins("VDD")[0].1);
    }
    let substrate =
        GuardRing::new("substrate_ring", RingKind::Substrate, "VSS").surround(kit, &mut cell)?;
    let outline = substrate.outline().expect("substrate ring");

    // Run each terminal out past the rings
    let metal2 = layers.metal(Metal::Metal2);
    let lines = [
        (
            "S",
            Rect::new(
                source_via.x,
                outline.y0 + LINE / 2,
                source_via.x,
                source_via.y,
            ),
        ),
        (
            "D",
            Rect::new(drain_via.x, drain_via.y, outline.x1 - LINE / 2, drain_via.y),
        ),
        (
            "G",
            Rect::new(gate_via.x, gate_via.y, gate_via.x, outline.y1 - LINE / 2),
        ),
    ];
    for (terminal, line) in lines {
        let line = line.grow(LINE / 2);
        cell.draw(metal2, line);
        let pin = match terminal {
            "S" => Rect::new(line.x0, line.y0, line.x1, line.y0 + PIN),
            "D" => Rect::new(line.x1 - PIN, line.y0, line.x1, line.y1),
            _ => Rect::new(line.x0, line.y1 - PIN, line.x1, line.y1),
        };
        cell.add_port(terminal, Direction::InOut, Metal::Metal2, pin);
    }

    // Take the well's VDD up past the p+ ring, left of the gate line
    if let Some(top) = bulk_pin {
        let at = Point::new(top.x0 + kit.rules.via_pad, top.centre().y);
        via_stack(&mut cell, kit, at, Metal::Metal1, Metal::Metal2);
        let line = Rect::new(at.x, at.y, at.x, outline.y1 - LINE / 2).grow(LINE / 2);
        cell.draw(metal2, line);
        cell.add_port(
            "VDD",
            Direction::Power,
            Metal::Metal2,
            Rect::new(line.x0, line.y1 - PIN, line.x1, line.y1),
        );
    }
    for (_, side) in substrate.pins("VSS") {
        cell.add_port("VSS", Direction::Ground, Metal::Metal1, side);
    }
    Ok(cell)
}

/// Join the even columns of a drawn transistor on Metal1 under it, and the odd ones on Metal2 over it.
fn strap_fingers(cell: &mut Cell, kit: &Kit, terminals: &MosTerminals) -> (Rect, Rect) {
    let metal1 = kit.layers.metal(Metal::Metal1);
    let strap_gap = 400;
    let low = terminals.activ.y0 - strap_gap;
    let sources: Vec<&Rect> = terminals.columns.iter().step_by(2).collect();
    let drains: Vec<&Rect> = terminals.columns.iter().skip(1).step_by(2).collect();
    for column in &sources {
        cell.draw(metal1, Rect::new(column.x0, low, column.x1, column.y1));
    }
    let source = Rect::new(sources[0].x0, low - 300, sources[sources.len() - 1].x1, low);
    cell.draw(metal1, source);
    let drain = if drains.len() == 1 {
        *drains[0]
    } else {
        let high = terminals.activ.centre().y;
        for column in &drains {
            via_stack(
                cell,
                kit,
                Point::new(column.centre().x, high),
                Metal::Metal1,
                Metal::Metal2,
            );
        }
        let strap = Rect::new(
            drains[0].x0,
            high - 150,
            drains[drains.len() - 1].x1,
            high + 150,
        );
        cell.draw(kit.layers.metal(Metal::Metal2), strap);
        strap
    };
    (source, drain)
}
