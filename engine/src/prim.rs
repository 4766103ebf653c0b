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
use crate::params::{fmt_len, parse_len_strict, plain, split_len, Decl, FingerRange, Kind, GRID_NM};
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
            .ok_or_else(|| format!("unknown primitive {} (there are: diff_pair, load_pair, tail, tap_strip)", crate::params::echo(s)))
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
            PrimKind::TapStrip => &[("sites", "4", "length in sites (even)")],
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
            Kind::Int { min: lo, max: hi, even: even_rule(spec, p) }
        } else {
            Kind::Length { min: parse_len_strict(&lo)?, max: parse_len_strict(&hi)? }
        };
        let finger = if kind.is_mos() && (*p == "w" || *p == "ng") {
            let (flo, fhi) = range(spec, kind, "finger_w")?;
            Some(FingerRange { of: format!("{prefix}w/{prefix}ng"), min: flo, max: fhi })
        } else {
            None
        };
        let default = defaults.get(*p).cloned().unwrap_or_else(|| def.to_string());
        v.push(Decl { name: format!("{prefix}{p}"), kind: k, default, doc: doc.to_string(), finger });
    }
    Ok(v)
}

/// Why a count must be even, if it must: a MOS's fingers (the device its own mirror image), a
/// tie strip's sites (spec `[template] site_count_even`: the template's width).
fn even_rule(spec: &Spec, p: &str) -> Option<String> {
    match p {
        "ng" => Some("the device is its own mirror image: S|G|D|...|G|S".into()),
        "sites" if spec.template.site_count_even => Some(
            "spec [template] site_count_even: a cell is an even count of sites wide, so that its mirror axis and \
             its pin stripes lie on the Metal2 tracks and copies abut on the site grid"
                .into(),
        ),
        _ => None,
    }
}

pub fn net_decls(kind: PrimKind) -> Vec<Decl> {
    kind.roles()
        .iter()
        .map(|(r, def, doc)| Decl { name: r.to_string(), kind: Kind::Net, default: def.to_string(), doc: doc.to_string(), finger: None })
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
    /// Check what one parameter alone cannot: the finger width on the grid and in range (the plan
    /// adds the nearest sizes that pass: `recipe::set_fit`).
    pub fn check(&self, spec: &Spec) -> Result<(), String> {
        if self.kind.is_mos() {
            let (w, ng) = (self.size["w"], self.size["ng"]);
            let (lo, hi) = range(spec, self.kind, "finger_w")?;
            let (lo, hi) = (parse_len_strict(&lo)?, parse_len_strict(&hi)?);
            let p = &self.prefix;
            if w % ng != 0 || (w / ng) % GRID_NM != 0 {
                return Err(format!(
                    "{p}w = {:?} with {p}ng = \"{ng}\": a finger would be {} um wide, off the {GRID_NM} nm grid \
                     (the kit would draw each finger narrower; with {ng} fingers w is a multiple of {} nm)",
                    fmt_len(w),
                    w as f64 / ng as f64 / 1000.0,
                    ng * GRID_NM
                ));
            }
            let f = w / ng;
            if f < lo || f > hi {
                return Err(format!(
                    "{p}w / {p}ng = {} um per finger ({p}w = {:?}, {p}ng = \"{ng}\") is outside the finger width range {}..{} um",
                    f as f64 / 1000.0,
                    fmt_len(w),
                    lo as f64 / 1000.0,
                    hi as f64 / 1000.0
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

    /// The nearest sizes of this instance that pass every check (`fit_sizes`), from its sizes as
    /// they stand; `room`: the widest finger its row holds, when narrower than the spec's range.
    pub fn fit(&self, spec: &Spec, room: Option<Nm>) -> Fit {
        let raw: BTreeMap<String, String> = self
            .kind
            .sizes()
            .iter()
            .map(|(p, _, _)| {
                let v = if *p == "ng" || *p == "sites" { self.size[*p].to_string() } else { fmt_len(self.size[*p]) };
                (p.to_string(), v)
            })
            .collect();
        fit_sizes(spec, self.kind, &self.prefix, &raw, room)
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

/// The nearest sizes that pass: the changes to make (parameter, canonical string; empty when the
/// sizes pass as they are), or why nothing in range passes, or None when a value cannot be read as
/// a number at all (its refusal says what is wrong with how it is written).
pub type Fit = Option<Result<Vec<(String, String)>, String>>;

/// A refusal with its fit: `... : take a = "x", b = "y"` (every parameter the fit changes, so that
/// the set with those values passes), or `...: nothing in range fits: <the limit>`.
pub fn with_fit(msg: String, fit: Fit) -> String {
    match fit {
        Some(Ok(ch)) if !ch.is_empty() => format!("{msg}: {}", take_text(&ch)),
        Some(Err(why)) => format!("{msg}: nothing in range fits: {why}"),
        _ => msg,
    }
}

/// `take a = "x", b = "y"`.
pub fn take_text(ch: &[(String, String)]) -> String {
    let parts: Vec<String> = ch.iter().map(|(k, v)| format!("{k} = {v:?}")).collect();
    format!("take {}", parts.join(", "))
}

/// A length as written, in picometres, on any grid and in any range (None: not a length).
fn read_pm(s: &str) -> Option<i128> {
    plain(s).ok()?;
    let (num, pm_per_unit) = split_len(s).ok()?;
    let (ip, fp) = num.split_once('.').unwrap_or((num, ""));
    if ip.is_empty() || num.matches('.').count() > 1 || (num.contains('.') && fp.is_empty()) {
        return None;
    }
    let mut ipv: i128 = 0;
    for c in ip.chars() {
        ipv = (ipv.saturating_mul(10) + c.to_digit(10)? as i128).min(1i128 << 80);
    }
    let mut pm = ipv.saturating_mul(pm_per_unit as i128);
    let mut scale = pm_per_unit as i128;
    for ch in fp.chars() {
        scale /= 10;
        if scale == 0 {
            break;
        }
        pm += ch.to_digit(10)? as i128 * scale;
    }
    Some(pm)
}

/// A count as written (None: not digits alone); a huge one saturates.
fn read_count(s: &str) -> Option<i64> {
    if s.is_empty() || !s.chars().all(|c| c.is_ascii_digit()) {
        return None;
    }
    Some(s.parse::<i64>().unwrap_or(i64::MAX / 4))
}

/// The length on the grid nearest `pm`, within [lo, hi] (nm).
fn nearest_len(pm: i128, lo: Nm, hi: Nm) -> Nm {
    let g = (GRID_NM * 1000) as i128;
    let k = (pm + g / 2 - 1).div_euclid(g); // halfway goes down
    ((k * GRID_NM as i128).clamp(lo as i128, hi as i128)) as Nm
}

/// The count nearest `k` within [lo, hi], even when `even` (halfway goes down).
fn nearest_count(k: i64, lo: i64, hi: i64, even: bool) -> Option<i64> {
    let c = k.clamp(lo, hi);
    if !even || c % 2 == 0 {
        return Some(c);
    }
    [c - 1, c + 1].into_iter().find(|x| *x >= lo && *x <= hi && x % 2 == 0)
}

/// A MOS's (w, ng) nearest the one asked (w in pm) that pass, nearest first, at most `n`: w in
/// [w_lo, w_hi] on the grid, ng even in [ng_lo, ng_hi], w / ng on the grid and in [f_lo, f_hi].
/// First with ng as asked (when it is itself allowed), w one of its two neighbours on the ng x grid
/// step; then by the least change of w, then of ng.
fn mos_candidates(w_pm: i128, ng: i64, (w_lo, w_hi): (Nm, Nm), (ng_lo, ng_hi): (i64, i64), (f_lo, f_hi): (Nm, Nm), n: usize) -> Vec<(Nm, i64)> {
    let ok = |w: Nm, k: i64| {
        k % 2 == 0 && k >= ng_lo && k <= ng_hi && w >= w_lo && w <= w_hi && w % k == 0 && (w / k) % GRID_NM == 0
            && w / k >= f_lo && w / k <= f_hi
    };
    let dist = |w: Nm| (w as i128 * 1000 - w_pm).abs();
    let mut out: Vec<(Nm, i64)> = Vec::new();
    if ng % 2 == 0 && ng >= ng_lo && ng <= ng_hi {
        let step = (ng * GRID_NM) as i128 * 1000;
        let below = w_pm.div_euclid(step) * step;
        let mut cands: Vec<Nm> = if below == w_pm { vec![below] } else { vec![below, below + step] }
            .into_iter()
            .map(|c| (c / 1000) as Nm)
            .filter(|&w| ok(w, ng))
            .collect();
        cands.sort_by_key(|&w| (dist(w), w));
        out.extend(cands.into_iter().map(|w| (w, ng)));
    }
    let mut rest: Vec<((i128, i64, Nm, i64), (Nm, i64))> = Vec::new();
    let mut w = (w_lo + GRID_NM - 1) / GRID_NM * GRID_NM;
    while w <= w_hi {
        let mut k = ng_lo + ng_lo.rem_euclid(2);
        while k <= ng_hi {
            if ok(w, k) && !out.contains(&(w, k)) {
                rest.push(((dist(w), (k - ng).abs(), w, k), (w, k)));
            }
            k += 2;
        }
        w += GRID_NM;
    }
    rest.sort();
    out.extend(rest.into_iter().map(|(_, v)| v));
    out.truncate(n);
    out
}

fn int_range(spec: &Spec, kind: PrimKind, p: &str) -> Result<(i64, i64), String> {
    let (lo, hi) = range(spec, kind, p)?;
    let bad = |v: &str| format!("spec: {}.{p} bound {v:?}", kind.name());
    Ok((lo.parse().map_err(|_| bad(&lo))?, hi.parse().map_err(|_| bad(&hi))?))
}

fn len_range(spec: &Spec, kind: PrimKind, p: &str) -> Result<(Nm, Nm), String> {
    let (lo, hi) = range(spec, kind, p)?;
    Ok((parse_len_strict(&lo)?, parse_len_strict(&hi)?))
}

/// The nearest sizes of one instance that pass every check the engine makes before building (the
/// spec's ranges, the grid, even counts, the finger width on the grid and in its range, and a row's
/// `room` for a finger when given): `raw` holds each size as written (unprefixed names); the
/// changes come back with the instance's prefix.
pub fn fit_sizes(spec: &Spec, kind: PrimKind, prefix: &str, raw: &BTreeMap<String, String>, room: Option<Nm>) -> Fit {
    fit_sizes_ranked(spec, kind, prefix, raw, room, 1).map(|r| r.map(|mut v| v.swap_remove(0)))
}

/// `fit_sizes`, the `n` nearest change sets, nearest first (alternatives differ in a MOS's w and
/// ng; the other sizes have one nearest value).
pub fn fit_sizes_ranked(
    spec: &Spec,
    kind: PrimKind,
    prefix: &str,
    raw: &BTreeMap<String, String>,
    room: Option<Nm>,
    n: usize,
) -> Option<Result<Vec<Vec<(String, String)>>, String>> {
    let p = prefix;
    let mut out: Vec<(String, String)> = Vec::new();
    let mut mos_alts: Vec<Vec<(String, String)>> = vec![vec![]];
    let get = |k: &str| raw.get(k).map(String::as_str).unwrap_or("");
    let spec_err = |e: String| Some(Err(e));
    for (name, _, _) in kind.sizes() {
        match *name {
            "w" if kind.is_mos() => {
                let w_pm = read_pm(get("w"))?;
                let ng = read_count(get("ng"))?;
                let (wr, ngr, fr) = match (len_range(spec, kind, "w"), int_range(spec, kind, "ng"), len_range(spec, kind, "finger_w")) {
                    (Ok(a), Ok(b), Ok(c)) => (a, b, c),
                    (Err(e), _, _) | (_, Err(e), _) | (_, _, Err(e)) => return spec_err(e),
                };
                let f_hi = room.map_or(fr.1, |r| r.min(fr.1));
                let cands = mos_candidates(w_pm, ng, wr, ngr, (fr.0, f_hi), n.max(1));
                if cands.is_empty() {
                    let why = if f_hi < fr.0 {
                        format!("the row holds fingers of at most {} um, below the finger width range's least {} um", f_hi as f64 / 1000.0, fr.0 as f64 / 1000.0)
                    } else {
                        format!(
                            "no {p}w in {}..{} splits into an even {p}ng in {}..{} fingers of {}..{} on the {GRID_NM} nm grid",
                            fmt_len(wr.0), fmt_len(wr.1), ngr.0, ngr.1, fmt_len(fr.0), fmt_len(f_hi)
                        )
                    };
                    return Some(Err(why));
                }
                mos_alts = cands
                    .into_iter()
                    .map(|(w, k)| {
                        let mut ch = Vec::new();
                        if w as i128 * 1000 != w_pm {
                            ch.push((format!("{p}w"), fmt_len(w)));
                        }
                        if k != ng {
                            ch.push((format!("{p}ng"), k.to_string()));
                        }
                        ch
                    })
                    .collect();
            }
            "ng" if kind.is_mos() => {} // with w
            "ng" | "sites" => {
                let k = read_count(get(name))?;
                let (lo, hi) = match int_range(spec, kind, name) {
                    Ok(r) => r,
                    Err(e) => return spec_err(e),
                };
                let even = even_rule(spec, name).is_some();
                match nearest_count(k, lo, hi, even) {
                    Some(c) if c != k => out.push((format!("{p}{name}"), c.to_string())),
                    Some(_) => {}
                    None => return Some(Err(format!("no {}count in {p}{name}'s range {lo}..{hi}", if even { "even " } else { "" }))),
                }
            }
            _ => {
                let pm = read_pm(get(name))?;
                let (lo, hi) = match len_range(spec, kind, name) {
                    Ok(r) => r,
                    Err(e) => return spec_err(e),
                };
                let v = nearest_len(pm, lo, hi);
                if v as i128 * 1000 != pm {
                    out.push((format!("{p}{name}"), fmt_len(v)));
                }
            }
        }
    }
    // each alternative: the MOS's (w, ng) change, then the other sizes' (parameter order kept)
    let order: Vec<String> = kind.sizes().iter().map(|(q, _, _)| format!("{p}{q}")).collect();
    Some(Ok(mos_alts
        .into_iter()
        .map(|mut ch| {
            ch.extend(out.iter().cloned());
            ch.sort_by_key(|(k, _)| order.iter().position(|o| o == k));
            ch
        })
        .collect()))
}
