//! Matched pairs: two devices of one flavour, their fingers interleaved on one diffusion

use std::collections::BTreeMap;

use crate::cell::{Cell, Device, Direction, MosFlavour};
use crate::compose::{GuardRing, Pattern, RingKind};
use crate::device::{via_stack, DeviceError, Mos, MosTerminals};
use crate::geom::{Length, Nm, Point, Rect};
use crate::kit::Kit;
use crate::tech::Metal;

/// Width of the Metal2 stubs, the Metal3 straps and the Metal4 gate lines.
const LINE: Nm = 300;
/// Length of a pin at the end of a line.
const PIN: Nm = 400;
/// Most two-finger units of each device.
pub const MAX_UNITS: u32 = 16;

/// Two devices A and B with a common source, each made of two-finger units around a shared
/// drain, the units in the common-centroid order of `Pattern` on one diffusion (ABBA for two
/// units each), with a dummy finger at each end.
///
/// A's gates are contacted above the diffusion and B's below, each on a Metal1 line that spans
/// the row. Each drain column lands on a Metal2 stub to a Metal3 strap, A's above the row and
/// B's below it, the two straps as long as each other and mirrored about the row's centre line,
/// and every source column runs to a source strap on each side beyond them, so that both drains
/// see the same wiring and the same neighbours. The dummies have their gates and outer
/// columns on the source. The pair sits in a guard ring of its bulk's kind.
#[derive(Clone, Debug, PartialEq)]
pub struct MatchedPair {
    pub name: String,
    pub unit: Mos,
    /// Two-finger units of each device.
    pub units: u32,
}

impl MatchedPair {
    pub fn new(
        name: &str,
        flavour: MosFlavour,
        finger_width: Length,
        length: Length,
        units: u32,
    ) -> Result<MatchedPair, DeviceError> {
        if units == 0 || units % 2 == 1 || units > MAX_UNITS {
            return Err(DeviceError::OutOfRange {
                parameter: "units",
                value: units.to_string(),
                range: format!("an even number from 2 to {MAX_UNITS}, so that ABBA centres both"),
            });
        }
        let unit = Mos::new(flavour, finger_width, length, 2)?;
        Ok(MatchedPair {
            name: name.to_string(),
            unit,
            units,
        })
    }

    /// Device of each unit along the row, 0 for A and 1 for B.
    pub fn order(&self) -> Vec<usize> {
        let count = self.units as usize;
        let pattern = Pattern::common_centroid(&[count, count], 1, 2 * count)
            .expect("an even count fills its row");
        (0..2 * count)
            .map(|column| pattern.at(0, column).expect("a full row"))
            .collect()
    }

    fn bulk(&self) -> &'static str {
        match self.unit.flavour {
            MosFlavour::HvNmos => "VSS",
            MosFlavour::HvPmos => "VDD",
        }
    }

    /// Width of the diffusion of a device of this unit's size with some fingers.
    fn activ_width(&self, kit: &Kit, fingers: u32) -> Nm {
        Mos {
            fingers,
            ..self.unit
        }
        .diffusion_width(kit)
    }

    /// Width of the end of a diffusion that two neighbours share: one contact column.
    fn shared(kit: &Kit) -> Nm {
        2 * kit.rules.activ_cont + kit.rules.cont
    }

    fn devices(&self) -> Vec<Device> {
        let bulk = self.bulk();
        let device = Mos {
            fingers: 2 * self.units,
            ..self.unit
        };
        let dummy = Mos {
            fingers: 2,
            ..self.unit
        };
        vec![
            device.device("MA", "DA", "GA", "S", bulk),
            device.device("MB", "DB", "GB", "S", bulk),
            dummy.device("MD", "S", "S", "S", bulk),
        ]
    }

    /// Draw the pair in its ring. The ports are DA, DB and S on Metal3 at the right edge, GA and
    /// GB on Metal4 at the left edge, and the ring's net.
    pub fn build(&self, kit: &Kit) -> Result<Cell, DeviceError> {
        let (rules, layers) = (&kit.rules, &kit.layers);
        let metal = |metal: Metal| layers.metal(metal);
        let mut cell = Cell::new(self.name.clone());
        let width = self.unit.finger_width.as_nm();
        let step = self.activ_width(kit, 2) - Self::shared(kit);
        let dummy = Mos {
            fingers: 1,
            ..self.unit
        };
        let dummy_step = self.activ_width(kit, 1) - Self::shared(kit);
        let order = self.order();

        // Draw the units end to end, neighbours sharing a source column, A's gates above
        let mut units: Vec<(usize, MosTerminals)> = Vec::new();
        for (index, &device) in order.iter().enumerate() {
            let origin = Point::new(index as Nm * step, 0);
            units.push((device, self.unit.draw(&mut cell, kit, origin, device == 1)));
        }
        let right = order.len() as Nm * step;
        let ends = [
            (
                dummy.draw(&mut cell, kit, Point::new(-dummy_step, 0), false),
                0,
            ),
            (dummy.draw(&mut cell, kit, Point::new(right, 0), false), 1),
        ];
        for device in self.devices() {
            cell.add_device(device);
        }

        // Tie each dummy's gate to its outer column
        for (terminals, outer) in &ends {
            terminals.tie_gate(&mut cell, kit, *outer, false);
        }

        // Name every column by its net, left to right
        let mut columns: BTreeMap<Nm, (&str, Rect)> = BTreeMap::new();
        for (device, terminals) in &units {
            let drain = if *device == 0 { "DA" } else { "DB" };
            for (index, column) in terminals.columns.iter().enumerate() {
                let net = if index == 1 { drain } else { "S" };
                columns.insert(column.centre().x, (net, *column));
            }
        }
        for (terminals, outer) in &ends {
            let column = terminals.columns[*outer];
            columns.insert(column.centre().x, ("S", column));
        }

        // Join each device's gates on a Metal1 line the length of the row
        let gates = |device: usize| -> Rect {
            units
                .iter()
                .filter(|(owner, _)| *owner == device)
                .map(|(_, terminals)| terminals.gate)
                .reduce(|line, strip| line.union(&strip))
                .expect("both devices have units")
        };
        let (above, below) = (gates(0), gates(1));
        let span = (above.x0.min(below.x0), above.x1.max(below.x1));
        let gate_a = Rect::new(span.0, above.y0, span.1, above.y1);
        let gate_b = Rect::new(span.0, below.y0, span.1, below.y1);
        cell.draw(metal(Metal::Metal1), gate_a);
        cell.draw(metal(Metal::Metal1), gate_b);

        // Place the straps mirrored about the row's centre line, clear of the gate vias' pads
        let centre = width / 2;
        let metal_space = rules.metal_space;
        let drain_offset = gate_a.centre().y - centre + rules.via_pad / 2 + metal_space + LINE;
        let source_offset = drain_offset + rules.via_pad + metal_space;
        let strap_y = |net: &str, up: bool| -> Nm {
            let offset = if net == "S" {
                source_offset
            } else {
                drain_offset
            };
            if up {
                centre + offset
            } else {
                centre - offset
            }
        };

        // Run a Metal2 stub from every column to its straps
        let mut spans: BTreeMap<(&str, bool), (Nm, Nm)> = BTreeMap::new();
        for (&x, &(net, _)) in &columns {
            via_stack(
                &mut cell,
                kit,
                Point::new(x, centre),
                Metal::Metal1,
                Metal::Metal2,
            );
            let sides: &[bool] = match net {
                "DA" => &[true],
                "DB" => &[false],
                _ => &[true, false],
            };
            for &up in sides {
                let y = strap_y(net, up);
                cell.draw(
                    metal(Metal::Metal2),
                    Rect::new(x - LINE / 2, centre.min(y), x + LINE / 2, centre.max(y)),
                );
                via_stack(
                    &mut cell,
                    kit,
                    Point::new(x, y),
                    Metal::Metal2,
                    Metal::Metal3,
                );
                let known = spans.entry((net, up)).or_insert((x, x));
                *known = (known.0.min(x), known.1.max(x));
            }
        }

        // Give both drain straps the span of the two together
        let drains = (
            spans[&("DA", true)].0.min(spans[&("DB", false)].0),
            spans[&("DA", true)].1.max(spans[&("DB", false)].1),
        );
        spans.insert(("DA", true), drains);
        spans.insert(("DB", false), drains);

        // Take each gate line to Metal4 over the middle of its first finger
        let first = units[0].1.poly.x0 + self.unit.length.as_nm() / 2;
        for line in [gate_a, gate_b] {
            via_stack(
                &mut cell,
                kit,
                Point::new(first, line.centre().y),
                Metal::Metal1,
                Metal::Metal4,
            );
        }

        // Ring the pair
        let kind = match self.unit.flavour {
            MosFlavour::HvNmos => RingKind::Substrate,
            MosFlavour::HvPmos => RingKind::Well,
        };
        let bulk = self.bulk();
        let ring = GuardRing::new("ring", kind, bulk).surround(kit, &mut cell)?;
        let outline = ring.outline().expect("ring");

        // Run the straps out to the right edge and the gates on Metal4 to the left edge
        for ((net, up), (low, _)) in &spans {
            let y = strap_y(net, *up);
            let strap = Rect::new(low - LINE / 2, y - LINE / 2, outline.x1, y + LINE / 2);
            cell.draw(metal(Metal::Metal3), strap);
            cell.add_port(
                net,
                Direction::InOut,
                Metal::Metal3,
                Rect::new(outline.x1 - PIN, strap.y0, outline.x1, strap.y1),
            );
        }
        for (name, line) in [("GA", gate_a), ("GB", gate_b)] {
            let y = line.centre().y;
            let rect = Rect::new(outline.x0, y - LINE / 2, first + LINE / 2, y + LINE / 2);
            cell.draw(metal(Metal::Metal4), rect);
            cell.add_port(
                name,
                Direction::Input,
                Metal::Metal4,
                Rect::new(outline.x0, rect.y0, outline.x0 + PIN, rect.y1),
            );
        }
        let direction = if bulk == "VSS" {
            Direction::Ground
        } else {
            Direction::Power
        };
        for (_, side) in ring.pins(bulk) {
            cell.add_port(bulk, direction, Metal::Metal1, side);
        }
        cell.normalise();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn pair(units: u32) -> Result<MatchedPair, DeviceError> {
        MatchedPair::new(
            "pair",
            MosFlavour::HvNmos,
            Length::um(2.0),
            Length::um(1.0),
            units,
        )
    }

    #[test]
    fn units_interleave_about_one_centre() {
        eprintln!("pair: ABBA order and centroids");
        assert_eq!(pair(2).unwrap().order(), vec![0, 1, 1, 0]);
        for units in [2, 4, 6] {
            let order = pair(units).unwrap().order();
            let centroid = |device: usize| {
                let places: Vec<f64> = (0..order.len())
                    .filter(|&index| order[index] == device)
                    .map(|index| index as f64)
                    .collect();
                assert_eq!(places.len(), units as usize);
                places.iter().sum::<f64>() / places.len() as f64
            };
            assert!((centroid(0) - centroid(1)).abs() < 1e-9, "{units} units");
        }
    }

    #[test]
    fn bad_parameters_name_themselves() {
        eprintln!("pair: errors just past each end");
        let message = |result: Result<MatchedPair, DeviceError>| result.unwrap_err().to_string();
        assert!(pair(2).is_ok());
        assert!(pair(16).is_ok());
        assert!(message(pair(0)).contains("parameter units = 0"));
        assert!(message(pair(3)).contains("parameter units = 3"));
        assert!(message(pair(18)).contains("parameter units = 18"));
        let narrow = MatchedPair::new(
            "p",
            MosFlavour::HvNmos,
            Length::um(0.295),
            Length::um(1.0),
            2,
        );
        assert!(message(narrow).contains("parameter W"));
        let short = MatchedPair::new(
            "p",
            MosFlavour::HvNmos,
            Length::um(2.0),
            Length::um(0.445),
            2,
        );
        assert!(message(short).contains("parameter L"));
    }

    #[test]
    fn drains_get_equal_straps() {
        eprintln!("pair: drain straps of equal length, mirrored about the row");
        let kit = kit();
        let pair = pair(2).unwrap();
        let cell = pair.build(&kit).unwrap();
        assert_eq!(cell.port_names(), vec!["DA", "DB", "S", "GA", "GB", "VSS"]);
        let metal3 = kit.layers.metal(Metal::Metal3);
        let strap = |name: &str| -> Rect {
            let (_, pin) = cell.port(name).unwrap().pins[0];
            cell.shapes
                .iter()
                .filter(|(layer, rect)| *layer == metal3 && rect.contains(&pin))
                .map(|(_, rect)| *rect)
                .max_by_key(|rect| rect.width())
                .unwrap()
        };
        let (a, b) = (strap("DA"), strap("DB"));
        assert_eq!((a.x0, a.x1, a.height()), (b.x0, b.x1, b.height()));

        // Mirror A's strap about the diffusion's centre line onto B's
        let activ = cell
            .shapes
            .iter()
            .filter(|(layer, _)| *layer == kit.layers.activ)
            .map(|(_, rect)| *rect)
            .find(|rect| rect.height() == 2000)
            .unwrap();
        let middle = activ.centre().y;
        assert_eq!(a.centre().y - middle, middle - b.centre().y);
    }
}
