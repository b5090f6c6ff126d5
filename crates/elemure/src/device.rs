//! Devices drawn from the kit's rules

use crate::cell::{Cell, Device, MosFlavour};
use crate::geom::{snap_down, Length, Nm, Point, Rect};
use crate::kit::Kit;
use crate::tech::{Metal, Tech, TechError};

#[derive(Debug, thiserror::Error)]
pub enum DeviceError {
    #[error("parameter {parameter} = {value} is out of range: {range}")]
    OutOfRange {
        parameter: &'static str,
        value: String,
        range: String,
    },
    #[error("parameter {parameter} = {value} is off the 5 nm grid")]
    OffGrid {
        parameter: &'static str,
        value: Length,
    },
    #[error("cell {cell}: {ring} {detail}")]
    Ring {
        cell: String,
        ring: String,
        detail: String,
    },
    #[error(transparent)]
    Cell(#[from] crate::cell::CellError),
    #[error(transparent)]
    Tech(#[from] TechError),
}

fn check_range(
    parameter: &'static str,
    value: Length,
    least: Length,
    most: Length,
) -> Result<(), DeviceError> {
    if value < least || value > most {
        return Err(DeviceError::OutOfRange {
            parameter,
            value: value.to_string(),
            range: format!("{least} to {most}"),
        });
    }
    if !value.on_grid() {
        return Err(DeviceError::OffGrid { parameter, value });
    }
    Ok(())
}

/// Model ranges of the hv devices: W per finger, and L for each flavour.
pub const WIDTH_RANGE: (Length, Length) = (Length::nm(300), Length::nm(10_000));
pub const NMOS_LENGTH_RANGE: (Length, Length) = (Length::nm(450), Length::nm(10_000));
pub const PMOS_LENGTH_RANGE: (Length, Length) = (Length::nm(400), Length::nm(10_000));
pub const MAX_FINGERS: u32 = 64;

/// Contact, via and metal sizes used by every primitive.
#[derive(Clone, Copy, Debug)]
pub struct Rules {
    pub cont: Nm,
    pub cont_space: Nm,
    pub activ_cont: Nm,
    pub cont_gate: Nm,
    pub poly_cont: Nm,
    pub gate_cont_activ: Nm,
    pub endcap: Nm,
    pub metal1_end: Nm,
    pub psd_enclosure: Nm,
    pub psd_gate: Nm,
    /// Space from p+ implant to an nMOS gate in thick oxide.
    pub psd_nfet_gate: Nm,
    pub well_enclosure: Nm,
    pub oxide_gate: Nm,
    pub via: Nm,
    pub via_pad: Nm,
    pub top_via: Nm,
    pub top_via_metal5: Nm,
    pub top_metal1_width: Nm,
    pub top_metal1_space: Nm,
    pub top_metal1_top_via: Nm,
    pub mim_metal5: Nm,
    pub mim_top_inset: Nm,
    pub mim_min: Nm,
    pub metal_space: Nm,
    pub wide_metal_space: Nm,
    pub tap_well_enclosure: Nm,
    pub tap_implant_enclosure: Nm,
    pub implant_min: Nm,
}

impl Rules {
    pub fn from_tech(tech: &Tech) -> Result<Rules, TechError> {
        let via = tech.rule_nm("V1_a")?.max(tech.rule_nm("Vn_a")?);
        let via_enclosure = tech.rule_nm("V1_c1")?.max(tech.rule_nm("Vn_c1")?);

        // Grow via pads past the minimum area of Metal1 and MetalN
        let least_area = tech.rule("M1_d")?.max(tech.rule("Mn_d")?);
        let mut via_pad = via + 2 * via_enclosure;
        while (via_pad as f64 / 1000.0).powi(2) < least_area {
            via_pad += 10;
        }

        Ok(Rules {
            cont: tech.rule_nm("Cnt_a")?,
            cont_space: tech.rule_nm("Cnt_b")?.max(tech.rule_nm("Cnt_b1")?),
            activ_cont: tech.rule_nm("Cnt_c")?,
            cont_gate: tech.rule_nm("Cnt_f")?,
            poly_cont: tech.rule_nm("Cnt_d")?,
            gate_cont_activ: tech.rule_nm("Cnt_e")?,
            endcap: tech.rule_nm("Gat_c")?,
            metal1_end: tech.rule_nm("M1_c1")?,
            psd_enclosure: tech.rule_nm("pSD_c")?,
            psd_gate: tech.rule_nm("pSD_i1")?,
            psd_nfet_gate: tech.rule_nm("pSD_j1")?,
            well_enclosure: tech.rule_nm("NW_c1")?,
            oxide_gate: tech.rule_nm("TGO_c")?,
            via,
            via_pad,
            top_via: tech.rule_nm("TV1_a")?,
            top_via_metal5: tech.rule_nm("TV1_c")?,
            top_metal1_width: tech.rule_nm("TM1_a")?,
            top_metal1_space: tech.rule_nm("TM1_b")?,
            top_metal1_top_via: tech.rule_nm("TV1_d")?,
            mim_metal5: tech.rule_nm("Mim_c")?,
            mim_top_inset: tech.rule_nm("Mim_d")?,
            mim_min: tech.rule_nm("Mim_a")?,
            metal_space: tech.rule_nm("Mn_b")?,
            wide_metal_space: tech.rule_nm("Mn_e")?,
            tap_well_enclosure: tech.rule_nm("NW_e1")?,
            tap_implant_enclosure: tech.rule_nm("pSD_c1")?,
            implant_min: tech.rule_nm("pSD_a")?,
        })
    }

    /// Centres of a row of contacts filling a span with enclosure on each side.
    pub fn contact_row(&self, start: Nm, end: Nm, enclosure: Nm) -> Vec<Nm> {
        let room = end - start - 2 * enclosure;
        if room < self.cont {
            return Vec::new();
        }
        let pitch = self.cont + self.cont_space;
        let count = (room - self.cont) / pitch + 1;
        let used = count * self.cont + (count - 1) * self.cont_space;
        let first = start + enclosure + snap_down((room - used) / 2) + self.cont / 2;
        (0..count).map(|index| first + index * pitch).collect()
    }
}

/// Pad size on a metal, from the vias that land on it or leave it.
fn pad_size(rules: &Rules, metal: Metal, low: Metal, high: Metal) -> Nm {
    let top_via_below = metal == Metal::TopMetal1 && low < metal;
    let top_via_above = metal == Metal::Metal5 && high > metal;
    if top_via_below {
        (rules.top_via + 2 * rules.top_metal1_top_via).max(rules.top_metal1_width)
    } else if top_via_above {
        rules.via_pad.max(rules.top_via + 2 * rules.top_via_metal5)
    } else {
        rules.via_pad
    }
}

/// Draw a via stack between two metals from Metal1 to TopMetal1 at a point, with a landing pad
/// on each metal.
pub fn via_stack(cell: &mut Cell, kit: &Kit, at: Point, from: Metal, to: Metal) {
    let (low, high) = (from.min(to), from.max(to));
    assert!(high <= Metal::TopMetal1, "via stacks end at TopMetal1");
    let rules = &kit.rules;
    for metal in &Metal::ALL[low.index()..high.index()] {
        let via = if *metal == Metal::Metal5 {
            rules.top_via
        } else {
            rules.via
        };
        cell.draw(kit.layers.via_above(*metal), Rect::centred(at, via, via));
    }
    for metal in &Metal::ALL[low.index()..=high.index()] {
        let pad = pad_size(rules, *metal, low, high);
        cell.draw(kit.layers.metal(*metal), Rect::centred(at, pad, pad));
    }
}

/// A thick-oxide transistor with its fingers side by side.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub flavour: MosFlavour,
    pub finger_width: Length,
    pub length: Length,
    pub fingers: u32,
}

/// Where a drawn transistor can be wired.
#[derive(Clone, Debug)]
pub struct MosTerminals {
    /// Metal1 columns over source and drain, left to right, source first.
    pub columns: Vec<Rect>,
    /// Metal1 strip over the gate contacts.
    pub gate: Rect,
    pub activ: Rect,
    /// Gate poly with its contact pad.
    pub poly: Rect,
    /// Well and thick-oxide outline that the device needs.
    pub outline: Rect,
}

impl MosTerminals {
    /// Tie the gate strip to a source or drain column with an L of Metal1 from the column's
    /// end on the gate side, as a dummy needs; `gate_below` tells on which side the gate was
    /// drawn.
    pub fn tie_gate(&self, cell: &mut Cell, kit: &Kit, column: usize, gate_below: bool) {
        let metal1 = kit.layers.metal(Metal::Metal1);
        let strip = self.columns[column];
        let (low, high) = if gate_below {
            (self.gate.y0, strip.y1)
        } else {
            (strip.y0, self.gate.y1)
        };
        cell.draw(metal1, Rect::new(strip.x0, low, strip.x1, high));
        let reach = Rect::new(
            strip.x0.min(self.gate.x0),
            self.gate.y0,
            strip.x1.max(self.gate.x1),
            self.gate.y1,
        );
        cell.draw(metal1, reach);
    }
}

impl Mos {
    /// A transistor with W per finger, L and a finger count, checked against the model ranges.
    pub fn new(
        flavour: MosFlavour,
        width: Length,
        length: Length,
        fingers: u32,
    ) -> Result<Mos, DeviceError> {
        check_range("W", width, WIDTH_RANGE.0, WIDTH_RANGE.1)?;
        let (least, most) = match flavour {
            MosFlavour::HvNmos => NMOS_LENGTH_RANGE,
            MosFlavour::HvPmos => PMOS_LENGTH_RANGE,
        };
        check_range("L", length, least, most)?;
        if fingers == 0 || fingers > MAX_FINGERS {
            return Err(DeviceError::OutOfRange {
                parameter: "fingers",
                value: fingers.to_string(),
                range: format!("1 to {MAX_FINGERS}"),
            });
        }
        Ok(Mos {
            flavour,
            finger_width: width,
            length,
            fingers,
        })
    }

    /// Width of the diffusion that `draw` gives the fingers, with a contact column at each end
    /// and between every two fingers.
    pub fn diffusion_width(&self, kit: &Kit) -> Nm {
        let rules = &kit.rules;
        let end = rules.activ_cont + rules.cont + rules.cont_gate;
        let middle = 2 * rules.cont_gate + rules.cont;
        let fingers = self.fingers as Nm;
        2 * end + fingers * self.length.as_nm() + (fingers - 1) * middle
    }

    /// Draw with the lower left of the diffusion at `origin`; gate contacts above, or below if `gate_below`.
    pub fn draw(
        &self,
        cell: &mut Cell,
        kit: &Kit,
        origin: Point,
        gate_below: bool,
    ) -> MosTerminals {
        let (rules, layers) = (&kit.rules, &kit.layers);
        let width = self.finger_width.as_nm();
        let length = self.length.as_nm();
        let fingers = self.fingers as Nm;
        let end = rules.activ_cont + rules.cont + rules.cont_gate;
        let middle = 2 * rules.cont_gate + rules.cont;
        let activ_width = self.diffusion_width(kit);
        let activ = Rect::new(0, 0, activ_width, width).translate(origin.x, origin.y);
        cell.draw(layers.activ, activ);

        // Place source and drain contact columns
        let rows = rules.contact_row(0, width, rules.activ_cont);
        let mut columns = Vec::new();
        for column in 0..=fingers {
            let centre_x = if column == 0 {
                rules.activ_cont + rules.cont / 2
            } else {
                end + column * length + (column - 1) * middle + rules.cont_gate + rules.cont / 2
            };
            for &centre_y in &rows {
                let at = Point::new(origin.x + centre_x, origin.y + centre_y);
                cell.draw(layers.contact, Rect::centred(at, rules.cont, rules.cont));
            }
            let low = origin.y + rows[0] - rules.cont / 2 - rules.metal1_end;
            let high = origin.y + rows[rows.len() - 1] + rules.cont / 2 + rules.metal1_end;
            let strip = Rect::new(
                origin.x + centre_x - rules.cont / 2,
                low,
                origin.x + centre_x + rules.cont / 2,
                high,
            );
            cell.draw(layers.metal(Metal::Metal1), strip);
            columns.push(strip);
        }

        // Draw gates joined by a poly bar under the gate contacts
        let gate_offset = rules.gate_cont_activ.max(250);
        let first_gate = origin.x + end;
        let last_gate = origin.x + end + (fingers - 1) * (length + middle) + length;
        let (contact_low, contact_high) = if gate_below {
            (origin.y - gate_offset - rules.cont, origin.y - gate_offset)
        } else {
            (
                origin.y + width + gate_offset,
                origin.y + width + gate_offset + rules.cont,
            )
        };
        for finger in 0..fingers {
            let x0 = first_gate + finger * (length + middle);
            let (y0, y1) = if gate_below {
                (
                    contact_low - rules.poly_cont,
                    origin.y + width + rules.endcap,
                )
            } else {
                (origin.y - rules.endcap, contact_high + rules.poly_cont)
            };
            cell.draw(layers.gate_poly, Rect::new(x0, y0, x0 + length, y1));
        }
        let bar = Rect::new(
            first_gate,
            contact_low - rules.poly_cont,
            last_gate,
            contact_high + rules.poly_cont,
        );
        cell.draw(layers.gate_poly, bar);
        let poly = Rect::new(
            first_gate,
            if gate_below {
                bar.y0
            } else {
                origin.y - rules.endcap
            },
            last_gate,
            if gate_below {
                origin.y + width + rules.endcap
            } else {
                bar.y1
            },
        );

        // Contact the gate bar along its length
        let mut gate_contacts = Vec::new();
        for finger in 0..fingers {
            let x0 = first_gate + finger * (length + middle);
            for centre_x in rules.contact_row(x0, x0 + length, rules.poly_cont) {
                let at = Point::new(centre_x, (contact_low + contact_high) / 2);
                let contact = Rect::centred(at, rules.cont, rules.cont);
                cell.draw(layers.contact, contact);
                gate_contacts.push(contact);
            }
        }
        let first = gate_contacts[0];
        let last = gate_contacts[gate_contacts.len() - 1];
        let gate = first.union(&last).grow(rules.metal1_end);
        cell.draw(layers.metal(Metal::Metal1), gate);

        // Add implant, well and thick oxide
        let oxide = activ
            .grow(rules.well_enclosure)
            .union(&poly.grow(rules.oxide_gate));
        cell.draw(layers.thick_oxide, oxide);
        if self.flavour == MosFlavour::HvPmos {
            let implant = activ
                .grow_xy(rules.psd_enclosure, rules.psd_gate)
                .union(&poly.grow_xy(0, rules.psd_enclosure));
            cell.draw(layers.p_implant, implant);
            cell.draw(layers.n_well, oxide);
        }

        MosTerminals {
            columns,
            gate,
            activ,
            poly,
            outline: oxide,
        }
    }

    /// The schematic device, with the kit's instance parameters.
    pub fn device(&self, name: &str, drain: &str, gate: &str, source: &str, bulk: &str) -> Device {
        Device::Mos {
            name: name.to_string(),
            flavour: self.flavour,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            bulk: bulk.to_string(),
            total_width: self.total_width(),
            length: self.length,
            fingers: self.fingers,
        }
    }

    /// Width of all fingers together.
    pub fn total_width(&self) -> Length {
        Length::nm(self.finger_width.as_nm() * self.fingers as Nm)
    }

    /// Gate area of all fingers, in um2.
    pub fn gate_area_um2(&self) -> f64 {
        self.total_width().as_um() * self.length.as_um()
    }
}

/// Area and fringe capacitance of cap_cmim, from the cap_typ section of the kit's capacitor library.
pub const MIM_AREA_FF_PER_UM2: f64 = 1.5;
pub const MIM_FRINGE_FF_PER_UM: f64 = 0.04;

/// A square-or-rectangular cap_cmim, top plate on TopMetal1 and bottom plate on Metal5.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MimCap {
    pub width: Length,
    pub length: Length,
}

/// Where a drawn capacitor can be wired.
#[derive(Clone, Copy, Debug)]
pub struct MimTerminals {
    pub mim: Rect,
    pub bottom: Rect,
    pub top: Rect,
}

impl MimCap {
    pub fn new(tech: &Tech, width: Length, length: Length) -> Result<MimCap, DeviceError> {
        let least = Length::nm(tech.rule_nm("Mim_a")?);
        let most_area = tech.rule("Mim_g")?;
        let most = Length::um(most_area.sqrt().floor());
        check_range("MIM W", width, least, most)?;
        check_range("MIM L", length, least, most)?;
        if width.as_um() * length.as_um() > most_area {
            return Err(DeviceError::OutOfRange {
                parameter: "MIM area",
                value: format!("{:.2} um2", width.as_um() * length.as_um()),
                range: format!("at most {most_area} um2"),
            });
        }
        Ok(MimCap { width, length })
    }

    /// Capacitance in fF at the typical corner.
    pub fn capacitance_ff(&self) -> f64 {
        let (width, length) = (self.width.as_um(), self.length.as_um());
        MIM_AREA_FF_PER_UM2 * width * length + MIM_FRINGE_FF_PER_UM * 2.0 * (width + length)
    }

    /// How far the top plate lies inside the MIM on an axis of the given size: the Vmim
    /// enclosure, less where TopMetal1's least width needs more.
    pub fn top_inset(kit: &Kit, size: Nm) -> Nm {
        let rules = &kit.rules;
        rules
            .mim_top_inset
            .min(snap_down((size - rules.top_metal1_width) / 2))
    }

    /// Draw with the lower left of the MIM layer at `origin`.
    pub fn draw(&self, cell: &mut Cell, kit: &Kit, origin: Point) -> MimTerminals {
        let (rules, layers) = (&kit.rules, &kit.layers);
        let mim =
            Rect::new(0, 0, self.width.as_nm(), self.length.as_nm()).translate(origin.x, origin.y);
        let bottom = mim.grow(rules.mim_metal5);

        let top = mim.grow_xy(
            -Self::top_inset(kit, mim.width()),
            -Self::top_inset(kit, mim.height()),
        );
        cell.draw(layers.mim, mim);
        cell.draw(layers.metal(Metal::Metal5), bottom);
        cell.draw(layers.metal(Metal::TopMetal1), top);

        // Fill the top plate with Vmim at the TopVia1 pitch
        let area = top.grow(-rules.top_metal1_top_via);
        let pitch = 2 * rules.top_via;
        let count_x = ((area.width() - rules.top_via) / pitch + 1).max(1);
        let count_y = ((area.height() - rules.top_via) / pitch + 1).max(1);
        let span_x = (count_x - 1) * pitch;
        let span_y = (count_y - 1) * pitch;
        let centre = mim.centre();
        for index_x in 0..count_x {
            for index_y in 0..count_y {
                let at = Point::new(
                    centre.x - span_x / 2 + index_x * pitch,
                    centre.y - span_y / 2 + index_y * pitch,
                );
                cell.draw(
                    layers.mim_via,
                    Rect::centred(snap(at), rules.top_via, rules.top_via),
                );
            }
        }
        MimTerminals { mim, bottom, top }
    }

    pub fn device(&self, name: &str, top: &str, bottom: &str) -> Device {
        Device::Mim {
            name: name.to_string(),
            top: top.to_string(),
            bottom: bottom.to_string(),
            width: self.width,
            length: self.length,
        }
    }
}

fn snap(point: Point) -> Point {
    Point::new(snap_down(point.x), snap_down(point.y))
}

/// Well and substrate taps.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// ntap1: n+ diffusion in the n-well.
    Well,
    /// ptap1: p+ diffusion to the substrate.
    Substrate,
}

/// A straight tap: diffusion contacted along its length under a Metal1 strip.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Tap {
    pub kind: TapKind,
}

impl Tap {
    pub fn new(kind: TapKind) -> Tap {
        Tap { kind }
    }

    /// Draw the diffusion `activ` with contacts filling `contacts`, a part of it, and the
    /// implant or well that the kind needs; returns the Metal1 over the diffusion.
    pub fn draw(&self, cell: &mut Cell, kit: &Kit, activ: Rect, contacts: Rect) -> Rect {
        let (rules, layers) = (&kit.rules, &kit.layers);
        cell.draw(layers.activ, activ);
        for x in rules.contact_row(contacts.x0, contacts.x1, 0) {
            for y in rules.contact_row(contacts.y0, contacts.y1, 0) {
                cell.draw(
                    layers.contact,
                    Rect::centred(Point::new(x, y), rules.cont, rules.cont),
                );
            }
        }
        cell.draw(layers.metal(Metal::Metal1), activ);
        match self.kind {
            TapKind::Well => {
                cell.draw(layers.n_well, activ.grow(rules.tap_well_enclosure));
            }
            TapKind::Substrate => {
                let implant = activ.grow(rules.tap_implant_enclosure);
                let implant = implant.grow_xy(
                    ((rules.implant_min - implant.width()).max(0) + 1) / 2,
                    ((rules.implant_min - implant.height()).max(0) + 1) / 2,
                );
                cell.draw(layers.p_implant, implant);
                cell.draw(layers.substrate, activ);
            }
        }
        activ
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn error_names(result: Result<Mos, DeviceError>, parameter: &str) {
        let text = result.unwrap_err().to_string();
        assert!(text.contains(&format!("parameter {parameter} ")), "{text}");
    }

    #[test]
    fn mos_ranges_hold_at_each_end() {
        eprintln!("device: transistor ranges");
        let um = Length::um;
        assert!(Mos::new(MosFlavour::HvPmos, um(0.3), um(0.4), 1).is_ok());
        assert!(Mos::new(MosFlavour::HvPmos, um(10.0), um(10.0), 1).is_ok());
        assert!(Mos::new(MosFlavour::HvNmos, um(0.3), um(0.45), 1).is_ok());
        error_names(Mos::new(MosFlavour::HvPmos, um(0.295), um(1.0), 1), "W");
        error_names(Mos::new(MosFlavour::HvPmos, um(10.005), um(1.0), 1), "W");
        error_names(Mos::new(MosFlavour::HvPmos, um(1.0), um(0.395), 1), "L");
        error_names(Mos::new(MosFlavour::HvNmos, um(1.0), um(0.445), 1), "L");
        error_names(Mos::new(MosFlavour::HvNmos, um(1.0), um(10.005), 1), "L");
        error_names(Mos::new(MosFlavour::HvPmos, um(1.0), um(1.0), 0), "fingers");
        error_names(Mos::new(MosFlavour::HvPmos, um(1.002), um(1.0), 1), "W");
    }

    #[test]
    fn mim_ranges_hold() {
        eprintln!("device: MIM ranges");
        let tech = Tech::load("ihp-sg13g2").expect("kit");
        assert!(MimCap::new(&tech, Length::um(1.14), Length::um(1.14)).is_ok());
        let small = MimCap::new(&tech, Length::um(1.135), Length::um(2.0)).unwrap_err();
        assert!(small.to_string().contains("MIM W"));
        let large = MimCap::new(&tech, Length::um(2.0), Length::um(75.005)).unwrap_err();
        assert!(large.to_string().contains("MIM L"));
    }

    #[test]
    fn mim_capacitance_matches_the_model_formula() {
        eprintln!("device: MIM capacitance");
        let tech = Tech::load("ihp-sg13g2").expect("kit");
        let unit = MimCap::new(&tech, Length::um(2.53), Length::um(2.53)).unwrap();

        // Compare with 1.5 fF/um2 times area plus 0.04 fF/um times perimeter
        let hand = 1.5 * 2.53 * 2.53 + 0.04 * 4.0 * 2.53;
        assert!((unit.capacitance_ff() - hand).abs() < 1e-9);
        assert!((unit.capacitance_ff() - 10.0).abs() < 0.05);
    }

    #[test]
    fn pmos_draws_contacts_inside_its_diffusion() {
        eprintln!("device: pMOS drawing");
        let kit = Kit::load("ihp-sg13g2").expect("kit");
        let mos = Mos::new(MosFlavour::HvPmos, Length::um(0.3), Length::um(10.0), 1).unwrap();
        let mut cell = Cell::new("probe");
        let terminals = mos.draw(&mut cell, &kit, Point::new(0, 0), false);
        assert_eq!(terminals.columns.len(), 2);
        assert_eq!(terminals.activ.width(), 10_680);
        for (layer, rect) in &cell.shapes {
            assert!(rect.on_grid(), "{layer} {rect:?} off grid");
            if *layer == kit.layers.contact && rect.y1 <= terminals.activ.y1 {
                assert!(terminals.activ.grow(-70).contains(rect), "{rect:?}");
            }
        }
        let oxide = cell
            .shapes
            .iter()
            .filter(|(layer, _)| *layer == kit.layers.thick_oxide)
            .count();
        assert_eq!(oxide, 1);
    }
}
