//! The engine's own checks on a drawn cell, over everything it holds (the engine's shapes, the
//! routes and the measured kit devices), before anything is written. A check that fails is a fault
//! of the engine, said as such: not a refusal of the parameters.
//!
//! Cuts: on Via1 and Via2 every cut is a square of the kit's via width and lies at least the
//! kit's via spacing from every other cut of its layer, whatever their nets (two overlapping cuts
//! read as one cut of the wrong size: `V2.a` in the kit's deck). The values are read by the kit's
//! rule names from its tech JSON (through the measured abstracts), as everywhere in the engine.

use crate::cell::Cell;
use crate::geom::{to_um, Rect};
use crate::kit::KitAbstracts;
use crate::shape::Shape;
use crate::tech::{V1, V2};

/// (layer, the kit's rule for its width, the kit's rule for its spacing, the kit deck's names of
/// the two)
const CUT_RULES: [(&str, &str, &str, &str, &str); 2] =
    [(V1, "V1_a", "V1_b", "V1.a", "V1.b"), (V2, "Vn_a", "Vn_b", "V2.a", "V2.b")];

fn at(r: &Rect) -> String {
    format!("({:.3}, {:.3}) um", to_um(r.cx()), to_um(r.cy()))
}

/// Every Via1 and Via2 cut of the cell its width square, and every two of one layer at least the
/// spacing apart.
pub fn cuts(kit: &KitAbstracts, cell: &Cell) -> Result<(), String> {
    for (layer, size_rule, space_rule, size_name, space_name) in CUT_RULES {
        let (size, space) = (kit.rule(size_rule)?, kit.rule(space_rule)?);
        let cuts: Vec<&Shape> = cell.shapes.iter().chain(cell.device_shapes.iter()).filter(|s| s.layer == layer).collect();
        for c in &cuts {
            if c.rect.w() != size || c.rect.h() != size {
                return Err(format!(
                    "check: the engine drew a {layer} cut of {} x {} um at {} (net {}): {size_name} ({size_rule}) is {} um square",
                    to_um(c.rect.w()), to_um(c.rect.h()), at(&c.rect), c.net.as_deref().unwrap_or("-"), to_um(size)
                ));
            }
        }
        for (i, a) in cuts.iter().enumerate() {
            for b in &cuts[i + 1..] {
                if a.rect == b.rect && a.net == b.net {
                    continue; // one cut, drawn twice
                }
                let d2 = a.rect.dist2(&b.rect);
                if d2 < (space as i128).pow(2) {
                    let d = if a.rect.overlaps(&b.rect) || a.rect == b.rect { "overlap".to_string() } else { format!("are {:.3} um apart", (d2 as f64).sqrt() / 1000.0) };
                    return Err(format!(
                        "check: the engine drew two {layer} cuts (nets {} and {}) at {} and {} that {d}: {space_name} ({space_rule}) \
                         asks at least {} um between cuts",
                        a.net.as_deref().unwrap_or("-"), b.net.as_deref().unwrap_or("-"), at(&a.rect), at(&b.rect), to_um(space)
                    ));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn kit() -> KitAbstracts {
        let rules: BTreeMap<String, f64> =
            [("V1_a", 0.19), ("V1_b", 0.22), ("Vn_a", 0.19), ("Vn_b", 0.22)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        KitAbstracts { kit: "t".into(), layers: BTreeMap::new(), rules, devices: vec![] }
    }

    fn cell(shapes: Vec<Shape>) -> Cell {
        Cell {
            name: "t".into(), width: 0, height: 0, axis: 0, shapes, labels: vec![], pins: vec![], instances: vec![],
            device_shapes: vec![], partners: vec![], self_symmetric: vec![], obs: vec![], lef_class: "BLOCK".into(), site: None,
        }
    }

    #[test]
    fn cuts_apart_pass_and_overlapping_or_near_cuts_fail() {
        let v = |x, net: &str| Shape::new(V2, Rect::centered(x, 0, 190, 190), Some(net));
        assert!(cuts(&kit(), &cell(vec![v(0, "a"), v(410, "a"), v(0, "a")])).is_ok());
        let e = cuts(&kit(), &cell(vec![v(0, "tail"), v(150, "tail")])).unwrap_err();
        assert!(e.contains("V2.b") && e.contains("overlap"), "{e}");
        let e = cuts(&kit(), &cell(vec![v(0, "a"), v(400, "b")])).unwrap_err();
        assert!(e.contains("0.210 um apart"), "{e}");
        let e = cuts(&kit(), &cell(vec![Shape::new(V1, Rect::new(0, 0, 190, 340), Some("a"))])).unwrap_err();
        assert!(e.contains("V1.a"), "{e}");
    }
}
