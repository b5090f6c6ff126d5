//! The cells that `elemure build` writes

use crate::cell::{Cell, Direction, MosFlavour};
use crate::compose::FgMos;
use crate::device::{via_stack, DeviceError, Mos, MosTerminals, Rules, Tap, TapKind};
use crate::geom::{Length, Point, Rect};
use crate::tech::Tech;

/// Every floating-gate cell of the library, by name.
pub fn floating_gate_cells(tech: &Tech) -> Result<Vec<FgMos>, DeviceError> {
    let um = Length::um;
    Ok(vec![
        // Signal-path size of the plan: 4/4 um device, 20 fF inputs
        FgMos::new(tech, "fgmos2", 2, 2, um(2.53), um(4.0), um(4.0))?,
        FgMos::new(tech, "fgmos3", 3, 2, um(2.53), um(4.0), um(4.0))?,
    ])
}

/// A cell of single hv transistors with several fingers and their taps, so that sign-off draws,
/// checks and matches every device primitive that the floating-gate cells do not use.
pub fn device_cell(tech: &Tech) -> Result<Cell, DeviceError> {
    let rules = Rules::from_tech(tech)?;
    let mut cell = Cell::new("hvdevices");
    let um = Length::um;

    // Draw a two-finger nMOS with a substrate tap beside it
    let nmos = Mos::new(MosFlavour::HvNmos, um(1.0), um(0.45), 2)?;
    let n = nmos.draw(&mut cell, &rules, Point::new(0, 0), false);
    let (n_source, n_drain) = strap_fingers(&mut cell, &rules, &n);
    cell.add_device(nmos.device("MN", "ND", "NG", "NS", "VSS"));
    let substrate = Tap::new(TapKind::Substrate, um(0.5), um(1.0))?;
    let substrate_metal =
        substrate.draw(&mut cell, &rules, tech, Point::new(n.activ.x0 - 1_500, 0))?;
    cell.add_port("NS", Direction::InOut, "Metal1", n_source);
    cell.add_port("ND", Direction::InOut, "Metal1", n_drain);
    cell.add_port("NG", Direction::Input, "Metal1", n.gate);
    cell.add_port("VSS", Direction::Ground, "Metal1", substrate_metal);

    // Draw a two-finger pMOS in its own well with a well tap
    let pmos = Mos::new(MosFlavour::HvPmos, um(1.0), um(0.4), 2)?;
    let p_origin = Point::new(n.outline.x1 + 3_000, 0);
    let p = pmos.draw(&mut cell, &rules, p_origin, false);
    let (p_source, p_drain) = strap_fingers(&mut cell, &rules, &p);
    cell.add_device(pmos.device("MP", "PD", "PG", "PS", "VDD"));
    let well = Tap::new(TapKind::Well, um(0.5), um(1.0))?;
    let well_metal = well.draw(&mut cell, &rules, tech, Point::new(p.activ.x1 + 800, 0))?;
    let group = p.outline.union(&well_metal.grow(rules.well_enclosure));
    cell.draw("NWell.drawing", group);
    cell.draw("ThickGateOx.drawing", group);
    cell.add_port("PS", Direction::InOut, "Metal1", p_source);
    cell.add_port("PD", Direction::InOut, "Metal1", p_drain);
    cell.add_port("PG", Direction::Input, "Metal1", p.gate);
    cell.add_port("VDD", Direction::Power, "Metal1", well_metal);

    cell.normalise();
    Ok(cell)
}

/// Join the even columns of a drawn transistor on Metal1 under it, and the odd ones on Metal2 over it.
fn strap_fingers(cell: &mut Cell, rules: &Rules, terminals: &MosTerminals) -> (Rect, Rect) {
    let strap_gap = 400;
    let low = terminals.activ.y0 - strap_gap;
    let sources: Vec<&Rect> = terminals.columns.iter().step_by(2).collect();
    let drains: Vec<&Rect> = terminals.columns.iter().skip(1).step_by(2).collect();
    for column in &sources {
        cell.draw(
            "Metal1.drawing",
            Rect::new(column.x0, low, column.x1, column.y1),
        );
    }
    let source = Rect::new(sources[0].x0, low - 300, sources[sources.len() - 1].x1, low);
    cell.draw("Metal1.drawing", source);
    let drain = if drains.len() == 1 {
        *drains[0]
    } else {
        let high = terminals.activ.centre().y;
        for column in &drains {
            via_stack(
                cell,
                rules,
                Point::new(column.centre().x, high),
                "Metal1",
                "Metal2",
            );
        }
        let strap = Rect::new(
            drains[0].x0,
            high - 150,
            drains[drains.len() - 1].x1,
            high + 150,
        );
        cell.draw("Metal2.drawing", strap);
        strap
    };
    (source, drain)
}
