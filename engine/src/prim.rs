//! Pitail's primitives: what a cell is assembled from. Each is a group of kit devices with its
//! own local wiring (straps, gate contacts) and its terminals on the routing grid; the builder
//! (`builder.rs`) places them on the template and the router joins their nets.
//!
//! | primitive   | kit devices                   | sizes        | nets (roles)                      |
//! |-------------|-------------------------------|--------------|-----------------------------------|
//! | `diff_pair` | two `nmos`, mirror images     | w, l, ng     | g1 g2 (gates), d1 d2 (drains), s  |
//! | `load_pair` | two `rppd`, mirror images     | w, l         | a1 a2 (signal ends), b (supply)   |
//! | `tail`      | one `nmos` on the axis        | w, l, ng     | d (drain); gate = bias, source VSS|
//! | `tap_strip` | the tie strip on a VSS line   | sites        | (VSS)                             |
//!
//! Ranges come from the spec (`[primitives.<name>]`); `w` of a MOS is its total width and
//! `w / ng` must lie on the manufacturing grid (the kit rounds each finger's width down to it).

use crate::geom::Nm;
use crate::kit::DeviceRequest;
use crate::params::{fmt_len, parse_len_strict, Decl, Kind, GRID_NM};
use crate::spec::Spec;
use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum PrimKind {
    DiffPair,
    LoadPair,
    Tail,
    TapStrip,
}

pub const ALL: [PrimKind; 4] = [PrimKind::DiffPair, PrimKind::LoadPair, PrimKind::Tail, PrimKind::TapStrip];

impl PrimKind {
    pub fn from_name(s: &str) -> Result<PrimKind, String> {
        ALL.iter()
            .copied()
            .find(|k| k.name() == s)
            .ok_or_else(|| format!("unknown primitive {s:?} (there are: diff_pair, load_pair, tail, tap_strip)"))
    }
    pub fn name(&self) -> &'static str {
        match self {
            PrimKind::DiffPair => "diff_pair",
            PrimKind::LoadPair => "load_pair",
            PrimKind::Tail => "tail",
            PrimKind::TapStrip => "tap_strip",
        }
    }
    /// Size parameters: (name, default, what it is).
    pub fn sizes(&self) -> &'static [(&'static str, &'static str, &'static str)] {
        match self {
            PrimKind::DiffPair => &[
                ("w", "4u", "gate width of each device, all fingers"),
                ("l", "0.13u", "gate length"),
                ("ng", "2", "fingers of each device (even)"),
            ],
            PrimKind::Tail => &[
                ("w", "4u", "gate width, all fingers"),
                ("l", "0.26u", "gate length"),
                ("ng", "2", "fingers (even)"),
            ],
            PrimKind::LoadPair => &[("w", "1u", "rppd width"), ("l", "5.32u", "rppd length")],
            PrimKind::TapStrip => &[("sites", "4", "length in sites")],
        }
    }
    /// Net roles: (role, default net, what it is).
    pub fn roles(&self) -> &'static [(&'static str, &'static str, &'static str)] {
        match self {
            PrimKind::DiffPair => &[
                ("g1", "inp", "gate of the left device"),
                ("g2", "inn", "gate of the right device"),
                ("d1", "outn", "drain of the left device"),
                ("d2", "outp", "drain of the right device"),
                ("s", "tail", "the sources of both"),
            ],
            PrimKind::LoadPair => &[
                ("a1", "outn", "signal end of the left resistor"),
                ("a2", "outp", "signal end of the right resistor"),
                ("b", "VDD", "the other ends, strapped to the VDD rail"),
            ],
            PrimKind::Tail => &[("d", "tail", "drain (gate on the bias rail, sources on VSS)")],
            PrimKind::TapStrip => &[],
        }
    }
    pub fn is_mos(&self) -> bool {
        matches!(self, PrimKind::DiffPair | PrimKind::Tail)
    }
    /// Partner roles (left, right) and self-symmetric roles, for a primitive drawn alone.
    pub fn symmetry(&self) -> (Vec<(&'static str, &'static str)>, Vec<&'static str>) {
        match self {
            PrimKind::DiffPair => (vec![("g1", "g2"), ("d1", "d2")], vec!["s"]),
            PrimKind::LoadPair => (vec![("a1", "a2")], vec![]),
            PrimKind::Tail => (vec![], vec!["d"]),
            PrimKind::TapStrip => (vec![], vec![]),
        }
    }
}

/// The range of one parameter from the spec.
fn range(spec: &Spec, kind: PrimKind, p: &str) -> Result<(String, String), String> {
    let r = spec
        .primitives
        .get(kind.name())
        .and_then(|t| t.get(p))
        .ok_or_else(|| format!("spec: no range for {}.{p} under [primitives]", kind.name()))?;
    Ok((r[0].clone(), r[1].clone()))
}

/// Declarations of a primitive's size parameters, named `<prefix><param>`, with defaults from
/// `defaults` (the recipe's values) or the primitive's own.
pub fn size_decls(spec: &Spec, kind: PrimKind, prefix: &str, defaults: &BTreeMap<String, String>) -> Result<Vec<Decl>, String> {
    let mut v = Vec::new();
    for (p, def, doc) in kind.sizes() {
        let (lo, hi) = range(spec, kind, p)?;
        let k = if *p == "ng" || *p == "sites" {
            let lo: i64 = lo.parse().map_err(|_| format!("spec: {}.{p} least {lo:?}", kind.name()))?;
            let hi: i64 = hi.parse().map_err(|_| format!("spec: {}.{p} greatest {hi:?}", kind.name()))?;
            Kind::Int { min: lo, max: hi, even: *p == "ng" }
        } else {
            Kind::Length { min: parse_len_strict(&lo)?, max: parse_len_strict(&hi)? }
        };
        let default = defaults.get(*p).cloned().unwrap_or_else(|| def.to_string());
        v.push(Decl { name: format!("{prefix}{p}"), kind: k, default, doc: doc.to_string() });
    }
    Ok(v)
}

pub fn net_decls(kind: PrimKind) -> Vec<Decl> {
    kind.roles()
        .iter()
        .map(|(r, def, doc)| Decl { name: r.to_string(), kind: Kind::Net, default: def.to_string(), doc: doc.to_string() })
        .collect()
}

/// One placed primitive of a cell, its sizes checked.
#[derive(Clone, Debug)]
pub struct Inst {
    /// instance name in the recipe (the device names derive from it)
    pub name: String,
    pub kind: PrimKind,
    /// how the cell names this instance's parameters (`pair_` in a recipe, empty alone)
    pub prefix: String,
    /// size parameter -> nm (lengths) or count
    pub size: BTreeMap<String, i64>,
    /// role -> net
    pub nets: BTreeMap<String, String>,
}

impl Inst {
    /// Check what one parameter alone cannot: the finger width on the grid and in range.
    pub fn check(&self, spec: &Spec) -> Result<(), String> {
        if self.kind.is_mos() {
            let (w, ng) = (self.size["w"], self.size["ng"]);
            let (lo, hi) = range(spec, self.kind, "finger_w")?;
            let (lo, hi) = (parse_len_strict(&lo)?, parse_len_strict(&hi)?);
            let p = &self.prefix;
            if w % ng != 0 || (w / ng) % GRID_NM != 0 {
                let step = ng * GRID_NM;
                let below = w / step * step;
                return Err(format!(
                    "{p}w = {:?} with {p}ng = \"{ng}\": a finger would be {} um wide, off the {GRID_NM} nm grid \
                     (the kit would draw each finger narrower); with {ng} fingers take w a multiple of {} nm, e.g. {:?} or {:?}",
                    fmt_len(w), w as f64 / ng as f64 / 1000.0, step, fmt_len(below), fmt_len(below + step)
                ));
            }
            let f = w / ng;
            if f < lo || f > hi {
                let ng_fit = self.fitting_ng(spec, lo, hi)?;
                let hint = if ng_fit.is_empty() {
                    "no even finger count fits".to_string()
                } else {
                    format!("with {p}w = {:?} take {p}ng in {:?}", fmt_len(w), ng_fit)
                };
                return Err(format!(
                    "{p}w / {p}ng = {} um per finger is outside the finger width range {}..{} um: {hint}",
                    f as f64 / 1000.0, lo as f64 / 1000.0, hi as f64 / 1000.0
                ));
            }
        }
        for (role, _, _) in self.kind.roles() {
            if !self.nets.contains_key(*role) {
                return Err(format!("instance {}: net {role} not given", self.name));
            }
        }
        Ok(())
    }

    /// The even finger counts in the spec's range that split this instance's `w` into fingers
    /// on the grid no narrower than `lo` and no wider than `hi`.
    pub fn fitting_ng(&self, spec: &Spec, lo: Nm, hi: Nm) -> Result<Vec<i64>, String> {
        let (ng_lo, ng_hi) = range(spec, self.kind, "ng")?;
        let bad = |v: &str| format!("spec: {}.ng bound {v:?}", self.kind.name());
        let ng_lo: i64 = ng_lo.parse().map_err(|_| bad(&ng_lo))?;
        let ng_hi: i64 = ng_hi.parse().map_err(|_| bad(&ng_hi))?;
        let w = self.size["w"];
        Ok((ng_lo..=ng_hi)
            .filter(|k| k % 2 == 0 && w % k == 0 && (w / k) % GRID_NM == 0 && w / k >= lo && w / k <= hi)
            .collect())
    }

    /// The kit device this instance needs measured (parameters in canonical strings).
    pub fn request(&self) -> Option<DeviceRequest> {
        let s = |k: &str| fmt_len(self.size[k]);
        let (pcell, kv): (&str, Vec<(&str, String)>) = match self.kind {
            PrimKind::DiffPair | PrimKind::Tail => (
                "nmos",
                vec![("w", s("w")), ("l", s("l")), ("ng", self.size["ng"].to_string())],
            ),
            PrimKind::LoadPair => ("rppd", vec![("w", s("w")), ("l", s("l"))]),
            PrimKind::TapStrip => return None,
        };
        Some(DeviceRequest { pcell: pcell.to_string(), params: kv.into_iter().map(|(k, v)| (k.to_string(), v)).collect() })
    }

    pub fn len(&self, k: &str) -> Nm {
        self.size[k]
    }
    pub fn net(&self, role: &str) -> &str {
        self.nets.get(role).map(String::as_str).unwrap_or("?")
    }
}
