//! The floating-gate transistor: an input capacitor array and a ringed device pair

use std::sync::Arc;

use crate::cell::{Cell, Direction, MosFlavour, Transform};
use crate::compose::{CapArray, GuardRing, RingKind};
use crate::device::{via_stack, DeviceError, Mos};
use crate::geom::{Length, Nm, Point, Rect};
use crate::kit::Kit;
use crate::place::{beside, Footprint, Side};
use crate::tech::{Metal, Tech};

/// Width of the Metal2 and Metal3 lines that leave the device rings.
const LINE: Nm = 300;
/// Length of a pin at the end of a line.
const PIN: Nm = 400;

/// Gate capacitance of an hv pMOS in weak inversion at tt (Elemure architecture, Signal path speed).
pub const WEAK_INVERSION_GATE_FF_PER_UM2: f64 = 1.57;

/// A pMOS floating-gate transistor with N cap_cmim inputs and a reset switch.
///
/// The cell holds two instances. The input array `NAME_inputs` is a `CapArray` with equal
/// ratios: every unit in one row about one centroid, inside a ring of dummy units on the row's
/// own pitch, the floating gate on the units' bottom plates (MINUS) and each input on its
/// units' top plates (PLUS). The core `fgmos_core_wWlL` holds
/// the floating-gate device and its reset switch inside an n+ ring in their n-well, and the well
/// inside a p+ substrate ring; it is the same cell for every input count, so that the gate's
/// coupling to RSTB is the same in every FG-MOS of one size. Source and n-well sit on VDD, and
/// the reset switch runs from the floating gate to the port R.
#[derive(Clone, Debug, PartialEq)]
pub struct FgMos {
    pub name: String,
    pub inputs: usize,
    pub units_per_input: usize,
    pub array: CapArray,
    pub device: Mos,
    pub switch: Mos,
}

/// Largest input count of the input array's channel.
pub const MAX_INPUTS: usize = crate::compose::caparray::MAX_INPUTS;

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
        let array = CapArray::new(
            tech,
            &format!("{name}_inputs"),
            unit_side,
            &vec![1; inputs],
            units_per_input as u32,
            "fg",
        )?;
        let device = Mos::new(MosFlavour::HvPmos, device_width, device_length, 1)?;
        let switch = Mos::new(MosFlavour::HvPmos, Length::um(0.3), Length::um(10.0), 1)?;
        Ok(FgMos {
            name: name.to_string(),
            inputs,
            units_per_input,
            array,
            device,
            switch,
        })
    }

    /// Input capacitance in fF, at the typical corner.
    pub fn input_capacitance_ff(&self) -> f64 {
        self.array.capacitances_ff()[0]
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

    /// Name of the core cell, shared by every FG-MOS with this device.
    fn core_name(&self) -> String {
        let tag = |length: Length| crate::geom::format_um(length.as_nm()).replace('.', "p");
        format!(
            "fgmos_core_w{}l{}",
            tag(self.device.finger_width),
            tag(self.device.length)
        )
    }

    /// Draw every view's content into a new cell.
    pub fn build(&self, kit: &Kit) -> Result<Cell, DeviceError> {
        let inputs = Arc::new(self.array.build(kit)?);
        let core = Arc::new(self.core(kit)?);
        let mut cell = Cell::new(self.name.clone());

        // Place the core above the array, its gate pin over the array's
        let (_, array_gate) = inputs.port("fg").expect("array gate").pins[0];
        let (_, core_gate) = core.port("fg").expect("core gate").pins[0];
        let shift_x = array_gate.centre().x - core_gate.centre().x;
        let moved = Footprint::of_cell(&core).transformed(&Transform::translation(shift_x, 0));
        let shift_y = beside(
            &Footprint::of_cell(&inputs),
            &moved,
            Side::Above,
            &kit.spacing,
        );
        let array_nets: Vec<&str> = inputs.port_names();
        let array = cell.place("inputs", inputs.clone(), Transform::IDENTITY, &array_nets)?;
        let core_nets: Vec<&str> = core.port_names();
        let core = cell.place(
            "core",
            core.clone(),
            Transform::translation(shift_x, shift_y),
            &core_nets,
        )?;

        // Join the gate pins on Metal3
        let (_, low) = array.pin("fg").expect("array gate");
        let (_, high) = core.pin("fg").expect("core gate");
        cell.draw(
            kit.layers.metal(Metal::Metal3),
            Rect::new(low.x0, low.y0, low.x1, high.y1),
        );

        // Drop the core's VDD to the dummies' Metal5
        let (_, supply) = core.pins("VDD")[1];
        let (_, band) = array.pin("VDD").expect("array VDD");
        let landing = Point::new(supply.centre().x, band.centre().y);
        via_stack(&mut cell, kit, landing, Metal::Metal2, Metal::Metal5);
        cell.draw(
            kit.layers.metal(Metal::Metal2),
            Rect::new(supply.x0, landing.y, supply.x1, supply.y1),
        );

        // Promote the core's outer pins and the array's inputs
        for name in ["VDD", "VSS", "D", "R", "RSTB"] {
            let direction = core.cell.port(name).expect("core port").direction;
            let (metal, rect) = core.pin(name).expect("core pin");
            cell.add_port(name, direction, metal, rect);
        }
        for input in 1..=self.inputs {
            let name = format!("IN{input}");
            let (metal, rect) = array.pin(&name).expect("array input");
            cell.add_port(&name, Direction::Input, metal, rect);
        }

        cell.floating_gates.push("fg".to_string());
        cell.normalise();
        Ok(cell)
    }

    /// The core: the floating-gate device and its reset switch inside an n+ ring in their
    /// n-well, the well inside a p+ ring, and lines on Metal2 and Metal3 that leave the rings.
    fn core(&self, kit: &Kit) -> Result<Cell, DeviceError> {
        let (rules, layers) = (&kit.rules, &kit.layers);
        let metal = |metal: Metal| layers.metal(metal);
        let name = self.core_name();
        let mut cell = Cell::new(name.clone());

        // Place the switch right of the device, bottoms of their diffusions aligned
        let shared = [layers.n_well, layers.thick_oxide];
        let mut probe = Cell::new("probe");
        self.device.draw(&mut probe, kit, Point::new(0, 0), true);
        let device_print = Footprint::of(&probe.shapes).without(&shared);
        let mut probe = Cell::new("probe");
        self.switch.draw(&mut probe, kit, Point::new(0, 0), false);
        let switch_print = Footprint::of(&probe.shapes).without(&shared);
        let switch_x = beside(&device_print, &switch_print, Side::Right, &kit.spacing);
        let device = self.device.draw(&mut cell, kit, Point::new(0, 0), true);
        let switch = self
            .switch
            .draw(&mut cell, kit, Point::new(switch_x, 0), false);
        cell.add_device(self.device.device("M0", "D", "fg", "VDD", "VDD"));
        cell.add_device(self.switch.device("M1", "fg", "RSTB", "R", "VDD"));
        let group = device.outline.union(&switch.outline);
        cell.draw(layers.thick_oxide, group);
        cell.draw(layers.n_well, group);

        // Join the device's gate and the switch's drain on a Metal2 bus below the device, and
        // bring the switch's source down to the bus's level
        let bus_y = device.gate.centre().y;
        let gate_via = Point::new(device.gate.centre().x, bus_y);
        via_stack(&mut cell, kit, gate_via, Metal::Metal1, Metal::Metal3);
        let to_bus = |cell: &mut Cell, column: Rect| -> Point {
            cell.draw(
                metal(Metal::Metal1),
                Rect::new(column.x0, bus_y, column.x1, column.y1),
            );
            let via = Point::new(column.centre().x, bus_y);
            via_stack(cell, kit, via, Metal::Metal1, Metal::Metal2);
            via
        };
        let drain_via = to_bus(&mut cell, switch.columns[0]);
        cell.draw(
            metal(Metal::Metal2),
            Rect::new(gate_via.x, bus_y - LINE / 2, drain_via.x, bus_y + LINE / 2),
        );

        // Land the device drain and the switch gate on Metal2
        let device_drain = device.columns[1];
        let drain_top = Point::new(device_drain.centre().x, device_drain.y1 - rules.via_pad / 2);
        via_stack(&mut cell, kit, drain_top, Metal::Metal1, Metal::Metal2);
        let reset_gate = switch.gate.centre();
        via_stack(&mut cell, kit, reset_gate, Metal::Metal1, Metal::Metal2);
        let source_via = to_bus(&mut cell, switch.columns[1]);

        // Ring the devices in n+ on VDD, then the well in p+ on VSS
        let inner = GuardRing::new("well_ring", RingKind::Well, "VDD").surround(kit, &mut cell)?;
        let outer = GuardRing::new("substrate_ring", RingKind::Substrate, "VSS")
            .surround(kit, &mut cell)?;
        let (_, inner_top) = inner.pins("VDD")[0];
        let (_, bottom_side) = inner.pins("VDD")[1];
        let (_, outer_top) = outer.pins("VSS")[0];
        let outline = outer.outline().expect("substrate ring");

        // Tie the device source to the n+ ring's top side
        let device_source = device.columns[0];
        cell.draw(
            metal(Metal::Metal1),
            Rect::new(
                device_source.x0,
                device_source.y0,
                device_source.x1,
                inner_top.y1,
            ),
        );

        // Run the lines out of the rings: gate down on Metal3, the rest on Metal2
        let line_out = |cell: &mut Cell, layer: Metal, from: Point, to: Point| -> Rect {
            let rect = Rect::new(from.x, from.y, to.x, to.y).grow(LINE / 2);
            cell.draw(metal(layer), rect);
            rect
        };
        let gate = line_out(
            &mut cell,
            Metal::Metal3,
            gate_via,
            Point::new(gate_via.x, outline.y0 + LINE / 2),
        );
        let drain_line = line_out(
            &mut cell,
            Metal::Metal2,
            drain_top,
            Point::new(drain_top.x, outline.y1 - LINE / 2),
        );
        let reset_line = line_out(
            &mut cell,
            Metal::Metal2,
            reset_gate,
            Point::new(reset_gate.x, outline.y1 - LINE / 2),
        );
        let source_line = line_out(
            &mut cell,
            Metal::Metal2,
            source_via,
            Point::new(outline.x1 - LINE / 2, source_via.y),
        );

        // Take VDD from the n+ ring up past the p+ ring, and down to the array
        let up = Point::new(device_source.centre().x, inner_top.centre().y);
        via_stack(&mut cell, kit, up, Metal::Metal1, Metal::Metal2);
        let supply_up = line_out(
            &mut cell,
            Metal::Metal2,
            up,
            Point::new(up.x, outline.y1 - LINE / 2),
        );
        let down = Point::new(device.activ.x0, bottom_side.centre().y);
        via_stack(&mut cell, kit, down, Metal::Metal1, Metal::Metal2);
        let supply_down = line_out(
            &mut cell,
            Metal::Metal2,
            down,
            Point::new(down.x, outline.y0 + LINE / 2),
        );

        // Pin each line at its end on the outline
        let top_pin = |rect: Rect| Rect::new(rect.x0, rect.y1 - PIN, rect.x1, rect.y1);
        let bottom_pin = |rect: Rect| Rect::new(rect.x0, rect.y0, rect.x1, rect.y0 + PIN);
        cell.add_port("VDD", Direction::Power, Metal::Metal2, top_pin(supply_up));
        cell.add_port(
            "VDD",
            Direction::Power,
            Metal::Metal2,
            bottom_pin(supply_down),
        );
        cell.add_port("VSS", Direction::Ground, Metal::Metal1, outer_top);
        cell.add_port("D", Direction::InOut, Metal::Metal2, top_pin(drain_line));
        cell.add_port(
            "R",
            Direction::InOut,
            Metal::Metal2,
            Rect::new(
                source_line.x1 - PIN,
                source_line.y0,
                source_line.x1,
                source_line.y1,
            ),
        );
        cell.add_port("RSTB", Direction::Input, Metal::Metal2, top_pin(reset_line));
        cell.add_port("fg", Direction::InOut, Metal::Metal3, bottom_pin(gate));
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    #[test]
    fn inputs_share_one_centroid() {
        eprintln!("compose: common centroid of the input array");
        let tech = tech();
        let kit = kit();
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
            let positions = fg.array.unit_positions(&kit);
            let order = fg.array.row_order();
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
        let kit = kit();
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
        let cell = fg.build(&kit).unwrap();
        assert_eq!(
            cell.port_names(),
            vec!["VDD", "VSS", "D", "R", "RSTB", "IN1", "IN2"]
        );
        let outline = cell.bounding_box().unwrap();
        assert_eq!((outline.x0, outline.y0), (0, 0));
        for (layer, rect) in &cell.flat_shapes() {
            assert!(rect.on_grid(), "{layer} {rect:?}");
        }
        let array = &cell.instances[0].cell;
        let inputs = array
            .devices
            .iter()
            .filter(|device| matches!(device, crate::cell::Device::Mim { bottom, .. } if bottom == "fg"))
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

#[cfg(test)]
mod layout_tests {
    use super::*;
    use crate::cell::Device;

    fn kit() -> Kit {
        Kit::load("ihp-sg13g2").expect("kit under $PDK_ROOT")
    }

    fn fgmos(kit: &Kit, name: &str, inputs: usize) -> FgMos {
        let um = Length::um;
        FgMos::new(&kit.tech, name, inputs, 2, um(2.53), um(4.0), um(4.0)).unwrap()
    }

    #[test]
    fn every_input_count_shares_one_core() {
        eprintln!("compose: one core cell for fgmos2 and fgmos3");
        let kit = kit();
        let two = fgmos(&kit, "fgmos2", 2).build(&kit).unwrap();
        let three = fgmos(&kit, "fgmos3", 3).build(&kit).unwrap();
        let core = |cell: &Cell| cell.instances[1].cell.clone();
        assert_eq!(core(&two).name, "fgmos_core_w4l4");
        assert_eq!(core(&two), core(&three));
        assert_eq!(
            core(&two).port_names(),
            vec!["VDD", "VSS", "D", "R", "RSTB", "fg"]
        );

        // Count the two pMOS inside the core and the two rings around them
        let devices = core(&two)
            .devices
            .iter()
            .filter(|device| matches!(device, Device::Mos { .. }))
            .count();
        assert_eq!(devices, 2);
        let core = core(&two);
        let rings: Vec<&str> = core
            .instances
            .iter()
            .map(|instance| instance.cell.name.as_str())
            .collect();
        assert_eq!(
            rings,
            vec![
                "fgmos_core_w4l4_well_ring",
                "fgmos_core_w4l4_substrate_ring"
            ]
        );
    }
}
