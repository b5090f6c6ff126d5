//! Composed primitives: capacitor arrays, mirrors, matched pairs, the floating-gate transistor and the guard ring

pub mod caparray;
mod fgmos;
pub mod mirror;
pub mod pair;
pub mod pattern;
mod ring;

pub use caparray::CapArray;
pub use fgmos::{FgMos, MAX_INPUTS, WEAK_INVERSION_GATE_FF_PER_UM2};
pub use mirror::CommonCentroidMirror;
pub use pair::MatchedPair;
pub use pattern::Pattern;
pub use ring::{GuardRing, RingKind};
