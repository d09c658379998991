pub mod column;
pub mod pixel;
pub mod ring_case;
