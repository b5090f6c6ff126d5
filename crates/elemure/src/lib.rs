//! Elemure: typed IHP SG13G2 primitives with SPICE, GDS and LEF views

pub mod cell;
pub mod compose;
pub mod device;
pub mod emit;
pub mod geom;
pub mod kit;
pub mod library;
pub mod lint;
pub mod netlist;
pub mod place;
pub mod tech;
