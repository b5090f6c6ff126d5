//! Capacitor arrays: cap_cmim units with integer ratios about one centroid

use crate::cell::{Cell, Direction};
use crate::compose::pattern::unit_counts;
use crate::compose::Pattern;
use crate::device::{via_stack, DeviceError, MimCap};
use crate::geom::{snap_up, Length, Nm, Point, Rect};
use crate::kit::Kit;
use crate::tech::{Metal, Tech};

/// Width of the Metal4 input lines in the channel.
const INPUT_LINE: Nm = 300;
/// Width of the Metal3 line that takes the common plate out.
const LINE: Nm = 300;
/// Length of a pin at the end of a line.
const PIN: Nm = 400;

/// Most inputs that the channel under the row serves.
pub const MAX_INPUTS: usize = 8;
/// Largest ratio of one input to the unit.
pub const MAX_RATIO: u32 = 16;
/// Most active units that one row holds.
pub const MAX_UNITS: usize = 64;

/// Capacitors that share one node, each made of equal cap_cmim units, in one row.
///
/// Input k has `ratios[k] * units` units. The units lie in one row in a common-centroid order
/// from `Pattern`, inside a ring of dummy units on the row's own pitch whose plates sit on VDD.
/// The common node is every active unit's bottom plate (Metal5, the MINUS terminal), joined in
/// one Metal5 strip, so that a floating gate on it sits behind no series resistance. Each input
/// drives its units' top plates (TopMetal1, the PLUS terminal). A TopMetal1 stub takes each top
/// plate down past the strip to a Metal3 drop onto the input's Metal4 line, in a channel under
/// the row where a VDD line runs on each side of every input line and VDD Metal5 covers the
/// lines. Metal4 under the strip is kept clear, since it would face the common node.
#[derive(Clone, Debug, PartialEq)]
pub struct CapArray {
    pub name: String,
    pub unit: MimCap,
    /// Units of each input.
    pub counts: Vec<usize>,
    /// Net of the common bottom plates.
    pub common: String,
}

impl CapArray {
    /// An array of square units of `unit_side`, with `units` units for each step of ratio.
    pub fn new(
        tech: &Tech,
        name: &str,
        unit_side: Length,
        ratios: &[u32],
        units: u32,
        common: &str,
    ) -> Result<CapArray, DeviceError> {
        if ratios.is_empty() || ratios.len() > MAX_INPUTS {
            return Err(DeviceError::OutOfRange {
                parameter: "inputs",
                value: ratios.len().to_string(),
                range: format!("1 to {MAX_INPUTS}"),
            });
        }
        let counts = unit_counts(ratios, MAX_RATIO, units)?;
        let total: usize = counts.iter().sum();
        if total > MAX_UNITS {
            return Err(DeviceError::OutOfRange {
                parameter: "units",
                value: total.to_string(),
                range: format!("at most {MAX_UNITS} in one row"),
            });
        }
        let unit = MimCap::new(tech, unit_side, unit_side)?;
        let array = CapArray {
            name: name.to_string(),
            unit,
            counts,
            common: common.to_string(),
        };
        array.pattern()?;
        Ok(array)
    }

    /// The row's common-centroid order.
    pub fn pattern(&self) -> Result<Pattern, DeviceError> {
        let total = self.counts.iter().sum();
        Pattern::common_centroid(&self.counts, 1, total)
    }

    /// Input index of each unit along the row.
    pub fn row_order(&self) -> Vec<usize> {
        let pattern = self.pattern().expect("checked when the array was made");
        (0..pattern.columns)
            .map(|column| pattern.at(0, column).expect("a full row"))
            .collect()
    }

    /// Capacitance of each input in fF at the typical corner, from the units' model formula.
    pub fn capacitances_ff(&self) -> Vec<f64> {
        let unit = self.unit.capacitance_ff();
        self.counts
            .iter()
            .map(|&count| unit * count as f64)
            .collect()
    }

    fn side(&self) -> Nm {
        self.unit.width.as_nm()
    }

    /// Width of a unit's top plate, as `MimCap` draws it.
    fn top_plate(&self, kit: &Kit) -> Nm {
        self.side() - 2 * MimCap::top_inset(kit, self.side())
    }

    /// Height of the TopVia1 of each drop below the bottom of the active MIMs.
    fn drop_depth(kit: &Kit) -> Nm {
        let rules = &kit.rules;
        let pad = rules.top_via + 2 * rules.top_via_metal5;
        rules.mim_metal5 + rules.wide_metal_space + pad / 2
    }

    /// Gap between neighbouring units, MIM edge to MIM edge, the same all round the array.
    ///
    /// It is the largest of four needs: the wide-line space between the common strip and a
    /// dummy's bottom plate; TopMetal1's space between two top plates; its space between two
    /// stubs; and its space from the end of a stub, which reaches down past the drop's TopVia1,
    /// to the top plates of the dummy row below.
    pub fn unit_gap(&self, kit: &Kit) -> Nm {
        let rules = &kit.rules;
        let side = self.side();
        let top = self.top_plate(kit);
        let stub = rules.top_metal1_width;
        let plates = 2 * rules.mim_metal5 + rules.wide_metal_space;
        let tops = rules.top_metal1_space - (side - top);
        let stubs = rules.top_metal1_space + stub - side;
        let reach = Self::drop_depth(kit) + rules.top_via / 2 + rules.top_metal1_top_via;
        let below = rules.top_metal1_space + reach - (side - top) / 2;
        snap_up(plates.max(tops).max(stubs).max(below))
    }

    pub fn pitch(&self, kit: &Kit) -> Nm {
        self.side() + self.unit_gap(kit)
    }

    /// Centre of a Metal4 line in the shielded channel: the even slots hold VDD shields and
    /// input k slot 2k + 1, so a shield runs on each side of every input line. The first slot
    /// lies a Metal4 space below the drops' Metal4 pads.
    fn channel_slot(kit: &Kit, slot: usize) -> Nm {
        let rules = &kit.rules;
        let top = -Self::drop_depth(kit) - rules.via_pad / 2;
        let first = rules.metal_space + INPUT_LINE / 2;
        let pitch = rules.via_pad / 2 + rules.metal_space + INPUT_LINE / 2;
        top - first - slot as Nm * pitch
    }

    fn input_line_centre(kit: &Kit, input: usize) -> Nm {
        Self::channel_slot(kit, 2 * input + 1)
    }

    /// Left edges of the active units.
    pub fn unit_positions(&self, kit: &Kit) -> Vec<Nm> {
        let pitch = self.pitch(kit);
        let total: usize = self.counts.iter().sum();
        (0..total).map(|index| index as Nm * pitch).collect()
    }

    /// Draw the array: active units, the dummy ring, the channel and the common strip.
    ///
    /// The ports are IN1 to INn on Metal4 at the left edge, the common node on Metal3 at the top
    /// edge, and VDD on the top dummy row's Metal5.
    pub fn build(&self, kit: &Kit) -> Result<Cell, DeviceError> {
        let (rules, layers) = (&kit.rules, &kit.layers);
        let metal = |metal: Metal| layers.metal(metal);
        let mut cell = Cell::new(self.name.clone());
        let inputs = self.counts.len();
        let side = self.side();
        let gap = self.unit_gap(kit);
        let pitch = side + gap;
        let positions = self.unit_positions(kit);
        let order = self.row_order();
        let enclosure = rules.mim_metal5;
        let top = self.top_plate(kit);
        let inset = (side - top) / 2;
        let left_column = -pitch;
        let right_column = positions[positions.len() - 1] + pitch;
        let top_row = pitch;
        let bottom_row = -pitch;
        let drop = -Self::drop_depth(kit);
        let stub_bottom = drop - rules.top_via / 2 - rules.top_metal1_top_via;
        let lowest_line = Self::channel_slot(kit, 2 * inputs) - INPUT_LINE / 2;
        let band_bottom = (bottom_row - enclosure).min(lowest_line - INPUT_LINE);
        let pad = rules.top_via + 2 * rules.top_via_metal5;
        let band_top = drop - pad / 2 - rules.wide_metal_space;

        // Place the active units, each top plate on its input and the bottom plate on the common node
        for (index, (&x, &input)) in positions.iter().zip(&order).enumerate() {
            self.unit.draw(&mut cell, kit, Point::new(x, 0));
            cell.add_device(self.unit.device(
                &format!("C{index}"),
                &format!("IN{}", input + 1),
                &self.common,
            ));

            // Run a TopMetal1 stub from the top plate down past the strip, through TopVia1
            // onto a Metal5 pad and on Metal3 down to the input's line
            let centre = x + side / 2;
            cell.draw(
                metal(Metal::TopMetal1),
                Rect::new(
                    centre - rules.top_metal1_width / 2,
                    stub_bottom,
                    centre + rules.top_metal1_width / 2,
                    side / 2,
                ),
            );
            via_stack(
                &mut cell,
                kit,
                Point::new(centre, drop),
                Metal::Metal3,
                Metal::Metal5,
            );
            cell.draw(
                layers.via_above(Metal::Metal5),
                Rect::centred(Point::new(centre, drop), rules.top_via, rules.top_via),
            );
            cell.draw(
                metal(Metal::Metal5),
                Rect::centred(Point::new(centre, drop), pad, pad),
            );
            let line = Self::input_line_centre(kit, input);
            via_stack(
                &mut cell,
                kit,
                Point::new(centre, line),
                Metal::Metal3,
                Metal::Metal4,
            );
            cell.draw(
                metal(Metal::Metal3),
                Rect::new(centre - LINE / 2, line, centre + LINE / 2, drop),
            );
        }

        // Join the bottom plates of the active units in one Metal5 strip, which overhangs the
        // end units by half a gap as it spans every inner gap, so that the top plates and stubs
        // of every unit see the same strip around them
        let first = positions[0];
        let last = positions[positions.len() - 1] + side;
        let strip = Rect::new(
            first - gap / 2,
            -enclosure,
            last + gap / 2,
            side + enclosure,
        );
        cell.draw(metal(Metal::Metal5), strip);

        // Run one Metal4 line per input in the shielded channel, out to the left edge, every
        // line as long as the row so that each input carries the same wiring
        let edge = left_column - enclosure;
        let line_end = last - side / 2 + rules.via_pad / 2;
        for input in 0..inputs {
            let line = Self::input_line_centre(kit, input);
            let rect = Rect::new(edge, line - INPUT_LINE / 2, line_end, line + INPUT_LINE / 2);
            cell.draw(metal(Metal::Metal4), rect);
            let pin = Rect::new(edge, rect.y0, edge + PIN, rect.y1);
            cell.add_port(
                &format!("IN{}", input + 1),
                Direction::Input,
                Metal::Metal4,
                pin,
            );
        }

        // Shield the input lines from each other, and tie each shield to the channel's Metal5
        // at both ends
        let shield_end = right_column + side + enclosure;
        for slot in (0..=2 * inputs).step_by(2) {
            let shield_y = Self::channel_slot(kit, slot);
            cell.draw(
                metal(Metal::Metal4),
                Rect::new(
                    edge,
                    shield_y - INPUT_LINE / 2,
                    shield_end,
                    shield_y + INPUT_LINE / 2,
                ),
            );
            for x in [left_column, right_column] {
                via_stack(
                    &mut cell,
                    kit,
                    Point::new(x + side / 2, shield_y),
                    Metal::Metal4,
                    Metal::Metal5,
                );
            }
        }

        // Ring the row with dummy units on its pitch, both plates on VDD
        let mut dummies = Vec::new();
        for &x in std::iter::once(&left_column)
            .chain(positions.iter())
            .chain(std::iter::once(&right_column))
        {
            dummies.push(Point::new(x, top_row));
            dummies.push(Point::new(x, bottom_row));
        }
        dummies.push(Point::new(left_column, 0));
        dummies.push(Point::new(right_column, 0));
        for (index, origin) in dummies.iter().enumerate() {
            self.unit.draw(&mut cell, kit, *origin);
            cell.add_device(self.unit.device(&format!("D{index}"), "VDD", "VDD"));
        }

        // Cover the dummy rows, the columns and the channel on Metal5, the channel up to a
        // wide-line space below the drops' pads, and join the dummies' top plates
        let across = |low: Nm, high: Nm| Rect::new(left_column, low, right_column + side, high);
        let top_band = across(top_row, top_row + side);
        let columns = [
            Rect::new(left_column, bottom_row, left_column + side, top_row + side),
            Rect::new(
                right_column,
                bottom_row,
                right_column + side,
                top_row + side,
            ),
        ];
        cell.draw(metal(Metal::Metal5), top_band.grow(enclosure));
        cell.draw(
            metal(Metal::Metal5),
            Rect::new(
                left_column - enclosure,
                band_bottom,
                right_column + side + enclosure,
                band_top,
            ),
        );
        for column in columns {
            cell.draw(metal(Metal::Metal5), column.grow(enclosure));
        }
        let plates = [
            top_band,
            across(bottom_row, bottom_row + side),
            columns[0],
            columns[1],
        ];
        for plate in plates {
            cell.draw(metal(Metal::TopMetal1), plate.grow(-inset));
        }
        let tie = Point::new(left_column + side / 2, -gap / 2);
        cell.draw(
            layers.via_above(Metal::Metal5),
            Rect::centred(tie, rules.top_via, rules.top_via),
        );

        // Take the common strip down to Metal3 at its top edge and up under the top dummies
        let centre_x = (first + last) / 2;
        let contact = Point::new(centre_x, side + enclosure - rules.via_pad / 2);
        via_stack(&mut cell, kit, contact, Metal::Metal3, Metal::Metal5);
        let top_edge = top_row + side + enclosure;
        let common = Rect::new(
            centre_x - LINE / 2,
            contact.y,
            centre_x + LINE / 2,
            top_edge,
        );
        cell.draw(metal(Metal::Metal3), common);
        cell.add_port(
            &self.common,
            Direction::InOut,
            Metal::Metal3,
            Rect::new(common.x0, top_edge - PIN, common.x1, top_edge),
        );
        cell.add_port(
            "VDD",
            Direction::Power,
            Metal::Metal5,
            top_band.grow(enclosure),
        );
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Device;

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn array(kit: &Kit, ratios: &[u32], units: u32) -> Result<CapArray, DeviceError> {
        CapArray::new(&kit.tech, "array", Length::um(2.0), ratios, units, "COM")
    }

    #[test]
    fn ratios_share_one_centroid() {
        eprintln!("caparray: 1:2:4 about one centroid");
        let kit = kit();
        let array = array(&kit, &[1, 2, 4], 1).unwrap();
        assert_eq!(array.row_order(), vec![2, 1, 2, 0, 2, 1, 2]);
        let positions = array.unit_positions(&kit);
        let pitch = array.pitch(&kit);
        let centre = (positions[0] + positions[positions.len() - 1]) as f64 / 2.0;
        for input in 0..3 {
            let xs: Vec<f64> = positions
                .iter()
                .zip(array.row_order())
                .filter(|(_, owner)| *owner == input)
                .map(|(&x, _)| x as f64)
                .collect();
            assert_eq!(xs.len(), [1, 2, 4][input]);
            let centroid = xs.iter().sum::<f64>() / xs.len() as f64;
            assert!((centroid - centre).abs() < pitch as f64 / 2.0);
        }

        // Compare the inputs with 1, 2 and 4 times 1.5 fF/um2 x 4 um2 + 0.04 fF/um x 8 um
        let unit = 1.5 * 4.0 + 0.04 * 8.0;
        for (capacitance, ratio) in array.capacitances_ff().iter().zip([1.0, 2.0, 4.0]) {
            assert!((capacitance - ratio * unit).abs() < 1e-9);
        }
    }

    #[test]
    fn bad_parameters_name_themselves() {
        eprintln!("caparray: errors just past each end");
        let kit = kit();
        let message = |result: Result<CapArray, DeviceError>| result.unwrap_err().to_string();
        assert!(array(&kit, &[1, 16], 1).is_ok());
        assert!(message(array(&kit, &[1, 0, 4], 1)).contains("parameter ratios = 0"));
        assert!(message(array(&kit, &[1, 17], 1)).contains("parameter ratios = 17"));
        assert!(message(array(&kit, &[], 1)).contains("parameter inputs = 0"));
        assert!(array(&kit, &[1; 8], 2).is_ok());
        assert!(message(array(&kit, &[1; 9], 2)).contains("parameter inputs = 9"));
        assert!(message(array(&kit, &[1, 2], 0)).contains("parameter units = 0"));

        // Fill the row to its 64 units, then one pair past it
        assert!(array(&kit, &[16, 16], 2).is_ok());
        assert!(message(array(&kit, &[16, 16, 1], 2)).contains("parameter units = 66"));

        // Take the unit to the kit's least MIM width, then 5 nm under it
        let least = CapArray::new(&kit.tech, "a", Length::um(1.14), &[1, 2], 2, "COM");
        assert!(least.is_ok());
        let under = CapArray::new(&kit.tech, "a", Length::um(1.135), &[1, 2], 2, "COM");
        assert!(message(under).contains("parameter MIM W"));

        // Give two inputs odd unit counts, which no row can centre
        assert!(message(array(&kit, &[1, 3], 1)).contains("odd counts"));
    }

    #[test]
    fn common_node_is_the_bottom_plate() {
        eprintln!("caparray: common node on MINUS, dummies on VDD");
        let kit = kit();
        let cell = array(&kit, &[1, 2, 4], 1).unwrap().build(&kit).unwrap();
        assert_eq!(cell.port_names(), vec!["IN1", "IN2", "IN3", "COM", "VDD"]);
        let mut active = 0;
        for device in &cell.devices {
            let Device::Mim { top, bottom, .. } = device else {
                panic!("only capacitors")
            };
            if bottom == "COM" {
                assert!(top.starts_with("IN"), "{top}");
                active += 1;
            } else {
                assert_eq!((top.as_str(), bottom.as_str()), ("VDD", "VDD"));
            }
        }
        assert_eq!(active, 7);
    }

    #[test]
    fn dummies_sit_on_the_array_pitch() {
        eprintln!("caparray: dummy ring on the row's pitch");
        let kit = kit();
        for (ratios, units) in [(vec![1, 2, 4], 1), (vec![1, 1], 2), (vec![1, 1, 1], 2)] {
            let array = array(&kit, &ratios, units).unwrap();
            let cell = array.build(&kit).unwrap();
            let pitch = array.pitch(&kit);
            let total: usize = array.counts.iter().sum();
            let mims: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|(layer, _)| *layer == kit.layers.mim)
                .map(|(_, rect)| *rect)
                .collect();
            for axis in [0, 1] {
                let mut values: Vec<Nm> = mims
                    .iter()
                    .map(|rect| if axis == 0 { rect.x0 } else { rect.y0 })
                    .collect();
                values.sort();
                values.dedup();
                for pair in values.windows(2) {
                    assert_eq!(pair[1] - pair[0], pitch, "{ratios:?}: {values:?}");
                }
                assert_eq!(values.len(), if axis == 0 { total + 2 } else { 3 });
            }
        }
    }

    #[test]
    fn unit_gap_follows_the_rules() {
        eprintln!("caparray: unit gap from the rule table");
        let kit = kit();

        // Take TopMetal1's space below the stub: 1.64 + 0.6 + 0.24 + 0.31 + 0.21 + 0.42 - 0.36
        let fg = CapArray::new(&kit.tech, "a", Length::um(2.53), &[1, 1], 2, "fg").unwrap();
        assert_eq!(fg.unit_gap(&kit), 3060);

        // Keep the 1.64 um top plate of a 2 um unit, which is wider than the MIM less its
        // enclosures, so the inset is 0.18 um and the gap grows by as much
        let small = array(&kit, &[1, 2, 4], 1).unwrap();
        assert_eq!(small.unit_gap(&kit), 3240);
    }
}
