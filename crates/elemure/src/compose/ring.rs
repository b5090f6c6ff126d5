//! Guard rings: closed tap rings on a named net

use std::sync::Arc;

use crate::cell::{Cell, Direction, Instance, Transform};
use crate::device::{DeviceError, Tap, TapKind};
use crate::geom::{format_um, snap_down, snap_up, Nm, Rect};
use crate::kit::Kit;
use crate::place::Footprint;
use crate::tech::{Layer, Metal};

/// The two rings of the kit's taps.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// A p+ ring on the substrate (ptap1), outside every n-well.
    Substrate,
    /// An n+ ring (ntap1) in an n-well that it draws over its whole inside.
    Well,
}

/// A closed ring of tap diffusion, contacted on every side and strapped in Metal1, on one net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub name: String,
    pub kind: RingKind,
    pub net: String,
}

impl GuardRing {
    pub fn new(name: &str, kind: RingKind, net: &str) -> GuardRing {
        GuardRing {
            name: name.to_string(),
            kind,
            net: net.to_string(),
        }
    }

    /// The ring cell `OWNER_NAME` around shapes of the owner, in the owner's coordinates, as close
    /// as the kit's spacing rules allow.
    pub fn around(
        &self,
        kit: &Kit,
        owner: &str,
        contents: &[(Layer, Rect)],
    ) -> Result<Cell, DeviceError> {
        let opening = self.least_opening(kit, owner, contents)?;
        self.draw(kit, owner, opening)
    }

    /// Place the ring around everything a cell holds so far, as an instance named after the
    /// ring on the ring's net.
    pub fn surround(&self, kit: &Kit, cell: &mut Cell) -> Result<Instance, DeviceError> {
        let ring = self.around(kit, &cell.name, &cell.flat_shapes())?;
        let net = self.net.clone();
        Ok(cell.place(&self.name, Arc::new(ring), Transform::IDENTITY, &[&net])?)
    }

    /// The ring cell with a given inner opening, which must clear the contents.
    pub fn with_opening(
        &self,
        kit: &Kit,
        owner: &str,
        opening: Rect,
        contents: &[(Layer, Rect)],
    ) -> Result<Cell, DeviceError> {
        let least = self.least_opening(kit, owner, contents)?;
        if self.kind == RingKind::Substrate {
            let band = opening.grow(self.width(kit));
            let crossed = contents.iter().find(|(layer, rect)| {
                *layer == kit.layers.n_well && rect.overlaps(&band) && !opening.contains(rect)
            });
            if let Some((_, well)) = crossed {
                return Err(self.error(
                    owner,
                    format!(
                        "is on the wrong well: the p+ ring crosses the n-well at ({}, {}) um",
                        format_um(well.x0),
                        format_um(well.y0)
                    ),
                ));
            }
        }
        if !opening.contains(&least) {
            return Err(self.error(
                owner,
                format!(
                    "cannot close: an inner space of {} x {} um is too small for contents that need {} x {} um",
                    format_um(opening.width()),
                    format_um(opening.height()),
                    format_um(least.width()),
                    format_um(least.height())
                ),
            ));
        }
        self.draw(kit, owner, opening)
    }

    /// Width of the ring's diffusion: one contact with its enclosure on each side.
    pub fn width(&self, kit: &Kit) -> Nm {
        kit.rules.cont + 2 * kit.rules.activ_cont
    }

    fn error(&self, owner: &str, detail: String) -> DeviceError {
        DeviceError::Ring {
            cell: owner.to_string(),
            ring: format!("ring {}", self.name),
            detail,
        }
    }

    /// The smallest opening that keeps every spacing rule between the contents and the ring.
    fn least_opening(
        &self,
        kit: &Kit,
        owner: &str,
        contents: &[(Layer, Rect)],
    ) -> Result<Rect, DeviceError> {
        let layers = &kit.layers;
        if contents.is_empty() {
            return Err(self.error(owner, "cannot close: it has nothing inside".into()));
        }

        // Refuse n+ diffusion outside every well inside an n+ ring
        if self.kind == RingKind::Well {
            let inside_any = |rect: &Rect, layer: Layer| {
                contents
                    .iter()
                    .any(|(other, cover)| *other == layer && cover.contains(rect))
            };
            let stray = contents.iter().find(|(layer, rect)| {
                *layer == layers.activ
                    && !inside_any(rect, layers.p_implant)
                    && !inside_any(rect, layers.n_well)
            });
            if let Some((_, activ)) = stray {
                return Err(self.error(
                    owner,
                    format!(
                        "is on the wrong well: the n+ ring's well would take in the n+ diffusion at ({}, {}) um",
                        format_um(activ.x0),
                        format_um(activ.y0)
                    ),
                ));
            }
        }

        // Grow each layer's outline by its spacing to each layer of the ring
        let footprint = Footprint::of(contents);
        let footprint = match self.kind {
            RingKind::Well => footprint.without(&[layers.n_well]),
            RingKind::Substrate => footprint,
        };
        let mut ring_layers = vec![
            (layers.activ, 0),
            (layers.metal(Metal::Metal1), 0),
            (layers.contact, -kit.rules.activ_cont),
        ];
        if self.kind == RingKind::Substrate {
            ring_layers.push((layers.p_implant, kit.rules.tap_implant_enclosure));
        }
        let mut opening = footprint.outline().expect("contents are not empty");
        for (layer, rect) in footprint.layers() {
            for (ring_layer, reach) in &ring_layers {
                if let Some(space) = kit.spacing.between(*layer, *ring_layer) {
                    opening = opening.union(&rect.grow(space + reach));
                }
            }
        }
        Ok(Rect::new(
            snap_down(opening.x0),
            snap_down(opening.y0),
            snap_up(opening.x1),
            snap_up(opening.y1),
        ))
    }

    fn draw(&self, kit: &Kit, owner: &str, opening: Rect) -> Result<Cell, DeviceError> {
        let rules = &kit.rules;
        let width = self.width(kit);

        // Keep each side's contacts a contact space from the corner contacts
        let corner = rules.cont_space - rules.activ_cont;
        let least = 2 * corner + rules.cont;
        if opening.width() < least || opening.height() < least {
            return Err(self.error(
                owner,
                format!(
                    "cannot close: an inner space of {} x {} um leaves a side without a contact; it needs {} um each way",
                    format_um(opening.width()),
                    format_um(opening.height()),
                    format_um(least)
                ),
            ));
        }

        // Draw four sides, the bottom and top across the corners
        let outer = opening.grow(width);
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, opening.y0),
            Rect::new(outer.x0, opening.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, opening.y0, opening.x0, opening.y1),
            Rect::new(opening.x1, opening.y0, outer.x1, opening.y1),
        ];
        let mut cell = Cell::new(format!("{owner}_{}", self.name));
        let tap = Tap::new(match self.kind {
            RingKind::Substrate => TapKind::Substrate,
            RingKind::Well => TapKind::Well,
        });
        let mut straps = Vec::new();
        for (index, side) in sides.iter().enumerate() {
            let contacts = if index < 2 {
                side.grow(-rules.activ_cont)
            } else {
                side.grow_xy(-rules.activ_cont, -corner)
            };
            straps.push(tap.draw(&mut cell, kit, *side, contacts));
        }
        if self.kind == RingKind::Well {
            cell.draw(kit.layers.n_well, outer.grow(rules.tap_well_enclosure));
        }
        // Pin every side, the top first
        for index in [1, 0, 2, 3] {
            cell.add_port(&self.net, Direction::InOut, Metal::Metal1, straps[index]);
        }
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn on_layer(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|(known, _)| *known == layer)
            .map(|(_, rect)| *rect)
            .collect()
    }

    #[test]
    fn ring_closes_with_contacts_on_every_side() {
        eprintln!("ring: p+ ring around a diffusion");
        let kit = kit();
        let layers = &kit.layers;
        let contents = [
            (layers.activ, Rect::new(0, 0, 2000, 1000)),
            (layers.metal(Metal::Metal1), Rect::new(100, 100, 1900, 900)),
        ];
        let ring = GuardRing::new("ring", RingKind::Substrate, "VSS");
        let cell = ring.around(&kit, "probe", &contents).unwrap();
        assert_eq!(cell.name, "probe_ring");
        assert_eq!(cell.port_names(), vec!["VSS"]);

        // Keep the Activ space from the diffusion and the wide-line space from the metal
        let activ = on_layer(&cell, layers.activ);
        let contacts = on_layer(&cell, layers.contact);
        let opening = Rect::new(activ[2].x1, activ[0].y1, activ[3].x0, activ[1].y0);
        assert_eq!(opening, Rect::new(-210, -210, 2210, 1210));
        for side in &activ {
            assert!(
                contacts.iter().any(|contact| side.contains(contact)),
                "{side:?}"
            );
        }

        // Check the four sides join into one closed loop
        assert_eq!(activ[0].y1, activ[2].y0);
        assert_eq!(activ[1].y0, activ[2].y1);
        assert!(activ[0].x0 == activ[2].x0 && activ[0].x1 == activ[3].x1);

        // Keep every pair of contacts a contact space apart
        for (index, first) in contacts.iter().enumerate() {
            for second in &contacts[index + 1..] {
                let gap_x = (second.x0 - first.x1).max(first.x0 - second.x1);
                let gap_y = (second.y0 - first.y1).max(first.y0 - second.y1);
                assert!(
                    gap_x.max(gap_y) >= kit.rules.cont_space,
                    "{first:?} {second:?}"
                );
            }
        }
    }

    #[test]
    fn well_ring_covers_its_inside_with_well() {
        eprintln!("ring: n+ ring around a pMOS");
        let kit = kit();
        let layers = &kit.layers;
        let contents = [
            (layers.activ, Rect::new(0, 0, 1000, 1000)),
            (layers.p_implant, Rect::new(-180, -180, 1180, 1180)),
            (layers.n_well, Rect::new(-620, -620, 1620, 1620)),
        ];
        let ring = GuardRing::new("well", RingKind::Well, "VDD");
        let cell = ring.around(&kit, "probe", &contents).unwrap();
        let outline = cell.bounding_box().unwrap();
        assert!(on_layer(&cell, layers.n_well).contains(&outline));
        assert!(outline.contains(&contents[2].1));
    }

    #[test]
    fn rings_that_cannot_close_name_the_cell() {
        eprintln!("ring: errors");
        let kit = kit();
        let layers = &kit.layers;

        // Surround nothing
        let ring = GuardRing::new("ring", RingKind::Substrate, "VSS");
        let empty = ring.around(&kit, "lonely", &[]).unwrap_err().to_string();
        assert!(
            empty.contains("cell lonely: ring ring cannot close"),
            "{empty}"
        );

        // Give too small an opening, then one just large enough
        let contents = [(layers.activ, Rect::new(0, 0, 1000, 1000))];
        let least = Rect::new(-210, -210, 1210, 1210);
        let small = ring
            .with_opening(&kit, "tight", least.grow(-5), &contents)
            .unwrap_err()
            .to_string();
        assert!(
            small.contains("cell tight: ring ring cannot close"),
            "{small}"
        );
        assert!(ring.with_opening(&kit, "tight", least, &contents).is_ok());

        // Put an nMOS diffusion inside an n+ ring
        let well = GuardRing::new("well", RingKind::Well, "VDD");
        let wrong = well
            .around(&kit, "nmos", &contents)
            .unwrap_err()
            .to_string();
        assert!(
            wrong.contains("cell nmos: ring well is on the wrong well"),
            "{wrong}"
        );

        // Run a p+ ring across an n-well
        let pmos = [
            (layers.activ, Rect::new(0, 0, 1000, 1000)),
            (layers.n_well, Rect::new(-620, -620, 1620, 1620)),
        ];
        let crossing = ring
            .with_opening(&kit, "pmos", Rect::new(-300, -300, 1300, 1300), &pmos)
            .unwrap_err()
            .to_string();
        assert!(
            crossing.contains("cell pmos: ring ring is on the wrong well"),
            "{crossing}"
        );

        // Surround only Metal2, which sets no space, so that a side is too short for a contact
        let line = [(layers.metal(Metal::Metal2), Rect::new(0, 0, 5000, 375))];
        let short = ring.around(&kit, "short", &line).unwrap_err().to_string();
        assert!(
            short.contains("cell short: ring ring cannot close"),
            "{short}"
        );
        assert!(short.contains("leaves a side without a contact"), "{short}");
    }
}
