//! What the engine knows of the kit, all of it measured by the PCell library's `measure.py`
//! from the kit itself: layer numbers by the kit's layer names, rule values by the kit's rule
//! names (`M1_b`, `Cnt_f`, ...), and the geometry of each kit device PCell at the parameters
//! a cell asks for. A committed copy (`tests/fixtures/kit_abstracts.json`) lets the unit tests
//! run without the kit.

use crate::geom::Rect;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct KitAbstracts {
    pub kit: String,
    /// layer name (kit's, e.g. "Metal1.drawing") -> [layer, datatype]
    pub layers: BTreeMap<String, [i16; 2]>,
    /// rule name (kit's tech JSON, e.g. "M1_b") -> value in um
    pub rules: BTreeMap<String, f64>,
    pub devices: Vec<DeviceAbstract>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct DeviceAbstract {
    /// kit PCell name, e.g. "nmos"
    pub pcell: String,
    /// the PCell parameters as given (strings)
    pub params: BTreeMap<String, String>,
    /// every shape of the PCell, in its own coordinates (nm), by kit layer name
    pub shapes: Vec<AbstractShape>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct AbstractShape {
    pub layer: String,
    pub rect: Rect,
}

/// A device request: which kit PCell with which parameters the cell needs measured.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord)]
pub struct DeviceRequest {
    pub pcell: String,
    pub params: BTreeMap<String, String>,
}

impl KitAbstracts {
    pub fn load(path: &Path) -> Result<KitAbstracts, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read kit abstracts {}: {e}", path.display()))?;
        serde_json::from_str(&text).map_err(|e| format!("kit abstracts {}: {e}", path.display()))
    }

    /// A rule value in nm, by the kit's rule name.
    pub fn rule(&self, name: &str) -> Result<i64, String> {
        self.rules
            .get(name)
            .map(|v| (v * 1000.0).round() as i64)
            .ok_or_else(|| format!("rule {name} not in the kit abstracts (re-run measure.py)"))
    }

    pub fn layer(&self, name: &str) -> Result<[i16; 2], String> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| format!("layer {name} not in the kit abstracts"))
    }

    pub fn device(&self, req: &DeviceRequest) -> Result<&DeviceAbstract, String> {
        self.devices
            .iter()
            .find(|d| d.pcell == req.pcell && d.params == req.params)
            .ok_or_else(|| {
                format!(
                    "device {} {:?} was not measured: run the PCell library's measure step for it",
                    req.pcell, req.params
                )
            })
    }
}

impl DeviceAbstract {
    /// Shapes on one layer, sorted by (x0, y0).
    pub fn on(&self, layer: &str) -> Vec<Rect> {
        let mut v: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
        v.sort();
        v.dedup();
        v
    }
    pub fn bbox(&self, layer: &str) -> Option<Rect> {
        let v = self.on(layer);
        let mut it = v.into_iter();
        let first = it.next()?;
        Some(it.fold(first, |a, r| a.union(&r)))
    }
}
