//! Current mirrors of unit devices in a two-dimensional common-centroid array

use crate::cell::{Cell, Device, Direction, MosFlavour};
use crate::compose::pattern::unit_counts;
use crate::compose::{GuardRing, Pattern, RingKind};
use crate::device::{via_stack, DeviceError, Mos, MosTerminals, Tap, TapKind};
use crate::geom::{format_um, snap_up, Length, Nm, Point, Rect};
use crate::kit::Kit;
use crate::tech::Metal;

/// Width of the Metal2 tracks and the Metal3 spines.
const LINE: Nm = 300;
/// Pitch of the Metal2 tracks over a row and of the Metal3 spines and shields beside the array.
const TRACK_PITCH: Nm = 600;
/// Length of a pin at the end of a spine.
const PIN: Nm = 400;
/// Height of a row's tap rail.
const RAIL: Nm = 300;
/// Largest ratio of one branch to the unit.
pub const MAX_RATIO: u32 = 32;
/// Most branches, the reference included, since each row carries a track for each.
pub const MAX_BRANCHES: usize = 8;

/// A reference and N outputs with integer ratios, all of one flavour, made of equal two-finger
/// units in a grid.
///
/// Branch k has `ratios[k] * units` units, branch 0 being the reference. `Pattern` places them
/// about the grid's centre, so that every branch has the array's centroid, and the places it
/// leaves over are dummies. Each row of units sits on a tap rail of the bulk's kind that carries
/// the sources, so that no diffusion lies far from a tie; every unit's gate joins one Metal1
/// line along its row, and the rows' lines join one Metal3 gate spine. Each row has a Metal2
/// track for every branch over its diffusion, the branches taking the track places in turn from
/// row to row, and each unit's drain lands on its branch's track; the tracks end on one Metal3
/// spine per branch beside the array, with a shield on the rail on each side. A dummy finger ends
/// every row, a row of dummy units lies above and below, and every dummy has its gate, drain
/// and source on the rail. An nMOS array sits in a p+ ring on VSS; a pMOS array sits in an n+
/// ring on VDD in its well, and the well in a p+ ring on VSS.
#[derive(Clone, Debug, PartialEq)]
pub struct CommonCentroidMirror {
    pub name: String,
    pub unit: Mos,
    pub ratios: Vec<u32>,
    pub units: u32,
    pub rows: usize,
    pub columns: usize,
    /// The reference's drains on the gate line inside the cell, with no REF port.
    pub diode: bool,
}

/// Where the units of a mirror go, by diffusion origin in the array's own coordinates: each
/// active unit with its branch, the dummy units of the outer rows, and the spare places of the
/// pattern's rows, whose gates stay on the gate line so that it runs through them.
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub active: Vec<(usize, Point)>,
    pub dummies: Vec<Point>,
    pub spares: Vec<Point>,
    pub pitch_x: Nm,
    pub pitch_y: Nm,
}

impl CommonCentroidMirror {
    /// A mirror of two-finger units of `finger_width` and `length`, `units` units for each step
    /// of ratio, on a grid of `rows` by `columns` places.
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        name: &str,
        flavour: MosFlavour,
        finger_width: Length,
        length: Length,
        ratios: &[u32],
        units: u32,
        rows: usize,
        columns: usize,
    ) -> Result<CommonCentroidMirror, DeviceError> {
        if ratios.len() < 2 || ratios.len() > MAX_BRANCHES {
            return Err(DeviceError::OutOfRange {
                parameter: "branches",
                value: ratios.len().to_string(),
                range: format!("2 to {MAX_BRANCHES}, the reference first"),
            });
        }
        unit_counts(ratios, MAX_RATIO, units)?;
        let unit = Mos::new(flavour, finger_width, length, 2)?;
        let mirror = CommonCentroidMirror {
            name: name.to_string(),
            unit,
            ratios: ratios.to_vec(),
            units,
            rows,
            columns,
            diode: false,
        };
        mirror.pattern()?;
        Ok(mirror)
    }

    /// The same mirror with its reference diode-connected inside the cell.
    ///
    /// The reference then needs no drain track, so every track of a row carries an output, and
    /// an output's neighbours on the row's tracks move with it when the drains move together,
    /// as they do at a refresh's release. A reference track would be a still neighbour to two
    /// of the outputs and load them more than the rest.
    pub fn diode_connected(self) -> CommonCentroidMirror {
        CommonCentroidMirror {
            diode: true,
            ..self
        }
    }

    /// Units of each branch.
    pub fn counts(&self) -> Vec<usize> {
        unit_counts(&self.ratios, MAX_RATIO, self.units).expect("checked when the mirror was made")
    }

    pub fn pattern(&self) -> Result<Pattern, DeviceError> {
        Pattern::common_centroid(&self.counts(), self.rows, self.columns)
    }

    /// The drain net of each branch: REF, or G for a diode, then OUT1 and on.
    pub fn drain_names(&self) -> Vec<String> {
        (0..self.ratios.len())
            .map(|branch| match branch {
                0 if self.diode => "G".to_string(),
                0 => "REF".to_string(),
                output => format!("OUT{output}"),
            })
            .collect()
    }

    /// The branches whose drains run on tracks, in their order of places.
    fn tracked(&self) -> Vec<usize> {
        let first = usize::from(self.diode);
        (first..self.ratios.len()).collect()
    }

    fn rail(&self) -> &'static str {
        match self.unit.flavour {
            MosFlavour::HvNmos => "VSS",
            MosFlavour::HvPmos => "VDD",
        }
    }

    /// Every unit's place: the pattern's rows with a dummy row below and above, a dummy finger
    /// at each end of every row, the unit pitch from the kit's spacing between diffusions and the
    /// row pitch from the gate line to the next row's rail.
    pub fn placement(&self, kit: &Kit) -> Placement {
        let rules = &kit.rules;
        let pattern = self.pattern().expect("checked when the mirror was made");
        let width = self.unit.finger_width.as_nm();
        let activ = self.activ_width(kit, 2);
        let pitch_x = activ
            + kit
                .spacing
                .between(kit.layers.activ, kit.layers.activ)
                .unwrap_or(0);
        let spacing = |a, b| kit.spacing.between(a, b).unwrap_or(0);
        let metal1 = kit.layers.metal(Metal::Metal1);

        // Clear the gate line and the gate spine's Metal1 pads on it by Metal1's space, and for
        // a pMOS the p+ implant over the gate bar by its space to the next rail's n+
        let gate_centre = width + Self::gate_offset(kit) + rules.cont / 2;
        let gate_top = gate_centre + (rules.cont / 2 + rules.metal1_end).max(rules.via_pad / 2);
        let mut above = gate_top + spacing(metal1, metal1);
        if self.unit.flavour == MosFlavour::HvPmos {
            let poly_top = width + Self::gate_offset(kit) + rules.cont + rules.poly_cont;
            let implant = poly_top + rules.psd_enclosure;
            above = above.max(implant + spacing(kit.layers.p_implant, kit.layers.activ));
        }
        let pitch_y = snap_up(above + RAIL + self.rail_gap(kit));
        let mut active = Vec::new();
        let mut dummies = Vec::new();
        let mut spares = Vec::new();
        for row in 0..self.rows + 2 {
            let y = row as Nm * pitch_y;
            let inner = (1..=self.rows).contains(&row)
                && (0..self.columns).any(|column| pattern.at(row - 1, column).is_some());
            for column in 0..self.columns {
                let origin = Point::new(column as Nm * pitch_x, y);
                match inner.then(|| pattern.at(row - 1, column)) {
                    Some(Some(branch)) => active.push((branch, origin)),
                    Some(None) => spares.push(origin),
                    None => dummies.push(origin),
                }
            }
        }
        Placement {
            active,
            dummies,
            spares,
            pitch_x,
            pitch_y,
        }
    }

    fn gate_offset(kit: &Kit) -> Nm {
        kit.rules.gate_cont_activ.max(250)
    }

    /// Width of the diffusion of a device of this unit's size with some fingers.
    fn activ_width(&self, kit: &Kit, fingers: u32) -> Nm {
        Mos {
            fingers,
            ..self.unit
        }
        .diffusion_width(kit)
    }

    /// Gap from the bottom of a row's diffusion down to its rail: the diffusion space, for an
    /// nMOS the rail's p+ implant and its space to a thick-oxide nMOS gate, and for a pMOS the p+
    /// implant's reach below the diffusion and its space to the rail's n+.
    fn rail_gap(&self, kit: &Kit) -> Nm {
        let rules = &kit.rules;
        let layers = &kit.layers;
        let activ = kit.spacing.between(layers.activ, layers.activ).unwrap_or(0);
        let implant = kit
            .spacing
            .between(layers.p_implant, layers.activ)
            .unwrap_or(0);
        match self.unit.flavour {
            MosFlavour::HvNmos => activ.max(rules.tap_implant_enclosure + rules.psd_nfet_gate),
            MosFlavour::HvPmos => activ.max(rules.psd_gate + implant),
        }
        .max(400)
    }

    /// The schematic: one device per branch, one for the spares, whose gates sit on the gate
    /// line, and one for all the other dummies, every terminal on the rail.
    fn devices(&self, placement: &Placement) -> Vec<Device> {
        let rail = self.rail();
        let mut devices = Vec::new();
        for (branch, drain) in self.drain_names().iter().enumerate() {
            let count = self.counts()[branch] as u32;
            let mos = Mos {
                fingers: 2 * count,
                ..self.unit
            };
            devices.push(mos.device(&format!("M{branch}"), drain, "G", rail, rail));
        }
        let rows = self.rows as u32 + 2;
        let fingers = 2 * placement.dummies.len() as u32 + 2 * rows;
        let dummy = Mos {
            fingers,
            ..self.unit
        };
        devices.push(dummy.device("MD", rail, rail, rail, rail));
        if !placement.spares.is_empty() {
            let spare = Mos {
                fingers: 2 * placement.spares.len() as u32,
                ..self.unit
            };
            devices.push(spare.device("MS", rail, "G", rail, rail));
        }
        devices
    }

    /// Draw the array inside its rings, with the gate and drain spines out at the top edge.
    ///
    /// The ports are G, REF unless the reference is a diode, and OUT1 and on, all on Metal3 at
    /// the top, then the rail's net and, for a pMOS, VSS of the outer ring.
    pub fn build(&self, kit: &Kit) -> Result<Cell, DeviceError> {
        let (rules, layers) = (&kit.rules, &kit.layers);
        let metal = |metal: Metal| layers.metal(metal);
        let mut cell = Cell::new(self.name.clone());
        let placement = self.placement(kit);
        let width = self.unit.finger_width.as_nm();
        let rail = self.rail();
        let end_finger = Mos {
            fingers: 1,
            ..self.unit
        };
        let end_width = self.activ_width(kit, 1);
        let space = kit.spacing.between(layers.activ, layers.activ).unwrap_or(0);
        let row_left = -(end_width + space);
        let row_right = self.columns as Nm * placement.pitch_x;
        let row_end = row_right + end_width;
        let rail_gap = self.rail_gap(kit);

        // Draw the units, noting each active unit's terminals
        let mut units: Vec<(usize, MosTerminals)> = Vec::new();
        for &(branch, origin) in &placement.active {
            units.push((branch, self.unit.draw(&mut cell, kit, origin, false)));
        }
        let mut dummies: Vec<MosTerminals> = Vec::new();
        for &origin in &placement.dummies {
            dummies.push(self.unit.draw(&mut cell, kit, origin, false));
        }
        for row in 0..self.rows + 2 {
            let y = row as Nm * placement.pitch_y;
            for x in [row_left, row_right] {
                dummies.push(end_finger.draw(&mut cell, kit, Point::new(x, y), false));
            }
        }
        let mut spares: Vec<MosTerminals> = Vec::new();
        for &origin in &placement.spares {
            spares.push(self.unit.draw(&mut cell, kit, origin, false));
        }
        for device in self.devices(&placement) {
            cell.add_device(device);
        }

        // Lay a contacted tap rail under every row, across the row and its end fingers
        let tap = Tap::new(match self.unit.flavour {
            MosFlavour::HvNmos => TapKind::Substrate,
            MosFlavour::HvPmos => TapKind::Well,
        });
        let mut rails = Vec::new();
        for row in 0..self.rows + 2 {
            let y = row as Nm * placement.pitch_y - rail_gap;
            let strip = Rect::new(row_left, y - RAIL, row_end, y);
            rails.push(tap.draw(&mut cell, kit, strip, strip.grow(-rules.activ_cont)));
        }
        let rail_of = |terminals: &MosTerminals| -> Rect {
            rails[((terminals.activ.y0 + rail_gap) / placement.pitch_y) as usize]
        };

        // Take every source down to its rail, and every dummy's drain and gate with it
        let down = |cell: &mut Cell, column: Rect, rail: Rect| {
            cell.draw(
                metal(Metal::Metal1),
                Rect::new(column.x0, rail.y0, column.x1, column.y1),
            );
        };
        for (_, terminals) in &units {
            let rail = rail_of(terminals);
            for column in [terminals.columns[0], terminals.columns[2]] {
                down(&mut cell, column, rail);
            }
        }
        for terminals in &dummies {
            let rail = rail_of(terminals);
            for column in &terminals.columns {
                down(&mut cell, *column, rail);
            }
            let outer = if terminals.activ.x0 >= row_right {
                terminals.columns.len() - 1
            } else {
                0
            };
            terminals.tie_gate(&mut cell, kit, outer, false);
        }
        for terminals in &spares {
            let rail = rail_of(terminals);
            for column in &terminals.columns {
                down(&mut cell, *column, rail);
            }
        }

        // Join each row's active gates on Metal1, and the rows on the Metal3 gate spine
        let gate_x = units
            .iter()
            .map(|(_, terminals)| terminals.gate.x0)
            .min()
            .expect("active units")
            + rules.via_pad / 2;
        let mut gate_rows: Vec<Nm> = Vec::new();
        for row in 1..=self.rows {
            let y = row as Nm * placement.pitch_y;
            let strips: Vec<Rect> = units
                .iter()
                .map(|(_, terminals)| terminals)
                .chain(spares.iter())
                .filter(|terminals| terminals.activ.y0 == y)
                .map(|terminals| terminals.gate)
                .collect();
            let Some(first) = strips.first() else {
                continue;
            };
            let line = strips.iter().fold(*first, |line, strip| line.union(strip));
            cell.draw(metal(Metal::Metal1), line);
            via_stack(
                &mut cell,
                kit,
                Point::new(gate_x, line.centre().y),
                Metal::Metal1,
                Metal::Metal3,
            );
            gate_rows.push(line.centre().y);
        }

        // Land each drain on its branch's track. The branches take the track places in turn
        // from row to row, so that over the rows every branch has the same neighbours and the
        // same distance to the gate line.
        let tracked = self.tracked();
        let tracks = tracked.len();
        let track_y = |row_y: Nm, index: usize| -> Nm {
            let row = (row_y / placement.pitch_y) as usize;
            let place = (index + row) % tracks;
            let span = (tracks as Nm - 1) * TRACK_PITCH;
            row_y + width / 2 - span / 2 + place as Nm * TRACK_PITCH
        };
        for (branch, terminals) in &units {
            let drain = terminals.columns[1];
            match tracked.iter().position(|tracked| tracked == branch) {
                Some(index) => via_stack(
                    &mut cell,
                    kit,
                    Point::new(drain.centre().x, track_y(terminals.activ.y0, index)),
                    Metal::Metal1,
                    Metal::Metal2,
                ),

                // Take a diode's drain up its column to the gate line
                None => cell.draw(
                    metal(Metal::Metal1),
                    Rect::new(drain.x0, drain.y1, drain.x1, terminals.gate.y1),
                ),
            }
        }

        // Run every branch's track in every row past the last spine, so that all tracks have
        // one length, the spines beside the array between shields on the rail
        let spine_x0 = row_end + TRACK_PITCH;
        let spine_x = |index: usize| spine_x0 + (2 * index + 1) as Nm * TRACK_PITCH;
        let shield_x = |index: usize| spine_x0 + (2 * index) as Nm * TRACK_PITCH;
        let first_drain = units
            .iter()
            .map(|(_, terminals)| terminals.columns[1].centre().x)
            .min()
            .expect("active units");
        let mut spine_low = vec![Nm::MAX; tracks];
        for row in 1..=self.rows {
            let y = row as Nm * placement.pitch_y;
            for index in 0..tracks {
                let track = track_y(y, index);
                spine_low[index] = spine_low[index].min(track);
                cell.draw(
                    metal(Metal::Metal2),
                    Rect::new(
                        first_drain - LINE / 2,
                        track - LINE / 2,
                        spine_x(tracks - 1) + LINE / 2,
                        track + LINE / 2,
                    ),
                );
                via_stack(
                    &mut cell,
                    kit,
                    Point::new(spine_x(index), track),
                    Metal::Metal2,
                    Metal::Metal3,
                );
            }
        }

        // Well and thick oxide over the whole array
        let body = cell.bounding_box().expect("units");
        let oxide = body.grow(rules.well_enclosure);
        cell.draw(layers.thick_oxide, oxide);
        if self.unit.flavour == MosFlavour::HvPmos {
            cell.draw(layers.n_well, oxide);
        }

        // Ring the array, the pMOS first in n+ on VDD and then its well in p+ on VSS
        let mut inner = None;
        if self.unit.flavour == MosFlavour::HvPmos {
            inner =
                Some(GuardRing::new("well_ring", RingKind::Well, "VDD").surround(kit, &mut cell)?);
        }
        let outer = GuardRing::new("substrate_ring", RingKind::Substrate, "VSS")
            .surround(kit, &mut cell)?;
        let outline = outer.outline().expect("substrate ring");
        let rail_ring = inner.as_ref().unwrap_or(&outer);

        // Draw a vertical line on a metal from Metal1 stops, a via stack at each
        let sides = rail_ring.pins(rail);
        let (ring_top, ring_bottom) = (sides[0].1.centre().y, sides[1].1.centre().y);
        let top = outline.y1;
        let post = |cell: &mut Cell, x: Nm, stops: &[Nm], to: Metal, end: Nm| -> Rect {
            for &y in stops {
                via_stack(cell, kit, Point::new(x, y), Metal::Metal1, to);
            }
            let low = *stops.iter().min().expect("a stop");
            let line = Rect::new(x - LINE / 2, low, x + LINE / 2, end);
            cell.draw(metal(to), line);
            line
        };

        // Join the rails on a Metal2 bar over the left end fingers, down to the ring's bottom
        // side, and for a pMOS up its top side and past the p+ ring, which walls in the n+ ring's
        // Metal1, to the edge. Joined on Metal1 instead, the rails would cut the ring's strap
        // into one hole per row, and the ring check wants every target inside one hole.
        let bar_x = row_left + end_width / 2;
        let mut stops: Vec<Nm> = rails.iter().map(|strip| strip.centre().y).collect();
        stops.push(ring_bottom);
        let bar_end = match inner {
            Some(_) => {
                stops.push(ring_top);
                top
            }
            None => rails[rails.len() - 1].centre().y,
        };
        let bar = post(&mut cell, bar_x, &stops, Metal::Metal2, bar_end);

        // Run a shield on the rail beside every spine, from the ring's bottom side to its top
        for index in 0..=tracks {
            post(
                &mut cell,
                shield_x(index),
                &[ring_bottom, ring_top],
                Metal::Metal3,
                ring_top,
            );
        }

        // Run the spines up through the top dummies and the rings to the top edge
        let mut spines = vec![(
            "G".to_string(),
            Rect::new(gate_x - LINE / 2, gate_rows[0], gate_x + LINE / 2, top),
        )];
        let names = self.drain_names();
        for (index, &branch) in tracked.iter().enumerate() {
            let x = spine_x(index);
            spines.push((
                names[branch].clone(),
                Rect::new(x - LINE / 2, spine_low[index] - LINE / 2, x + LINE / 2, top),
            ));
        }
        for (name, spine) in spines {
            cell.draw(metal(Metal::Metal3), spine);
            cell.add_port(
                &name,
                Direction::InOut,
                Metal::Metal3,
                Rect::new(spine.x0, top - PIN, spine.x1, top),
            );
        }
        if inner.is_some() {
            cell.add_port(
                "VDD",
                Direction::Power,
                Metal::Metal2,
                Rect::new(bar.x0, top - PIN, bar.x1, top),
            );
        }
        for (_, side) in outer.pins("VSS") {
            cell.add_port("VSS", Direction::Ground, Metal::Metal1, side);
        }
        cell.normalise();
        Ok(cell)
    }

    /// A short description for reports: flavour, unit, ratios and grid.
    pub fn describe(&self) -> String {
        let ratios: Vec<String> = self.ratios.iter().map(u32::to_string).collect();
        format!(
            "{} {} units of 2 x {}/{} um, {} x {} grid, ratios {}",
            self.unit.flavour.model(),
            self.counts().iter().sum::<usize>(),
            format_um(self.unit.finger_width.as_nm()),
            format_um(self.unit.length.as_nm()),
            self.rows,
            self.columns,
            ratios.join(":")
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn reset_copies() -> CommonCentroidMirror {
        CommonCentroidMirror::new(
            "mirror",
            MosFlavour::HvNmos,
            Length::um(5.0),
            Length::um(10.0),
            &[1; 7],
            10,
            12,
            6,
        )
        .unwrap()
        .diode_connected()
    }

    #[test]
    fn branches_share_the_array_centre() {
        eprintln!("mirror: centroid and unit count of every branch");
        let kit = kit();
        for mirror in [
            reset_copies(),
            CommonCentroidMirror::new(
                "output",
                MosFlavour::HvPmos,
                Length::um(5.0),
                Length::um(10.0),
                &[1, 2],
                10,
                6,
                5,
            )
            .unwrap(),
        ] {
            let placement = mirror.placement(&kit);
            let centres: Vec<(usize, (f64, f64))> = placement
                .active
                .iter()
                .map(|&(branch, origin)| {
                    let x = origin.x as f64 + placement.pitch_x as f64 / 2.0;
                    let y = origin.y as f64 + placement.pitch_y as f64 / 2.0;
                    (branch, (x, y))
                })
                .collect();
            let count = centres.len() as f64;
            let centre = centres.iter().fold((0.0, 0.0), |sum, (_, (x, y))| {
                (sum.0 + x / count, sum.1 + y / count)
            });
            for (branch, &expected) in mirror.counts().iter().enumerate() {
                let own: Vec<(f64, f64)> = centres
                    .iter()
                    .filter(|(owner, _)| *owner == branch)
                    .map(|(_, point)| *point)
                    .collect();
                assert_eq!(own.len(), expected, "{} branch {branch}", mirror.name);
                let n = own.len() as f64;
                let x = own.iter().map(|point| point.0).sum::<f64>() / n;
                let y = own.iter().map(|point| point.1).sum::<f64>() / n;
                assert!(
                    (x - centre.0).abs() < placement.pitch_x as f64 / 2.0
                        && (y - centre.1).abs() < placement.pitch_y as f64 / 2.0,
                    "{} branch {branch} at ({x}, {y}) against ({}, {})",
                    mirror.name,
                    centre.0,
                    centre.1
                );
            }
        }
    }

    #[test]
    fn bad_parameters_name_themselves() {
        eprintln!("mirror: errors just past each end");
        let um = Length::um;
        let make = |ratios: &[u32], units: u32, rows: usize, columns: usize, width: f64| {
            CommonCentroidMirror::new(
                "m",
                MosFlavour::HvNmos,
                um(width),
                um(10.0),
                ratios,
                units,
                rows,
                columns,
            )
        };
        let message =
            |result: Result<CommonCentroidMirror, DeviceError>| result.unwrap_err().to_string();

        // Ratios from 1 to 32
        assert!(make(&[1, 32], 2, 6, 11, 5.0).is_ok());
        assert!(message(make(&[1, 0], 2, 6, 11, 5.0)).contains("parameter ratios = 0"));
        assert!(message(make(&[1, 33], 2, 6, 11, 5.0)).contains("parameter ratios = 33"));

        // Fill the grid exactly, then ask for one pair more
        assert!(make(&[1, 2], 10, 6, 5, 5.0).is_ok());
        assert!(message(make(&[1, 1], 16, 6, 5, 5.0)).contains("parameter units = 32"));
        assert!(message(make(&[1, 2], 11, 6, 5, 5.0)).contains("parameter units = 33"));
        assert!(message(make(&[1, 1], 0, 6, 5, 5.0)).contains("parameter units = 0"));

        // Units at the kit's least width, then 5 nm under it, and past the widest finger
        assert!(make(&[1, 1], 2, 2, 2, 0.3).is_ok());
        assert!(message(make(&[1, 1], 2, 2, 2, 0.295)).contains("parameter W"));
        assert!(message(make(&[1, 1], 2, 2, 2, 10.005)).contains("parameter W"));

        // One branch is no mirror, nine are more than the tracks serve
        assert!(message(make(&[1], 2, 2, 2, 5.0)).contains("parameter branches = 1"));
        assert!(make(&[1; 8], 2, 4, 4, 5.0).is_ok());
        assert!(message(make(&[1; 9], 2, 6, 3, 5.0)).contains("parameter branches = 9"));
    }

    /// Each active unit's branch and diffusion centre, read from a built cell: a drain's Via1
    /// lies on the unit's diffusion, and its place among the row's tracks gives the branch.
    fn drawn_units(
        kit: &Kit,
        mirror: &CommonCentroidMirror,
        cell: &Cell,
    ) -> Vec<(usize, f64, f64)> {
        let shapes = cell.flat_shapes();
        let width = mirror.activ_width(kit, 2);
        let via = kit.layers.via_above(Metal::Metal1);
        let tracked = mirror.tracked();
        let tracks = tracked.len() as Nm;
        let pitch_y = mirror.placement(kit).pitch_y;
        let units: Vec<Rect> = shapes
            .iter()
            .filter(|(layer, rect)| *layer == kit.layers.activ && rect.width() == width)
            .map(|(_, rect)| *rect)
            .collect();
        let bottom = units.iter().map(|rect| rect.y0).min().expect("units");
        let mut found = Vec::new();
        for unit in &units {
            let vias: Vec<Rect> = shapes
                .iter()
                .filter(|(layer, rect)| *layer == via && unit.contains(rect))
                .map(|(_, rect)| *rect)
                .collect();
            let centre = unit.centre();
            let (_, gate) = shapes
                .iter()
                .filter(|(layer, rect)| {
                    *layer == kit.layers.metal(Metal::Metal1)
                        && rect.x0 <= centre.x
                        && rect.x1 >= centre.x
                        && rect.y0 >= unit.y1
                        && rect.y0 < unit.y1 + pitch_y / 4
                })
                .min_by_key(|(_, rect)| rect.y0)
                .expect("a gate strip above the unit");

            // Take a unit without a drain via, whose drain column reaches the gate line, as the
            // diode; a dummy's gate strip is tied to its source column instead
            if vias.is_empty() {
                let diode = shapes.iter().any(|(layer, rect)| {
                    *layer == kit.layers.metal(Metal::Metal1)
                        && rect.x0 <= centre.x
                        && rect.x1 >= centre.x
                        && rect.y0 <= unit.y1
                        && rect.y1 >= gate.y0
                        && rect.width() < gate.width()
                });
                if mirror.diode && diode {
                    found.push((0, centre.x as f64 / 1000.0, centre.y as f64 / 1000.0));
                }
                continue;
            }
            assert_eq!(vias.len(), 1, "one drain via on {unit:?}");
            let row = (unit.y0 - bottom) / pitch_y;
            let span = (tracks - 1) * TRACK_PITCH;
            let first = unit.y0 + mirror.unit.finger_width.as_nm() / 2 - span / 2;
            let place = (vias[0].centre().y - first) / TRACK_PITCH;
            let branch = tracked[(place - row).rem_euclid(tracks) as usize];
            found.push((branch, centre.x as f64 / 1000.0, centre.y as f64 / 1000.0));
        }
        found
    }

    #[test]
    fn drawn_branches_keep_their_centroid_and_moments() {
        eprintln!("mirror: branches read back from the built layouts");
        let kit = kit();
        let output = CommonCentroidMirror::new(
            "output",
            MosFlavour::HvPmos,
            Length::um(5.0),
            Length::um(10.0),
            &[1, 2],
            10,
            10,
            3,
        )
        .unwrap();
        for mirror in [reset_copies(), output] {
            let cell = mirror.build(&kit).unwrap();
            let units = drawn_units(&kit, &mirror, &cell);
            let placement = mirror.placement(&kit);
            let count = units.len() as f64;
            let centre = units.iter().fold((0.0, 0.0), |sum, (_, x, y)| {
                (sum.0 + x / count, sum.1 + y / count)
            });
            let moments = |select: &dyn Fn(usize) -> bool| -> [f64; 3] {
                let own: Vec<(f64, f64)> = units
                    .iter()
                    .filter(|(branch, _, _)| select(*branch))
                    .map(|(_, x, y)| (x - centre.0, y - centre.1))
                    .collect();
                let n = own.len() as f64;
                [
                    own.iter().map(|(x, _)| x * x).sum::<f64>() / n,
                    own.iter().map(|(_, y)| y * y).sum::<f64>() / n,
                    own.iter().map(|(x, y)| x * y).sum::<f64>() / n,
                ]
            };
            let all = moments(&|_| true);
            let (pitch_x, pitch_y) = (
                placement.pitch_x as f64 / 1000.0,
                placement.pitch_y as f64 / 1000.0,
            );
            for (branch, &expected) in mirror.counts().iter().enumerate() {
                let own: Vec<&(usize, f64, f64)> = units
                    .iter()
                    .filter(|(owner, _, _)| *owner == branch)
                    .collect();
                assert_eq!(own.len(), expected, "{} branch {branch}", mirror.name);
                let n = own.len() as f64;
                let x = own.iter().map(|(_, x, _)| x).sum::<f64>() / n;
                let y = own.iter().map(|(_, _, y)| y).sum::<f64>() / n;
                assert!(
                    (x - centre.0).abs() < pitch_x / 2.0 && (y - centre.1).abs() < pitch_y / 2.0,
                    "{} branch {branch} at ({x}, {y})",
                    mirror.name
                );

                // Hold each second moment to a tenth of the array's, in um2 with a pitch added
                let second = moments(&|owner| owner == branch);
                let scale = [
                    all[0] + pitch_x * pitch_x,
                    all[1] + pitch_y * pitch_y,
                    ((all[0] + pitch_x * pitch_x) * (all[1] + pitch_y * pitch_y)).sqrt(),
                ];
                for axis in 0..3 {
                    assert!(
                        (second[axis] - all[axis]).abs() <= 0.1 * scale[axis],
                        "{} branch {branch} axis {axis}: {} um2 against {}",
                        mirror.name,
                        second[axis],
                        all[axis]
                    );
                }
            }
        }
    }

    #[test]
    fn schematic_holds_one_device_per_branch() {
        eprintln!("mirror: schematic and ports");
        let kit = kit();
        let mirror = reset_copies();
        let cell = mirror.build(&kit).unwrap();
        assert_eq!(
            cell.port_names(),
            vec!["G", "OUT1", "OUT2", "OUT3", "OUT4", "OUT5", "OUT6", "VSS"]
        );
        let undiode = CommonCentroidMirror {
            diode: false,
            ..mirror.clone()
        };
        assert_eq!(
            undiode.build(&kit).unwrap().port_names()[..3],
            ["G", "REF", "OUT1"]
        );
        let mut branches = 0;
        for device in &cell.devices {
            let Device::Mos {
                name,
                total_width,
                fingers,
                ..
            } = device
            else {
                panic!("only transistors");
            };
            if name != "MD" && name != "MS" {
                assert_eq!((total_width.as_nm(), *fingers), (100_000, 20), "{name}");
                branches += 1;
            }
        }
        assert_eq!(branches, 7);
        let outline = cell.bounding_box().unwrap();
        assert_eq!((outline.x0, outline.y0), (0, 0));
        for (layer, rect) in cell.flat_shapes() {
            assert!(rect.on_grid(), "{layer} {rect:?}");
        }
    }
}
