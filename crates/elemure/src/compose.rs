//! Composed primitives: the floating-gate transistor

use crate::cell::{Cell, Direction, MosFlavour};
use crate::device::{via_stack, DeviceError, MimCap, Mos, Rules, Tap, TapKind};
use crate::geom::{Length, Nm, Point, Rect};
use crate::tech::Tech;

/// Gap between neighbouring capacitor units, MIM edge to MIM edge.
const UNIT_GAP: Nm = 1_500;
/// Gap between the end units of the row and the dummy columns.
const END_GAP: Nm = 2_500;
/// Width and pitch of the Metal4 input lines in the channel.
const INPUT_LINE: Nm = 300;
const INPUT_PITCH: Nm = 600;

/// Gate capacitance of an hv pMOS in weak inversion at tt (Elemure architecture, Signal path speed).
pub const WEAK_INVERSION_GATE_FF_PER_UM2: f64 = 1.57;

/// A pMOS floating-gate transistor with N cap_cmim inputs and a reset switch.
///
/// Source and n-well sit on VDD. Each input is built from `units_per_input` unit capacitors.
/// All units lie in one row, mirrored about its centre so that every input has the same
/// centroid, inside a ring of dummy units whose plates are tied to VDD. The reset switch runs
/// from the floating gate to the port R.
#[derive(Clone, Debug, PartialEq)]
pub struct FgMos {
    pub name: String,
    pub inputs: usize,
    pub units_per_input: usize,
    pub unit: MimCap,
    pub device: Mos,
    pub switch: Mos,
}

/// Largest input count that the row's Metal4 lines serve under one unit.
pub const MAX_INPUTS: usize = 8;

impl FgMos {
    pub fn new(
        tech: &Tech,
        name: &str,
        inputs: usize,
        units_per_input: usize,
        unit_side: Length,
        device_width: Length,
        device_length: Length,
    ) -> Result<FgMos, DeviceError> {
        if inputs == 0 || inputs > MAX_INPUTS {
            return Err(DeviceError::OutOfRange {
                parameter: "inputs",
                value: inputs.to_string(),
                range: format!("1 to {MAX_INPUTS}"),
            });
        }
        if units_per_input == 0 || !units_per_input.is_multiple_of(2) || units_per_input > 16 {
            return Err(DeviceError::OutOfRange {
                parameter: "units per input",
                value: units_per_input.to_string(),
                range: "an even number from 2 to 16".into(),
            });
        }
        let unit = MimCap::new(tech, unit_side, unit_side)?;
        let device = Mos::new(MosFlavour::HvPmos, device_width, device_length, 1)?;
        let switch = Mos::new(MosFlavour::HvPmos, Length::um(0.3), Length::um(10.0), 1)?;
        let fg = FgMos {
            name: name.to_string(),
            inputs,
            units_per_input,
            unit,
            device,
            switch,
        };

        Ok(fg)
    }

    /// Input capacitance in fF, at the typical corner.
    pub fn input_capacitance_ff(&self) -> f64 {
        self.unit.capacitance_ff() * self.units_per_input as f64
    }

    /// Designed coupling weight of each input: its capacitance over the gate's total.
    ///
    /// The total counts the inputs and the device's gate capacitance in weak inversion.
    /// Wiring, drain and switch capacitance are left to extraction, which the FG bench measures.
    pub fn designed_weights(&self) -> Vec<f64> {
        let input = self.input_capacitance_ff();
        let gate = WEAK_INVERSION_GATE_FF_PER_UM2 * self.device.gate_area_um2();
        let total = input * self.inputs as f64 + gate;
        vec![input / total; self.inputs]
    }

    /// Unit order along the row, as input indices: each half interleaves the inputs, the right half mirrors the left.
    pub fn row_order(&self) -> Vec<usize> {
        let half: Vec<usize> = (0..self.units_per_input / 2)
            .flat_map(|_| 0..self.inputs)
            .collect();
        let mut order = half.clone();
        order.extend(half.iter().rev());
        order
    }

    fn side(&self) -> Nm {
        self.unit.width.as_nm()
    }

    /// Top of the channel under the active row: one wide-metal space below the bottom plates.
    fn channel_top(rules: &Rules) -> Nm {
        -(rules.mim_metal5 + rules.wide_metal_space)
    }

    /// Centre of an input's Metal4 line in the shielded channel under the row.
    fn input_line_centre(rules: &Rules, input: usize) -> Nm {
        Self::channel_top(rules) - 360 - input as Nm * INPUT_PITCH
    }

    /// Left edges of the active units.
    fn unit_positions(&self) -> Vec<Nm> {
        let pitch = self.side() + UNIT_GAP;
        (0..self.inputs * self.units_per_input)
            .map(|index| index as Nm * pitch)
            .collect()
    }

    /// Draw every view's content into a new cell.
    pub fn build(&self, tech: &Tech) -> Result<Cell, DeviceError> {
        let rules = Rules::from_tech(tech)?;
        let mut cell = Cell::new(self.name.clone());
        let side = self.side();
        let positions = self.unit_positions();
        let order = self.row_order();
        let enclosure = rules.mim_metal5;
        let inset = rules.mim_top_inset;
        let left_column = -(side + END_GAP);
        let right_column = positions[positions.len() - 1] + side + END_GAP;
        let channel_top = Self::channel_top(&rules);
        let bottom_row = channel_top - enclosure - side;
        let lowest_line = Self::input_line_centre(&rules, self.inputs - 1) - INPUT_LINE / 2;
        let band_bottom = (bottom_row - enclosure).min(lowest_line - 300);

        // Place the active units, bottom plate on the input and top plate on the gate
        let stub_top = -(enclosure - rules.via_pad / 2);
        for (index, (&x, &input)) in positions.iter().zip(&order).enumerate() {
            self.unit.draw(&mut cell, &rules, Point::new(x, 0));
            cell.add_device(self.unit.device(
                &format!("C{index}"),
                "fg",
                &format!("IN{}", input + 1),
            ));

            // Drop each bottom plate on Metal3 to its input's line, which crosses no gap
            let line = Self::input_line_centre(&rules, input);
            let centre = x + side / 2;
            via_stack(
                &mut cell,
                &rules,
                Point::new(centre, stub_top),
                "Metal3",
                "Metal5",
            );
            via_stack(
                &mut cell,
                &rules,
                Point::new(centre, line),
                "Metal3",
                "Metal4",
            );
            cell.draw(
                "Metal3.drawing",
                Rect::new(centre - 150, line, centre + 150, stub_top),
            );
        }

        // Run one Metal4 line per input in the shielded channel, out to the left edge
        let edge = left_column - enclosure;
        for input in 0..self.inputs {
            let line = Self::input_line_centre(&rules, input);
            let last = positions
                .iter()
                .zip(&order)
                .filter(|(_, &owner)| owner == input)
                .map(|(&x, _)| x + side / 2 + rules.via_pad / 2)
                .max()
                .unwrap_or(0);
            let rect = Rect::new(edge, line - INPUT_LINE / 2, last, line + INPUT_LINE / 2);
            cell.draw("Metal4.drawing", rect);
            let pin = Rect::new(edge, rect.y0, edge + 400, rect.y1);
            cell.add_port(&format!("IN{}", input + 1), Direction::Input, "Metal4", pin);
        }

        // Run a Metal5 gate strip above the row, the same distance from every unit
        let strip_low = side + enclosure + rules.via_pad.max(rules.wide_metal_space);
        let strip_height = rules.top_via + 2 * rules.top_via_metal5;
        let strip = Rect::new(
            left_column + side + enclosure + 400,
            strip_low,
            right_column - enclosure - 400,
            strip_low + strip_height,
        );
        cell.draw("Metal5.drawing", strip);

        // Join the top plates and the strip into one TopMetal1 plate: the floating gate
        let centre_x = (positions[0] + positions[positions.len() - 1] + side) / 2;
        let contact = Point::new(centre_x, strip.centre().y);
        cell.draw(
            "TopVia1.drawing",
            Rect::centred(contact, rules.top_via, rules.top_via),
        );
        let plate_top = contact.y + rules.top_via / 2 + rules.top_metal1_top_via;
        // Reach past the end units by half a gap, as the plate crosses every inner gap
        let overhang = enclosure + (UNIT_GAP - 2 * enclosure) / 2;
        let plate = Rect::new(
            positions[0] - overhang,
            inset,
            positions[positions.len() - 1] + side + overhang,
            plate_top,
        );
        cell.draw("TopMetal1.drawing", plate);

        // Keep the dummy ring's top plate a TopMetal1 space above the gate plate
        let top_row = plate_top + rules.top_metal1_width - inset;
        let top_row = top_row.max(strip.y1 + rules.wide_metal_space + enclosure);
        let top_row = top_row + (5 - top_row.rem_euclid(5)) % 5;

        // Ring the row with dummy units, both plates on VDD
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
            self.unit.draw(&mut cell, &rules, *origin);
            cell.add_device(self.unit.device(&format!("D{index}"), "VDD", "VDD"));
        }
        let bands = [
            Rect::new(left_column, top_row, right_column + side, top_row + side),
            Rect::new(
                left_column,
                band_bottom + enclosure,
                right_column + side,
                channel_top - enclosure,
            ),
            Rect::new(left_column, bottom_row, left_column + side, top_row + side),
            Rect::new(
                right_column,
                bottom_row,
                right_column + side,
                top_row + side,
            ),
        ];

        // Cover the bands and the channel on Metal5, and join the dummies' top plates
        for band in bands {
            cell.draw("Metal5.drawing", band.grow(enclosure));
        }
        let plates = [
            bands[0],
            Rect::new(
                left_column,
                bottom_row,
                right_column + side,
                bottom_row + side,
            ),
            bands[2],
            bands[3],
        ];
        for plate in plates {
            cell.draw("TopMetal1.drawing", plate.grow(-inset));
        }
        let tie = Point::new(left_column + side / 2, bottom_row + side + UNIT_GAP / 2);
        cell.draw(
            "TopVia1.drawing",
            Rect::centred(tie, rules.top_via, rules.top_via),
        );

        // Drop the gate to Metal3 and run it up under the ring
        via_stack(&mut cell, &rules, contact, "Metal3", "Metal5");
        let ring_top = top_row + side + enclosure;
        let bus_y = ring_top + 1_500;

        // Place the floating-gate device and the reset switch above the ring
        let gate_offset = 250 + rules.cont / 2;
        let device_y = bus_y + gate_offset;
        let device = self
            .device
            .draw(&mut cell, &rules, Point::new(0, device_y), true);
        let switch_x = device.activ.x1 + 1_000;
        let switch_y = bus_y + 1_000;
        let switch = self
            .switch
            .draw(&mut cell, &rules, Point::new(switch_x, switch_y), false);
        cell.add_device(self.device.device("M0", "D", "fg", "VDD", "VDD"));
        cell.add_device(self.switch.device("M1", "fg", "RSTB", "R", "VDD"));

        // Tap the well beside the device
        let tap_width = Length::um(0.5);
        let tap = Tap::new(TapKind::Well, tap_width, self.device.finger_width)?;
        let tap_x = device.activ.x0 - 500 - tap_width.as_nm();
        let well_tap = tap.draw(&mut cell, &rules, tech, Point::new(tap_x, device.activ.y0))?;

        // Cover the group with one well and one oxide region
        let group = device
            .outline
            .union(&switch.outline)
            .union(&well_tap.grow(rules.well_enclosure));
        cell.draw("NWell.drawing", group);
        cell.draw("ThickGateOx.drawing", group);

        // Join the gate, the switch drain and the gate drop on Metal2
        let gate_via = Point::new(device.gate.centre().x, bus_y);
        via_stack(&mut cell, &rules, gate_via, "Metal1", "Metal2");
        let drain = switch.columns[0];
        let drain_via = Point::new(drain.centre().x, bus_y);
        cell.draw(
            "Metal1.drawing",
            Rect::new(drain.x0, bus_y, drain.x1, drain.y1),
        );
        via_stack(&mut cell, &rules, drain_via, "Metal1", "Metal2");
        let drop_via = Point::new(centre_x, bus_y);
        via_stack(&mut cell, &rules, drop_via, "Metal2", "Metal3");
        cell.draw(
            "Metal3.drawing",
            Rect::new(centre_x - 150, contact.y, centre_x + 150, bus_y),
        );
        let bus_low = gate_via.x.min(drain_via.x).min(drop_via.x);
        let bus_high = gate_via.x.max(drain_via.x).max(drop_via.x);
        cell.draw(
            "Metal2.drawing",
            Rect::new(bus_low, bus_y - 150, bus_high, bus_y + 150),
        );

        // Bring R down beside the bus
        let source = switch.columns[1];
        let r_low = bus_y - 600;
        cell.draw(
            "Metal1.drawing",
            Rect::new(source.x0, r_low, source.x1, source.y1),
        );
        let r_pin = Rect::new(source.x0 - 115, r_low, source.x1 + 115, r_low + 390);
        cell.draw("Metal1.drawing", r_pin);
        cell.add_port("R", Direction::InOut, "Metal1", r_pin);

        // Pin the switch gate
        cell.add_port("RSTB", Direction::Input, "Metal1", switch.gate);

        // Run the VDD rail over the group
        let rail_low = group.y1 + 1_000;
        let ring_vdd = Point::new(right_column + side / 2, top_row + side / 2);
        let rail = Rect::new(well_tap.x0, rail_low, ring_vdd.x + 300, rail_low + 600);
        cell.draw("Metal1.drawing", rail);
        let source_column = device.columns[0];
        cell.draw(
            "Metal1.drawing",
            Rect::new(
                source_column.x0,
                source_column.y0,
                source_column.x1,
                rail.y0 + 10,
            ),
        );
        cell.draw(
            "Metal1.drawing",
            Rect::new(well_tap.x0, well_tap.y0, well_tap.x1, rail.y0 + 10),
        );
        let rail_via = Point::new(ring_vdd.x, rail.centre().y);
        via_stack(&mut cell, &rules, rail_via, "Metal1", "Metal2");
        via_stack(&mut cell, &rules, ring_vdd, "Metal2", "Metal5");
        cell.draw(
            "Metal2.drawing",
            Rect::new(ring_vdd.x - 200, ring_vdd.y, ring_vdd.x + 200, rail_via.y),
        );
        cell.add_port("VDD", Direction::Power, "Metal1", rail);

        // Bring the drain up to its pin
        let drain_column = device.columns[1];
        let d_pin = Rect::new(
            drain_column.x0 - 115,
            rail.y0 - 790,
            drain_column.x1 + 115,
            rail.y0 - 400,
        );
        cell.draw(
            "Metal1.drawing",
            Rect::new(drain_column.x0, drain_column.y0, drain_column.x1, d_pin.y1),
        );
        cell.draw("Metal1.drawing", d_pin);
        cell.add_port("D", Direction::InOut, "Metal1", d_pin);

        // Tie the substrate over the rail
        let substrate = Tap::new(TapKind::Substrate, Length::um(1.0), Length::um(0.5))?;
        let substrate_metal = substrate.draw(
            &mut cell,
            &rules,
            tech,
            Point::new(rail.x0, rail.y1 + 1_400),
        )?;
        cell.add_port("VSS", Direction::Ground, "Metal1", substrate_metal);

        cell.floating_gates.push("fg".to_string());
        cell.ports.sort_by_key(|port| port_rank(&port.name));
        cell.normalise();
        Ok(cell)
    }
}

/// Port order of the subcircuit: supplies, device terminals, then inputs.
fn port_rank(name: &str) -> (usize, usize) {
    match name {
        "VDD" => (0, 0),
        "VSS" => (1, 0),
        "D" => (2, 0),
        "R" => (3, 0),
        "RSTB" => (4, 0),
        other => (
            5,
            other.trim_start_matches("IN").parse().unwrap_or(usize::MAX),
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    #[test]
    fn inputs_share_one_centroid() {
        eprintln!("compose: common centroid");
        let tech = tech();
        for inputs in 1..=3 {
            let fg = FgMos::new(
                &tech,
                "fg",
                inputs,
                2,
                Length::um(2.53),
                Length::um(4.0),
                Length::um(4.0),
            )
            .unwrap();
            let positions = fg.unit_positions();
            let order = fg.row_order();
            let centroid = |input: usize| {
                let xs: Vec<Nm> = positions
                    .iter()
                    .zip(&order)
                    .filter(|(_, &owner)| owner == input)
                    .map(|(&x, _)| x)
                    .collect();
                xs.iter().sum::<Nm>() as f64 / xs.len() as f64
            };
            for input in 1..inputs {
                assert!(
                    (centroid(input) - centroid(0)).abs() < 1e-6,
                    "{inputs} inputs"
                );
            }
        }
    }

    #[test]
    fn rejects_bad_parameters() {
        eprintln!("compose: parameter checks");
        let tech = tech();
        let um = Length::um;
        let odd = FgMos::new(&tech, "fg", 2, 3, um(2.53), um(4.0), um(4.0)).unwrap_err();
        assert!(odd.to_string().contains("units per input"));
        let none = FgMos::new(&tech, "fg", 0, 2, um(2.53), um(4.0), um(4.0)).unwrap_err();
        assert!(none.to_string().contains("inputs"));
        let crowded = FgMos::new(&tech, "fg", 9, 2, um(2.53), um(4.0), um(4.0)).unwrap_err();
        assert!(crowded.to_string().contains("parameter inputs"));
        let short = FgMos::new(&tech, "fg", 2, 2, um(2.53), um(4.0), um(0.395)).unwrap_err();
        assert!(short.to_string().contains("parameter L"));
    }

    #[test]
    fn designed_weights_count_every_finger() {
        eprintln!("compose: designed weight of a two-finger device");
        let tech = tech();
        let um = Length::um;
        let single = FgMos::new(&tech, "fg", 2, 2, um(2.53), um(4.0), um(4.0)).unwrap();
        let mut split = single.clone();
        split.device = Mos::new(MosFlavour::HvPmos, um(2.0), um(4.0), 2).unwrap();

        // Compare both with 20 fF / (2 x 20 fF + 1.57 fF/um2 x 16 um2)
        let hand = 20.0 / (40.0 + 1.57 * 16.0);
        for fg in [&single, &split] {
            let weight = fg.designed_weights()[0];
            assert!(
                (weight - hand).abs() / hand < 0.01,
                "{weight} against {hand}"
            );
        }

        // Halve the second device's fingers: its gate shrinks and the weight grows
        split.device = Mos::new(MosFlavour::HvPmos, um(2.0), um(4.0), 1).unwrap();
        let smaller = 20.0 / (40.0 + 1.57 * 8.0);
        let weight = split.designed_weights()[0];
        assert!(
            (weight - smaller).abs() / smaller < 0.01,
            "{weight} against {smaller}"
        );
    }

    #[test]
    fn schematic_and_layout_agree_on_ports() {
        eprintln!("compose: two-input cell");
        let tech = tech();
        let fg = FgMos::new(
            &tech,
            "fgmos2",
            2,
            2,
            Length::um(2.53),
            Length::um(4.0),
            Length::um(4.0),
        )
        .unwrap();
        let cell = fg.build(&tech).unwrap();
        assert_eq!(
            cell.port_names(),
            vec!["VDD", "VSS", "D", "R", "RSTB", "IN1", "IN2"]
        );
        let outline = cell.bounding_box().unwrap();
        assert_eq!((outline.x0, outline.y0), (0, 0));
        for (layer, rect) in &cell.shapes {
            assert!(rect.on_grid(), "{layer} {rect:?}");
        }
        let inputs = cell
            .devices
            .iter()
            .filter(|device| matches!(device, crate::cell::Device::Mim { top, .. } if top == "fg"))
            .count();
        assert_eq!(inputs, 4);
        assert!((fg.input_capacitance_ff() - 20.0).abs() < 0.1);

        // Compare the designed weight with 20 fF / (2 x 20 fF + 1.57 fF/um2 x 16 um2)
        let hand = 20.0 / (40.0 + 1.57 * 16.0);
        let weight = fg.designed_weights()[0];
        assert!(
            (weight - hand).abs() / hand < 0.01,
            "{weight} against {hand}"
        );
    }
}
