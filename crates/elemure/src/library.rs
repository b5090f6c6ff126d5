//! The cells that `elemure build` writes

use crate::compose::FgMos;
use crate::device::DeviceError;
use crate::geom::Length;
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
