//! The parts of `spec/pitail.toml` the engine reads. The spec is the one source of the
//! template's numbers; nothing here restates them.

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
pub struct Spec {
    pub kit: Kit,
    pub template: Template,
    /// primitive -> parameter -> [least, greatest], as PCell strings
    pub primitives: BTreeMap<String, BTreeMap<String, [String; 2]>>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Kit {
    pub name: String,
    pub device_library: String,
    pub nmos: String,
    pub resistor: String,
    pub dbu: f64,
    pub grid: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Template {
    pub version: i64,
    pub site: f64,
    pub site_name: String,
    pub site_count_even: bool,
    pub row: f64,
    pub rows: i64,
    pub height: f64,
    pub lef_class: String,
    pub x_pitch: f64,
    pub x_offset: f64,
    pub y_pitch: f64,
    pub y_offset: f64,
    pub cell_margin: f64,
    pub rails: Rails,
    pub bias: Bias,
    pub pins: Pins,
    pub obs: Obs,
    pub ties: Ties,
    pub kit_reach: KitReach,
    pub implants: Implants,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Rails {
    pub layer: String,
    pub width: f64,
    pub vss_y: Vec<f64>,
    pub vdd_y: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Bias {
    pub layer: String,
    pub net: String,
    pub track: i64,
    pub width: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Pins {
    pub layer: String,
    pub width: f64,
    pub track_lo: i64,
    pub track_hi: i64,
    pub inp: i64,
    pub inn: i64,
    pub outn: i64,
    pub outp: i64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Obs {
    pub layers: Vec<String>,
    pub access_tracks: Vec<i64>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Ties {
    pub lines: String,
}

/// How far kit standard cells draw past their outline, by kit layer name (um).
#[derive(Debug, Clone, Deserialize)]
pub struct KitReach {
    pub side: BTreeMap<String, f64>,
    pub line: BTreeMap<String, f64>,
}

impl KitReach {
    pub fn side_nm(&self, layer: &str) -> i64 {
        self.side.get(layer).map(|v| (v * 1000.0).round() as i64).unwrap_or(i64::MIN / 4)
    }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Implants {
    pub nwell: String,
}

impl Spec {
    pub fn load(path: &Path) -> Result<Spec, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read spec {}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| format!("spec {}: {e}", path.display()))
    }
}
