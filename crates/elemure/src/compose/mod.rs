//! Composed primitives: the floating-gate transistor and the guard ring

mod fgmos;
mod ring;

pub use fgmos::{FgMos, MAX_INPUTS, WEAK_INVERSION_GATE_FF_PER_UM2};
pub use ring::{GuardRing, RingKind};
