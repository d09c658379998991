pub mod diff_pair;
pub mod guard_ring;
pub mod ladder;
pub mod mirror;
pub mod tiled;
