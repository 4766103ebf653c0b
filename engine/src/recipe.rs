//! A cell as data: `cells/<name>/recipe.toml` names primitive instances with their sizes and
//! nets, the order of the levels bottom to top, which nets are true/complement partners, which
//! are their own mirror image, and which nets are the cell's pins. The cell's PCell parameters
//! are the instances' sizes, `<instance>_<size>` (the recipe's values are the defaults).
//! A primitive drawn alone is a one-instance plan of the same kind.

use crate::params::{echo, fmt_len, parse_len_strict, resolve_at, Decl};
use crate::prim::{fit_sizes_ranked, net_decls, size_decls, take_text, with_fit, Fit, Inst, PrimKind};
use crate::spec::Spec;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RecipeFile {
    name: String,
    #[serde(default)]
    description: String,
    /// instance names, bottom to top
    levels: Vec<Vec<String>>,
    #[serde(default)]
    partners: Vec<[String; 2]>,
    #[serde(default)]
    symmetric: Vec<String>,
    #[serde(default)]
    pins: Vec<String>,
    inst: BTreeMap<String, InstFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct InstFile {
    prim: String,
    #[serde(default)]
    params: BTreeMap<String, String>,
    #[serde(default)]
    nets: BTreeMap<String, String>,
}

/// What the builder draws: instances by level, the routing order and the pins.
#[derive(Clone, Debug)]
pub struct Plan {
    pub name: String,
    pub description: String,
    pub insts: Vec<Inst>,
    /// indices into `insts`, bottom to top
    pub levels: Vec<Vec<usize>>,
    /// routed first (in this order), each its own mirror image
    pub symmetric: Vec<String>,
    /// then each left net routed and mirrored onto its right partner
    pub partners: Vec<(String, String)>,
    /// Metal2 pin stripes on the spec's tracks (recipe cells)
    pub pins: Vec<String>,
    /// a primitive alone: its nets labelled on their terminals instead of pin stripes
    pub alone: bool,
}

/// A recipe's declarations, parsed.
pub struct Recipe {
    file: RecipeFile,
}

impl Recipe {
    pub fn load(path: &Path) -> Result<Recipe, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read recipe {}: {e}", path.display()))?;
        let file: RecipeFile = toml::from_str(&text).map_err(|e| format!("recipe {}: {e}", path.display()))?;
        Ok(Recipe { file })
    }

    /// The cell's PCell parameters: each instance's sizes as `<instance>_<size>`, in level order.
    pub fn decls(&self, spec: &Spec) -> Result<Vec<Decl>, String> {
        let mut v = Vec::new();
        for name in self.order()? {
            let i = &self.file.inst[&name];
            let kind = PrimKind::from_name(&i.prim).map_err(|e| format!("instance {name}: {e}"))?;
            for k in i.params.keys() {
                if !kind.sizes().iter().any(|(p, _, _)| p == k) {
                    return Err(format!("recipe {}: instance {name}: {} has no size {k:?}", self.file.name, kind.name()));
                }
            }
            v.extend(size_decls(spec, kind, &format!("{name}_"), &i.params)?);
        }
        Ok(v)
    }

    fn order(&self) -> Result<Vec<String>, String> {
        let mut seen = Vec::new();
        for lv in &self.file.levels {
            for n in lv {
                if !self.file.inst.contains_key(n) {
                    return Err(format!("recipe {}: level names {n:?}, which is no instance", self.file.name));
                }
                if seen.contains(n) {
                    return Err(format!("recipe {}: {n:?} is in two levels", self.file.name));
                }
                seen.push(n.clone());
            }
        }
        for n in self.file.inst.keys() {
            if !seen.contains(n) {
                return Err(format!("recipe {}: instance {n:?} is in no level", self.file.name));
            }
        }
        Ok(seen)
    }

    /// The instances' (prefix, primitive), in level order.
    fn sized_insts(&self) -> Result<Vec<(String, PrimKind)>, String> {
        self.order()?
            .into_iter()
            .map(|n| Ok((format!("{n}_"), PrimKind::from_name(&self.file.inst[&n].prim)?)))
            .collect()
    }

    pub fn plan(&self, spec: &Spec, given: &BTreeMap<String, String>) -> Result<Plan, String> {
        let decls = self.decls(spec)?;
        let sized = self.sized_insts()?;
        let (_, nums) = resolve_at(&decls, given).map_err(|(at, e)| refused_with_fit(spec, &sized, &decls, given, at, e))?;
        let order = self.order()?;
        let mut insts = Vec::new();
        for name in &order {
            let i = &self.file.inst[name];
            let kind = PrimKind::from_name(&i.prim)?;
            for role in i.nets.keys() {
                if !kind.roles().iter().any(|(r, _, _)| r == role) {
                    return Err(format!("recipe {}: instance {name}: {} has no net {role:?}", self.file.name, kind.name()));
                }
            }
            let size = kind.sizes().iter().map(|(p, _, _)| (p.to_string(), nums[&format!("{name}_{p}")])).collect();
            let inst = Inst { name: name.clone(), kind, prefix: format!("{name}_"), size, nets: i.nets.clone() };
            inst.check(spec).map_err(|e| refused_with_fit(spec, &sized, &decls, given, Some(String::new()), e))?;
            insts.push(inst);
        }
        let idx = |n: &String| order.iter().position(|o| o == n).unwrap();
        let levels = self.file.levels.iter().map(|lv| lv.iter().map(idx).collect()).collect();
        Ok(Plan {
            name: self.file.name.clone(),
            description: self.file.description.clone(),
            insts,
            levels,
            symmetric: self.file.symmetric.clone(),
            partners: self.file.partners.iter().map(|[a, b]| (a.clone(), b.clone())).collect(),
            pins: self.file.pins.clone(),
            alone: false,
        })
    }
}

/// The nearest sizes of the whole set that pass every check made before building: each
/// instance's `fit_sizes` from its sizes as given (or their defaults), all changes together.
pub fn set_fit(spec: &Spec, sized: &[(String, PrimKind)], decls: &[Decl], given: &BTreeMap<String, String>) -> Fit {
    set_fit_ranked(spec, sized, decls, given, 1).map(|r| r.map(|mut v| v.swap_remove(0)))
}

/// `set_fit`, up to `n` change sets, nearest first: every instance at its nearest, then each
/// instance that must change in turn at its next nearest (the others at their nearest). A set that
/// passes every check made before building (every instance at its nearest unchanged) comes first,
/// as no change, then the other sizes of every instance, one instance changed at a time, in
/// `builder_order`: what to try when the builder cannot hold it.
pub fn set_fit_ranked(
    spec: &Spec,
    sized: &[(String, PrimKind)],
    decls: &[Decl],
    given: &BTreeMap<String, String>,
    n: usize,
) -> Option<Result<Vec<Vec<(String, String)>>, String>> {
    let mut per: Vec<Vec<Vec<(String, String)>>> = Vec::new();
    for (prefix, kind) in sized {
        let raw: BTreeMap<String, String> = kind
            .sizes()
            .iter()
            .filter_map(|(p, _, _)| {
                let name = format!("{prefix}{p}");
                let d = decls.iter().find(|d| d.name == name)?;
                Some((p.to_string(), given.get(&name).cloned().unwrap_or_else(|| d.default.clone())))
            })
            .collect();
        match fit_sizes_ranked(spec, *kind, prefix, &raw, None, n)? {
            Ok(alts) => per.push(alts),
            Err(e) => return Some(Err(e)),
        }
    }
    let join = |pick: &[usize]| -> Vec<(String, String)> { per.iter().zip(pick).flat_map(|(alts, &k)| alts[k].clone()).collect() };
    let mut out = vec![join(&vec![0; per.len()])];
    if out[0].is_empty() {
        let mut others: Vec<(f64, usize, Vec<(String, String)>)> = per
            .iter()
            .enumerate()
            .flat_map(|(i, alts)| alts.iter().skip(1).map(move |ch| (i, ch)))
            .map(|(i, ch)| (relative_change(decls, given, ch), i, ch.clone()))
            .collect();
        others.sort_by(|a, b| builder_order(&a.2, a.0, a.1).partial_cmp(&builder_order(&b.2, b.0, b.1)).unwrap());
        out.extend(others.into_iter().map(|(_, _, ch)| ch));
        out.truncate(n.max(1));
        return Some(Ok(out));
    }
    // alternatives only for the instances that must change: one that passes keeps its sizes
    for (i, alts) in per.iter().enumerate().filter(|(_, a)| !a[0].is_empty()) {
        for k in 1..alts.len() {
            if out.len() >= n {
                break;
            }
            let mut pick = vec![0; per.len()];
            pick[i] = k;
            out.push(join(&pick));
        }
    }
    out.truncate(n.max(1));
    Some(Ok(out))
}

/// The order in which other sizes of a set the builder cannot hold are offered: those with another
/// finger count first (what the template holds depends on the fingers: a width a few grid steps
/// away keeps every column where it was), then the least change (`relative_change`), then the
/// instance's level.
fn builder_order(ch: &[(String, String)], change: f64, inst: usize) -> (u8, f64, usize) {
    let fingers = ch.iter().any(|(k, _)| k == "ng" || k.ends_with("_ng"));
    (if fingers { 0 } else { 1 }, change, inst)
}

/// How far a change set moves a set: the sum over the sizes it changes of |new - old| / old, the
/// old value as given (or its default). A size that cannot be read counts 1.
pub fn relative_change(decls: &[Decl], given: &BTreeMap<String, String>, ch: &[(String, String)]) -> f64 {
    let num = |v: &str| -> Option<f64> { parse_len_strict(v).ok().map(|x| x as f64).or_else(|| v.parse::<f64>().ok()) };
    ch.iter()
        .map(|(k, v)| {
            let old = given.get(k).cloned().or_else(|| decls.iter().find(|d| &d.name == k).map(|d| d.default.clone()));
            match (old.as_deref().and_then(num), num(v)) {
                (Some(a), Some(b)) if a != 0.0 => (b - a).abs() / a.abs(),
                _ => 1.0,
            }
        })
        .sum()
}

/// A set the router cannot route on the template (`e`: the builder's `route: net <net>: ...`),
/// refused: the sizes of the instances with a terminal on that net (every instance when none has),
/// what the router met, and the nearest other sizes of those instances that pass every check made
/// before building (`take ...`, in `builder_order`; the PCell library builds the candidates of
/// `pitail fit` in turn and offers the first that builds).
pub fn route_refusal(spec: &Spec, plan: &Plan, e: &str) -> String {
    let why = e.strip_prefix("route: ").unwrap_or(e);
    let net = why.strip_prefix("net ").and_then(|r| r.split(':').next()).unwrap_or("");
    let on_net = |i: &&Inst| i.nets.values().any(|n| n == net) || (i.kind == PrimKind::Tail && net == spec.template.bias.net);
    let sized = |i: &&Inst| !i.kind.sizes().is_empty();
    let mut insts: Vec<&Inst> = plan.insts.iter().filter(sized).filter(on_net).collect();
    if insts.is_empty() {
        insts = plan.insts.iter().filter(sized).collect();
    }
    let value = |i: &Inst, p: &str| if p == "ng" || p == "sites" { i.size[p].to_string() } else { fmt_len(i.size[p]) };
    let mut decls = Vec::new();
    let mut given = BTreeMap::new();
    let mut sizes = Vec::new();
    let mut cands: Vec<(f64, usize, Vec<(String, String)>)> = Vec::new();
    for (k, i) in insts.iter().enumerate() {
        let raw: BTreeMap<String, String> = i.kind.sizes().iter().map(|(p, _, _)| (p.to_string(), value(i, p))).collect();
        for (p, v) in &raw {
            given.insert(format!("{}{p}", i.prefix), v.clone());
        }
        decls.extend(size_decls(spec, i.kind, &i.prefix, &BTreeMap::new()).unwrap_or_default());
        sizes.extend(i.kind.sizes().iter().map(|(p, _, _)| format!("{}{p} = {:?}", i.prefix, raw[*p])));
        if let Some(Ok(alts)) = fit_sizes_ranked(spec, i.kind, &i.prefix, &raw, None, 8) {
            cands.extend(alts.into_iter().filter(|ch| !ch.is_empty()).map(|ch| (0.0, k, ch)));
        }
    }
    for c in cands.iter_mut() {
        c.0 = relative_change(&decls, &given, &c.2);
    }
    cands.sort_by(|a, b| builder_order(&a.2, a.0, a.1).partial_cmp(&builder_order(&b.2, b.0, b.1)).unwrap());
    let msg = format!(
        "{}: the two-row template cannot hold this set: the router finds no way for net {net} between the terminals of {} ({why})",
        sizes.join(", "),
        insts.iter().map(|i| i.name.as_str()).collect::<Vec<_>>().join(" and ")
    );
    match cands.into_iter().next() {
        Some((_, _, ch)) => format!("{msg}: {}", take_text(&ch)),
        None => format!("{msg}: nothing in range fits: no other sizes of {} pass the checks made before building",
                        insts.iter().map(|i| i.name.as_str()).collect::<Vec<_>>().join(" or ")),
    }
}

/// The nearest change sets for a cell's given sizes (`set_fit_ranked`): a recipe's instances, or a
/// primitive alone.
pub fn fit_candidates(spec: &Spec, src: Result<&Recipe, PrimKind>, given: &BTreeMap<String, String>, n: usize) -> Result<Option<Result<Vec<Vec<(String, String)>>, String>>, String> {
    let (sized, decls) = match src {
        Ok(r) => (r.sized_insts()?, r.decls(spec)?),
        Err(k) => (vec![(String::new(), k)], prim_decls(spec, k)?),
    };
    Ok(set_fit_ranked(spec, &sized, &decls, given, n))
}

/// A refusal of a size (`at`: the parameter refused; Some("") a check of several) with the set's
/// fit; other refusals (nets, unknown keys) as they are.
fn refused_with_fit(
    spec: &Spec,
    sized: &[(String, PrimKind)],
    decls: &[Decl],
    given: &BTreeMap<String, String>,
    at: Option<String>,
    e: String,
) -> String {
    let is_size = match &at {
        None => false,
        Some(n) if n.is_empty() => true,
        Some(n) => sized.iter().any(|(pre, k)| k.sizes().iter().any(|(p, _, _)| format!("{pre}{p}") == *n)),
    };
    if is_size { with_fit(e, set_fit(spec, sized, decls, given)) } else { e }
}

/// The parameters of a primitive drawn alone: its sizes, then its nets.
pub fn prim_decls(spec: &Spec, kind: PrimKind) -> Result<Vec<Decl>, String> {
    let mut v = size_decls(spec, kind, "", &BTreeMap::new())?;
    v.extend(net_decls(kind));
    Ok(v)
}

/// A primitive alone on the template, its nets named by the caller.
pub fn prim_plan(spec: &Spec, kind: PrimKind, given: &BTreeMap<String, String>) -> Result<Plan, String> {
    let decls = prim_decls(spec, kind)?;
    let sized = vec![(String::new(), kind)];
    let (strs, nums) = resolve_at(&decls, given).map_err(|(at, e)| refused_with_fit(spec, &sized, &decls, given, at, e))?;
    let size = kind.sizes().iter().map(|(p, _, _)| (p.to_string(), nums[*p])).collect();
    let nets: BTreeMap<String, String> = kind.roles().iter().map(|(r, _, _)| (r.to_string(), strs[*r].clone())).collect();
    // nets of different roles must differ (but a load pair's b may be any supply)
    let mut seen: Vec<&String> = Vec::new();
    for (r, n) in &nets {
        if seen.contains(&n) {
            return Err(format!("net {r} = {}: each net of a {} is its own", echo(n), kind.name()));
        }
        for fixed in [&spec.template.bias.net, "VSS"] {
            if n == fixed && !(kind == PrimKind::LoadPair && r == "b") {
                return Err(format!("net {r} = {}: {n} is the template's own net", echo(n)));
            }
        }
        seen.push(n);
    }
    let inst = Inst { name: kind.name().to_string(), kind, prefix: String::new(), size, nets: nets.clone() };
    inst.check(spec).map_err(|e| refused_with_fit(spec, &sized, &decls, given, Some(String::new()), e))?;
    let (pairs, syms) = kind.symmetry();
    let level: Vec<Vec<usize>> = match kind {
        // a pair alone stands where a buffer has it: the top row
        PrimKind::DiffPair => vec![vec![], vec![0]],
        _ => vec![vec![0]],
    };
    Ok(Plan {
        name: kind.name().to_string(),
        description: String::new(),
        insts: vec![inst],
        levels: level,
        // a tail's gate reaches the bias rail: that net is routed first
        symmetric: (if kind == PrimKind::Tail { vec![spec.template.bias.net.clone()] } else { vec![] })
            .into_iter()
            .chain(syms.iter().map(|r| nets[*r].clone()))
            .collect(),
        partners: pairs.iter().map(|(a, b)| (nets[*a].clone(), nets[*b].clone())).collect(),
        pins: vec![],
        alone: true,
    })
}
