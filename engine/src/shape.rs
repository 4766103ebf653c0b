//! Shapes as the engine draws them: a kit layer name, a rectangle, and the net it belongs to.

use crate::geom::{Nm, Rect};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Shape {
    /// kit layer name, e.g. "Metal1.drawing"
    pub layer: String,
    pub rect: Rect,
    /// the net, where the shape is conducting and known; None for implants, boundary, ...
    pub net: Option<String>,
}

impl Shape {
    pub fn new(layer: &str, rect: Rect, net: Option<&str>) -> Shape {
        Shape { layer: layer.to_string(), rect, net: net.map(|s| s.to_string()) }
    }
    pub fn mirror_x(&self, axis: Nm) -> Shape {
        Shape { layer: self.layer.clone(), rect: self.rect.mirror_x(axis), net: self.net.clone() }
    }
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Label {
    pub layer: String,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}
