//! Pitail engine: places symbolic CML device primitives on the spec's grid, routes them with its
//! own grid router (true/complement routes mirror images of each other), and writes GDS (`gds21`)
//! and LEF (`lef21`). The kit devices themselves are instantiated by the KLayout PCell library
//! from the placement this engine writes; their geometry reaches the engine only as measured
//! abstracts.
//!
//! Modules follow the data: spec and kit facts -> tech (rule-derived dimensions) -> params and
//! primitives -> recipe (a cell as data) -> builder (the template, placement) -> route -> gds / lef.

pub mod builder;
pub mod cell;
pub mod check;
pub mod chain;
pub mod gds;
pub mod geom;
pub mod kit;
pub mod lef;
pub mod params;
pub mod prim;
pub mod recipe;
pub mod route;
pub mod shape;
pub mod spec;
pub mod tech;
