pub mod mos;
pub mod pnp;
pub mod receptor;
pub mod resistor;
