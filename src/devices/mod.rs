pub mod mos;
pub mod pnp;
pub mod resistor;
