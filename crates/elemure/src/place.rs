//! Placement from outlines and the kit's spacing rules

use crate::cell::{Cell, Transform};
use crate::geom::{bounding_box, snap_up, Nm, Rect};
use crate::tech::{Layer, Layers, Metal, Tech, TechError};

/// Least spacing between shapes of two layers, from the kit's rule table.
///
/// Metal pairs take the wide-line spacing, since an outline does not tell a wide line from a
/// narrow one, and the spacing beside plates where an outline is a plate on both axes. Two
/// n-wells take the spacing of different nets. TopMetal2 takes its least spacing; the 5 um of
/// TM2.bR beside long wide lines is left to the wide-metal script.
#[derive(Clone, Debug, PartialEq)]
pub struct Spacing {
    pairs: Vec<(Layer, Layer, Nm)>,
    /// Metal layers with the width past which a line is a plate, and the plate's spacing
    plates: Vec<(Layer, Nm, Nm)>,
}

impl Spacing {
    pub fn from_tech(tech: &Tech, layers: &Layers) -> Result<Spacing, TechError> {
        let rule = |name: &str| tech.rule_nm(name);
        let mut pairs = vec![
            (layers.activ, layers.activ, rule("Act_b")?),
            (layers.gate_poly, layers.gate_poly, rule("Gat_b")?),
            (layers.gate_poly, layers.activ, rule("Gat_d")?),
            (layers.contact, layers.contact, rule("Cnt_b")?),
            (layers.p_implant, layers.p_implant, rule("pSD_b")?),
            (layers.p_implant, layers.activ, rule("pSD_d")?),
            (layers.n_well, layers.n_well, rule("NW_b1")?),
            (
                layers.n_well,
                layers.activ,
                rule("NW_d1")?.max(rule("NW_f1")?),
            ),
            (layers.thick_oxide, layers.thick_oxide, rule("TGO_e")?),
            (layers.thick_oxide, layers.activ, rule("TGO_b")?),
            (layers.mim, layers.mim, rule("Mim_b")?),
        ];
        for metal in Metal::ALL {
            let space = match metal {
                Metal::Metal1 => rule("M1_e")?,
                Metal::TopMetal1 => rule("TM1_b")?,
                Metal::TopMetal2 => rule("TM2_b")?,
                _ => rule("Mn_e")?,
            };
            pairs.push((layers.metal(metal), layers.metal(metal), space));
        }
        let mut plates = Vec::new();
        for metal in [
            Metal::Metal1,
            Metal::Metal2,
            Metal::Metal3,
            Metal::Metal4,
            Metal::Metal5,
        ] {
            let (width, space) = match metal {
                Metal::Metal1 => ("M1_f_w", "M1_f"),
                _ => ("Mn_f_w", "Mn_f"),
            };
            plates.push((layers.metal(metal), rule(width)?, rule(space)?));
        }
        for (metal, name) in [
            (Metal::Metal1, "V1_b"),
            (Metal::Metal2, "Vn_b"),
            (Metal::Metal3, "Vn_b"),
            (Metal::Metal4, "Vn_b"),
            (Metal::Metal5, "TV1_b"),
            (Metal::TopMetal1, "TV2_b"),
        ] {
            let via = layers.via_above(metal);
            pairs.push((via, via, rule(name)?));
        }
        Ok(Spacing { pairs, plates })
    }

    /// The spacing between two layers, if the kit has a rule for the pair.
    pub fn between(&self, a: Layer, b: Layer) -> Option<Nm> {
        self.pairs
            .iter()
            .find(|(first, second, _)| {
                (*first == a && *second == b) || (*first == b && *second == a)
            })
            .map(|(_, _, space)| *space)
    }

    /// The spacing between two outlines of two layers: the plate spacing where both are one
    /// metal and either outline is wider than the plate width on both axes.
    pub fn between_outlines(&self, a: Layer, first: &Rect, b: Layer, second: &Rect) -> Option<Nm> {
        let space = self.between(a, b)?;
        let plate = self
            .plates
            .iter()
            .find(|(layer, _, _)| *layer == a && a == b)
            .filter(|(_, width, _)| {
                [first, second]
                    .iter()
                    .any(|rect| rect.width() > *width && rect.height() > *width)
            })
            .map(|(_, _, plate_space)| *plate_space);
        Some(plate.map_or(space, |plate_space| plate_space.max(space)))
    }
}

/// The outline of each layer of a group of shapes.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Footprint {
    boxes: Vec<(Layer, Rect)>,
}

impl Footprint {
    pub fn of(shapes: &[(Layer, Rect)]) -> Footprint {
        let mut footprint = Footprint::default();
        for (layer, rect) in shapes {
            footprint.add(*layer, *rect);
        }
        footprint
    }

    /// The footprint of a cell with its instances.
    pub fn of_cell(cell: &Cell) -> Footprint {
        Footprint::of(&cell.flat_shapes())
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        match self.boxes.iter_mut().find(|(known, _)| *known == layer) {
            Some((_, outline)) => *outline = outline.union(&rect),
            None => self.boxes.push((layer, rect)),
        }
    }

    pub fn union(&self, other: &Footprint) -> Footprint {
        let mut joined = self.clone();
        for (layer, rect) in &other.boxes {
            joined.add(*layer, *rect);
        }
        joined
    }

    pub fn get(&self, layer: Layer) -> Option<Rect> {
        self.boxes
            .iter()
            .find(|(known, _)| *known == layer)
            .map(|(_, rect)| *rect)
    }

    pub fn layers(&self) -> impl Iterator<Item = &(Layer, Rect)> {
        self.boxes.iter()
    }

    pub fn is_empty(&self) -> bool {
        self.boxes.is_empty()
    }

    pub fn outline(&self) -> Option<Rect> {
        bounding_box(self.boxes.iter().map(|(_, rect)| rect))
    }

    pub fn transformed(&self, transform: &Transform) -> Footprint {
        Footprint {
            boxes: self
                .boxes
                .iter()
                .map(|(layer, rect)| (*layer, transform.apply_rect(rect)))
                .collect(),
        }
    }

    /// The same footprint without some layers, such as the well and oxide that a parent draws
    /// over both neighbours.
    pub fn without(&self, layers: &[Layer]) -> Footprint {
        Footprint {
            boxes: self
                .boxes
                .iter()
                .filter(|(layer, _)| !layers.contains(layer))
                .copied()
                .collect(),
        }
    }
}

/// Where one group goes against another.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Right,
    Left,
    Above,
    Below,
}

/// The move along one axis that puts `moving` on the given side of `fixed`, as close as every
/// spacing rule between their layers allows, on the grid.
///
/// Each layer's outline stands for all its shapes, so the result errs on the far side. Where
/// no pair of layers has a rule the outlines abut.
pub fn beside(fixed: &Footprint, moving: &Footprint, side: Side, spacing: &Spacing) -> Nm {
    let far = |rect: &Rect| match side {
        Side::Right => rect.x1,
        Side::Left => -rect.x0,
        Side::Above => rect.y1,
        Side::Below => -rect.y0,
    };
    let near = |rect: &Rect| match side {
        Side::Right => rect.x0,
        Side::Left => -rect.x1,
        Side::Above => rect.y0,
        Side::Below => -rect.y1,
    };
    let mut shift: Option<Nm> = None;
    for (a, fixed_rect) in fixed.layers() {
        for (b, moving_rect) in moving.layers() {
            if let Some(space) = spacing.between_outlines(*a, fixed_rect, *b, moving_rect) {
                let need = far(fixed_rect) + space - near(moving_rect);
                shift = Some(shift.map_or(need, |known| known.max(need)));
            }
        }
    }
    let shift = shift.unwrap_or_else(|| match (fixed.outline(), moving.outline()) {
        (Some(fixed), Some(moving)) => far(&fixed) - near(&moving),
        _ => 0,
    });
    match side {
        Side::Right | Side::Above => snap_up(shift),
        Side::Left | Side::Below => -snap_up(shift),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> (Tech, Layers) {
        let tech = Tech::load("ihp-sg13g2").expect("kit under $PDK_ROOT");
        let layers = Layers::from_tech(&tech).unwrap();
        (tech, layers)
    }

    #[test]
    fn spacing_reads_the_rule_table() {
        eprintln!("place: spacing rules");
        let (tech, layers) = kit();
        let spacing = Spacing::from_tech(&tech, &layers).unwrap();
        assert_eq!(spacing.between(layers.activ, layers.activ), Some(210));
        assert_eq!(spacing.between(layers.activ, layers.n_well), Some(620));
        assert_eq!(spacing.between(layers.n_well, layers.activ), Some(620));
        assert_eq!(
            spacing.between(layers.metal(Metal::Metal1), layers.metal(Metal::Metal1)),
            Some(220)
        );
        assert_eq!(
            spacing.between(layers.metal(Metal::Metal3), layers.metal(Metal::Metal3)),
            Some(240)
        );
        assert_eq!(
            spacing.between(layers.metal(Metal::Metal1), layers.metal(Metal::Metal2)),
            None
        );
    }

    #[test]
    fn groups_keep_the_largest_spacing() {
        eprintln!("place: beside on each side");
        let (tech, layers) = kit();
        let spacing = Spacing::from_tech(&tech, &layers).unwrap();
        let fixed = Footprint::of(&[
            (layers.activ, Rect::new(0, 0, 1000, 1000)),
            (layers.n_well, Rect::new(-500, -500, 1500, 1500)),
        ]);
        let moving = Footprint::of(&[(layers.activ, Rect::new(0, 0, 400, 400))]);

        // Keep the n-well's 0.62 um from the moving Activ, not the Activ's 0.21 um
        assert_eq!(beside(&fixed, &moving, Side::Right, &spacing), 1500 + 620);
        assert_eq!(beside(&fixed, &moving, Side::Above, &spacing), 1500 + 620);
        assert_eq!(
            beside(&fixed, &moving, Side::Left, &spacing),
            -500 - 620 - 400
        );
        assert_eq!(
            beside(&fixed, &moving, Side::Below, &spacing),
            -500 - 620 - 400
        );

        // Drop the well, and the Activ rule sets the gap
        let bare = fixed.without(&[layers.n_well]);
        assert_eq!(beside(&bare, &moving, Side::Right, &spacing), 1000 + 210);

        // Keep a plate's 0.6 um beside a Metal5 plate wider than 10 um both ways
        let plate = Footprint::of(&[(layers.metal(Metal::Metal5), Rect::new(0, 0, 12000, 12000))]);
        let narrow = Footprint::of(&[(layers.metal(Metal::Metal5), Rect::new(0, 0, 12000, 10000))]);
        assert_eq!(beside(&plate, &plate, Side::Right, &spacing), 12000 + 600);
        assert_eq!(beside(&narrow, &narrow, Side::Right, &spacing), 12000 + 240);

        // Abut outlines that share no rule
        let metal = Footprint::of(&[(layers.metal(Metal::Metal4), Rect::new(0, 0, 300, 300))]);
        assert_eq!(beside(&bare, &metal, Side::Above, &spacing), 1000);
    }
}
