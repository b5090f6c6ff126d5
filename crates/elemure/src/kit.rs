//! The kit as the primitives draw it: rule values, layers and spacing

use crate::device::Rules;
use crate::place::Spacing;
use crate::tech::{Layers, Tech, TechError};

/// Everything a primitive needs from the kit, read once.
#[derive(Clone, Debug)]
pub struct Kit {
    pub tech: Tech,
    pub rules: Rules,
    pub layers: Layers,
    pub spacing: Spacing,
}

impl Kit {
    pub fn from_tech(tech: &Tech) -> Result<Kit, TechError> {
        let layers = Layers::from_tech(tech)?;
        Ok(Kit {
            tech: tech.clone(),
            rules: Rules::from_tech(tech)?,
            spacing: Spacing::from_tech(tech, &layers)?,
            layers,
        })
    }

    /// Load a kit from $PDK_ROOT.
    pub fn load(kit: &str) -> Result<Kit, TechError> {
        Kit::from_tech(&Tech::load(kit)?)
    }
}
