pub mod column;
pub mod edge_array;
pub mod floor_plan;
pub mod follower;
pub mod pixel;
pub mod ring_case;
pub mod tile;
