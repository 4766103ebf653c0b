//! A generated cell: what the engine hands to the GDS and LEF writers and to the PCell library.

use crate::geom::{Nm, Rect};
use crate::shape::{Label, Shape};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// A kit device the PCell library instantiates where the engine placed it.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Instance {
    pub name: String,
    pub library: String,
    pub pcell: String,
    pub params: BTreeMap<String, String>,
    /// placement of the device's origin, nm
    pub x: Nm,
    pub y: Nm,
    /// mirrored about its own y axis (x -> -x) before the move
    pub mirror: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Pin {
    pub name: String,
    /// "INPUT", "OUTPUT", "INOUT"
    pub direction: String,
    /// "SIGNAL", "ANALOG", "POWER", "GROUND"
    pub use_: String,
    /// kit layer name of the metal, e.g. "Metal2.drawing"
    pub layer: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, Serialize, Deserialize, Default)]
pub struct Cell {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    /// x of the mirror axis
    pub axis: Nm,
    /// what the engine draws (straps, gate contacts, routes, rails, pin metal, boundary)
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// the kit devices' shapes where they were placed (for LEF OBS and the checks)
    pub device_shapes: Vec<Shape>,
    /// true/complement net pairs, (left, right)
    pub partners: Vec<(String, String)>,
    /// nets that are their own mirror image
    pub self_symmetric: Vec<String>,
    /// LEF OBS by kit layer name (empty: every metal shape that is not a pin)
    #[serde(default)]
    pub obs: Vec<Shape>,
    /// LEF CLASS ("CORE" or "BLOCK") and SITE (CORE only)
    #[serde(default)]
    pub lef_class: String,
    #[serde(default)]
    pub site: Option<String>,
}

impl Cell {
    /// Every conducting shape of one net, engine-drawn and device.
    pub fn net_shapes(&self, net: &str) -> Vec<Shape> {
        let mut v: Vec<Shape> = self
            .shapes
            .iter()
            .chain(self.device_shapes.iter())
            .filter(|s| s.net.as_deref() == Some(net))
            .cloned()
            .collect();
        v.sort();
        v.dedup();
        v
    }
}
