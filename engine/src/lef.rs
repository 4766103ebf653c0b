//! LEF through `lef21`: SIZE, pins on their tracks, OBS over every other metal.
//!
//! `lef21` writes `MACRO name ;`, which the LEF reference does not have and OpenROAD's parser
//! rejects (the whole file is then dropped); the line is written without the `;`.

use crate::cell::Cell;
use crate::geom::{Nm, Rect};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};
use std::collections::BTreeMap;

fn dec(x: Nm) -> LefDecimal {
    LefDecimal::new(x, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn lef_layer(kit_layer: &str) -> String {
    kit_layer.split('.').next().unwrap_or(kit_layer).to_string()
}

fn geoms(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: lef_layer(layer),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

pub fn to_string(cell: &Cell) -> Result<String, String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    let mut mac = LefMacro::new(cell.name.clone());
    mac.class = Some(match cell.lef_class.as_str() {
        "CORE" => LefMacroClass::Core { tp: None },
        _ => LefMacroClass::Block { tp: None },
    });
    mac.foreign = Some(lef21::LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(dec(0), dec(0))), orient: Default::default() });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(cell.width), dec(cell.height)));
    mac.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    mac.site = cell.site.clone();
    // one PIN per name, in the order the pins first appear; a name's shapes in one PORT
    let mut order: Vec<&str> = Vec::new();
    for p in &cell.pins {
        if !order.contains(&p.name.as_str()) {
            order.push(&p.name);
        }
    }
    for name in order {
        let group: Vec<_> = cell.pins.iter().filter(|p| p.name == name).collect();
        let p = group[0];
        let use_ = match p.use_.as_str() {
            "POWER" => LefPinUse::Power,
            "GROUND" => LefPinUse::Ground,
            "ANALOG" => LefPinUse::Analog,
            _ => LefPinUse::Signal,
        };
        let direction = match p.direction.as_str() {
            "INPUT" => LefPinDirection::Input,
            "OUTPUT" => LefPinDirection::Output { tristate: false },
            _ => LefPinDirection::Inout,
        };
        let shape = if matches!(use_, LefPinUse::Power | LefPinUse::Ground) { Some(LefPinShape::Abutment) } else { None };
        let mut by_layer: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for q in &group {
            by_layer.entry(q.layer.clone()).or_default().push(q.rect);
        }
        let mut pin = LefPin::default();
        pin.name = p.name.clone();
        pin.direction = Some(direction);
        pin.use_ = Some(use_);
        pin.shape = shape;
        pin.ports = vec![LefPort { class: None, layers: by_layer.iter().map(|(l, rs)| geoms(l, rs)).collect() }];
        mac.pins.push(pin);
    }
    let mut obs: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    if !cell.obs.is_empty() {
        // the cell's own OBS: every metal it uses, the pins' surroundings left open
        for s in &cell.obs {
            obs.entry(s.layer.clone()).or_default().push(s.rect);
        }
    } else {
        // every metal shape (engine-drawn and device) that is not a pin's own shape
        let pin_rects: Vec<(String, Rect)> = cell.pins.iter().map(|p| (p.layer.clone(), p.rect)).collect();
        for s in cell.shapes.iter().chain(cell.device_shapes.iter()) {
            let metal = matches!(s.layer.as_str(), "Metal1.drawing" | "Metal2.drawing" | "Metal3.drawing");
            if !metal || pin_rects.iter().any(|(l, r)| *l == s.layer && *r == s.rect) {
                continue;
            }
            obs.entry(s.layer.clone()).or_default().push(s.rect);
        }
    }
    for (layer, mut rects) in obs {
        rects.sort();
        rects.dedup();
        mac.obs.push(geoms(&layer, &rects));
    }
    lib.macros.push(mac);
    let text = lib.to_string().map_err(|e| format!("lef21: {e:?}"))?;
    Ok(fix_macro_line(&text))
}

/// `MACRO name ;` -> `MACRO name` (see the module note).
pub fn fix_macro_line(text: &str) -> String {
    text.lines()
        .map(|l| {
            let t = l.trim_end();
            if t.trim_start().starts_with("MACRO ") && t.ends_with(';') {
                t.trim_end_matches(';').trim_end().to_string()
            } else {
                t.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}
