//! The primitives alone and the buffer recipe beyond its defaults, from the committed kit
//! measurements (tests/fixtures/kit_abstracts.json and kit_abstracts_more.json; no kit needed).

use pitail::builder;
use pitail::cell::Cell;
use pitail::kit::KitAbstracts;
use pitail::params::parse_overrides;
use pitail::prim::{PrimKind, ALL};
use pitail::recipe::{prim_decls, prim_plan, Recipe};
use pitail::spec::Spec;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn spec() -> Spec {
    Spec::load(&root().join("spec/pitail.toml")).unwrap()
}

fn kit() -> KitAbstracts {
    let mut k = KitAbstracts::load(&root().join("tests/fixtures/kit_abstracts.json")).unwrap();
    let more = KitAbstracts::load(&root().join("tests/fixtures/kit_abstracts_more.json")).unwrap();
    k.devices.extend(more.devices);
    k
}

fn prim(kind: PrimKind, over: &str) -> Result<Cell, String> {
    let s = spec();
    let plan = prim_plan(&s, kind, &parse_overrides(over)?)?;
    builder::build(&s, &kit(), &plan)
}

fn buf(over: &str) -> Result<Cell, String> {
    let s = spec();
    let r = Recipe::load(&root().join("cells/cml_buf_x1/recipe.toml")).unwrap();
    let plan = r.plan(&s, &parse_overrides(over)?)?;
    builder::build(&s, &kit(), &plan)
}

/// A net's conducting shapes (pin markers of a primitive alone sit on one terminal only).
fn conducting(c: &Cell, net: &str) -> Vec<pitail::shape::Shape> {
    c.net_shapes(net).into_iter().filter(|s| !s.layer.ends_with(".pin")).collect()
}

fn mirrored(c: &Cell, net: &str) -> Vec<(String, pitail::geom::Rect)> {
    let mut v: Vec<_> = conducting(c, net).iter().map(|s| (s.layer.clone(), s.rect.mirror_x(c.axis))).collect();
    v.sort();
    v.dedup();
    v
}

fn plain(c: &Cell, net: &str) -> Vec<(String, pitail::geom::Rect)> {
    let mut v: Vec<_> = conducting(c, net).iter().map(|s| (s.layer.clone(), s.rect)).collect();
    v.sort();
    v.dedup();
    v
}

fn check_symmetry(c: &Cell) {
    for (a, b) in &c.partners {
        assert_eq!(mirrored(c, a), plain(c, b), "{}: {b} is not the mirror image of {a}", c.name);
    }
    for n in &c.self_symmetric {
        assert_eq!(mirrored(c, n), plain(c, n), "{}: {n} is not its own mirror image", c.name);
    }
    for s in c.shapes.iter().chain(c.device_shapes.iter()) {
        for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
            assert_eq!(v % 5, 0, "{}: {} {:?} off the grid", c.name, s.layer, s.rect);
        }
    }
    assert_eq!(c.height, 7560);
    assert_eq!(c.width % 480, 0);
}

#[test]
fn every_primitive_alone_at_its_defaults() {
    for kind in ALL {
        let c = prim(kind, "").unwrap_or_else(|e| panic!("{}: {e}", kind.name()));
        check_symmetry(&c);
        assert_eq!(c.name, kind.name());
        let devices: Vec<&str> = c.instances.iter().map(|i| i.pcell.as_str()).collect();
        let want: &[&str] = match kind {
            PrimKind::DiffPair => &["nmos", "nmos"],
            PrimKind::LoadPair => &["rppd", "rppd"],
            PrimKind::Tail => &["nmos"],
            PrimKind::TapStrip => &[],
        };
        assert_eq!(devices, want, "{}", kind.name());
        // each net of the primitive is labelled on its terminal (what LVS names the ports by)
        for d in prim_decls(&spec(), kind).unwrap().iter().filter(|d| d.kind == pitail::params::Kind::Net) {
            if d.default == "VDD" {
                continue;
            }
            assert!(c.labels.iter().any(|l| l.text == d.default), "{}: no label {}", kind.name(), d.default);
        }
    }
    assert_eq!(prim(PrimKind::TapStrip, "sites = \"6\"\n").unwrap().width, 6 * 480);
}

#[test]
fn nets_named_by_the_caller() {
    let c = prim(PrimKind::DiffPair, "g1 = \"dp\"\ng2 = \"dn\"\nd1 = \"qn\"\nd2 = \"qp\"\ns = \"t\"\n").unwrap();
    assert_eq!(c.partners, vec![("dp".to_string(), "dn".to_string()), ("qn".to_string(), "qp".to_string())]);
    check_symmetry(&c);
    let e = prim(PrimKind::DiffPair, "g1 = \"x\"\ng2 = \"x\"\n").unwrap_err();
    assert!(e.contains("its own"), "{e}");
    let e = prim(PrimKind::DiffPair, "s = \"VSS\"\n").unwrap_err();
    assert!(e.contains("template"), "{e}");
    let e = prim(PrimKind::DiffPair, "g1 = \"1x\"\n").unwrap_err();
    assert!(e.contains("g1"), "{e}");
}

#[test]
fn more_fingers_build_and_stay_symmetric() {
    for over in [
        "pair_w = \"8u\"\npair_ng = \"4\"\n",
        "pair_w = \"12u\"\npair_ng = \"6\"\n",
        "tail_w = \"8u\"\ntail_ng = \"4\"\n",
        "tail_w = \"12u\"\ntail_ng = \"6\"\n",
        "pair_w = \"12u\"\npair_ng = \"6\"\ntail_w = \"12u\"\ntail_ng = \"6\"\nload_w = \"2u\"\n",
        "load_w = \"0.5u\"\nload_l = \"4u\"\n",
    ] {
        let c = buf(over).unwrap_or_else(|e| panic!("{over:?}: {e}"));
        check_symmetry(&c);
        // no pin stripe passes over a device's Activ
        let act: Vec<_> = c.device_shapes.iter().filter(|s| s.layer == "Activ.drawing").map(|s| s.rect).collect();
        for p in c.pins.iter().filter(|p| p.layer == "Metal2.drawing") {
            assert!(!act.iter().any(|a| a.x0 < p.rect.x1 && p.rect.x0 < a.x1 && a.y0 < p.rect.y1 && p.rect.y0 < a.y1),
                "{over:?}: pin {} over a device", p.name);
            assert_eq!(p.rect.cx() % 480, 0, "pin {} off the tracks", p.name);
        }
    }
    for (kind, over) in [(PrimKind::DiffPair, "w = \"8u\"\nng = \"4\"\n"), (PrimKind::Tail, "w = \"8u\"\nng = \"4\"\nl = \"0.26u\"\n"),
                         (PrimKind::LoadPair, "w = \"0.5u\"\nl = \"4u\"\n")] {
        check_symmetry(&prim(kind, over).unwrap_or_else(|e| panic!("{over:?}: {e}")));
    }
}

#[test]
fn what_does_not_fit_is_refused_with_what_would() {
    let e = buf("pair_w = \"10u\"\npair_ng = \"4\"\n").unwrap_err();
    assert!(e.contains("pair_w") && e.contains("0.6..2.2 um") && e.ends_with(": take pair_ng = \"8\""), "{e}");
    // the nearest width on the finger grid may need more fingers too: both are named
    let e = buf("pair_w = \"17.305u\"\npair_ng = \"4\"\n").unwrap_err();
    assert!(e.ends_with(": take pair_w = \"17.3u\", pair_ng = \"10\""), "{e}");
    let e = buf("load_l = \"12u\"\n").unwrap_err();
    assert!(e.contains("load_l") && e.contains("greatest value \"5.34u\""), "{e}");
    let e = prim(PrimKind::TapStrip, "sites = \"1\"\n").unwrap_err();
    assert!(e.contains("sites") && e.contains("2..64") && e.ends_with("take sites = \"2\""), "{e}");
    // an odd count of sites: the template is an even count wide
    let e = prim(PrimKind::TapStrip, "sites = \"7\"\n").unwrap_err();
    assert!(e.contains("even") && e.contains("site_count_even") && e.contains("6 and 8") && e.ends_with("take sites = \"6\""), "{e}");
    let e = prim(PrimKind::Tail, "w = \"4u\"\nng = \"8\"\n").unwrap_err();
    assert!(e.contains("finger") && e.contains("0.5"), "{e}");
}

/// The spec's finger-width range lies within what each MOS level's row holds (the tail in the
/// bottom row, a pair in the top row), so a set that passes the ranges never fails the row's fit
/// and a suggested set builds.
#[test]
fn the_finger_range_fits_each_row() {
    let s = spec();
    let (tail, pair) = builder::finger_room(&s, &kit()).unwrap();
    for kind in ["diff_pair", "tail"] {
        let hi = pitail::params::parse_len_strict(&s.primitives[kind]["finger_w"][1]).unwrap();
        let room = if kind == "tail" { tail } else { pair };
        assert!(hi <= room, "{kind}: finger_w up to {hi} nm, the row holds {room} nm");
    }
}

/// Where no set in range fits, the refusal says so and names the limit: a row that held fingers
/// narrower than the finger-width range's least.
#[test]
fn where_nothing_fits_the_refusal_names_the_limit() {
    let s = spec();
    let plan = prim_plan(&s, PrimKind::DiffPair, &parse_overrides("").unwrap()).unwrap();
    let e = pitail::prim::with_fit("w = \"4u\" does not fit".into(), plan.insts[0].fit(&s, Some(500)));
    assert!(e.contains(": nothing in range fits: the row holds fingers of at most 0.5 um, below the finger width range's least 0.6 um"), "{e}");
    // within the room, the nearest set: 1.2 um fingers need 4 of them (the w as it is)
    let e = pitail::prim::with_fit("x".into(), plan.insts[0].fit(&s, Some(1200)));
    assert!(e.ends_with(": take ng = \"4\""), "{e}");
}

/// Every stated limit, on each side: the value at the limit passes, one step past it is refused
/// with the parameter named (lengths: one grid step, 5 nm; ng: 2; sites: 1).
#[test]
fn one_step_past_each_limit_is_refused() {
    use pitail::params::{fmt_len, parse_len_strict, Kind};
    let s = spec();
    let mut decls: Vec<pitail::params::Decl> = Vec::new();
    for kind in ALL {
        decls.extend(prim_decls(&s, kind).unwrap());
    }
    decls.extend(Recipe::load(&root().join("cells/cml_buf_x1/recipe.toml")).unwrap().decls(&s).unwrap());
    let mut n = 0;
    for d in &decls {
        let (at, past): (Vec<String>, Vec<String>) = match &d.kind {
            Kind::Length { min, max } => (vec![fmt_len(*min), fmt_len(*max)], vec![fmt_len(min - 5), fmt_len(max + 5)]),
            Kind::Int { min, max, even } => {
                let step = if even.is_some() { 2 } else { 1 };
                (vec![min.to_string(), max.to_string()], vec![(min - step).to_string(), (max + step).to_string()])
            }
            Kind::Net => continue,
        };
        for v in at {
            assert!(d.check(&v).is_ok(), "{} = {v:?} at its limit refused", d.name);
        }
        for v in past {
            let e = d.check(&v).unwrap_err();
            assert!(e.contains(&d.name), "{} = {v:?}: {e}", d.name);
            n += 1;
        }
    }
    assert!(n >= 34, "too few limits checked: {n}"); // 9 primitive sizes and 8 of cml_buf_x1, each side
    // the finger width, both sides (4 fingers: w = 4 x finger)
    let (lo, hi) = {
        let r = &s.primitives["diff_pair"]["finger_w"];
        (parse_len_strict(&r[0]).unwrap(), parse_len_strict(&r[1]).unwrap())
    };
    for kind in [PrimKind::DiffPair, PrimKind::Tail] {
        for (f, ok) in [(lo, true), (hi, true), (lo - 5, false), (hi + 5, false)] {
            let over = format!("w = \"{}\"\nng = \"4\"\n", fmt_len(4 * f));
            let r = prim_plan(&s, kind, &parse_overrides(&over).unwrap());
            match (ok, r) {
                (true, Err(e)) => panic!("{}: finger {f} nm at its limit refused: {e}", kind.name()),
                (false, Ok(_)) => panic!("{}: finger {f} nm past its limit accepted", kind.name()),
                (false, Err(e)) => assert!(e.contains("finger") && e.contains(": take ng = "), "{e}"),
                _ => {}
            }
        }
    }
}

/// Every recipe in cells/ builds from the committed measurements, its true/complement nets are
/// mirror images, and its LEF is the committed view (views/<cell>.lef): the drives x1, x2, x4.
#[test]
fn every_recipe_builds_mirrored_and_equals_its_view() {
    let s = spec();
    let mut seen = Vec::new();
    for e in std::fs::read_dir(root().join("cells")).unwrap() {
        let dir = e.unwrap().path();
        let recipe = dir.join("recipe.toml");
        if !recipe.exists() {
            continue;
        }
        let r = Recipe::load(&recipe).unwrap();
        let c = builder::build(&s, &kit(), &r.plan(&s, &parse_overrides("").unwrap()).unwrap())
            .unwrap_or_else(|e| panic!("{}: {e}", recipe.display()));
        check_symmetry(&c);
        assert!(c.partners.iter().all(|(a, _)| !plain(&c, a).is_empty()), "{}: a partner net has no shapes", c.name);
        let view = std::fs::read_to_string(root().join("views").join(format!("{}.lef", c.name)))
            .unwrap_or_else(|_| panic!("views/{}.lef missing", c.name));
        assert_eq!(pitail::lef::to_string(&c).unwrap(), view, "{}: LEF differs from views/{}.lef", c.name, c.name);
        seen.push(c.name.clone());
    }
    seen.sort();
    for want in ["cml_buf_x1", "cml_buf_x2", "cml_buf_x4"] {
        assert!(seen.iter().any(|n| n == want), "no recipe {want} (found {seen:?})");
    }
}

/// Conducting pieces of a net: shapes joined where they touch on one layer or meet through a via.
fn pieces(c: &Cell, net: &str) -> usize {
    let order = ["Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing"];
    let v: Vec<(usize, pitail::geom::Rect)> =
        conducting(c, net).iter().filter_map(|s| order.iter().position(|x| *x == s.layer).map(|l| (l, s.rect))).collect();
    let mut parent: Vec<usize> = (0..v.len()).collect();
    fn find(p: &mut Vec<usize>, x: usize) -> usize {
        if p[x] != x {
            let r = find(p, p[x]);
            p[x] = r;
        }
        p[x]
    }
    for a in 0..v.len() {
        for b in a + 1..v.len() {
            let (la, lb) = (v[a].0, v[b].0);
            if if la == lb { v[a].1.touches(&v[b].1) } else { la.abs_diff(lb) == 1 && v[a].1.overlaps(&v[b].1) } {
                let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                parent[ra] = rb;
            }
        }
    }
    (0..v.len()).filter(|&k| find(&mut parent, k) == k).count()
}

/// Pairs of many narrow fingers (short source/drain columns fenced in by their neighbours on
/// Metal1: 6u in 10), with columns close to the axis (8.4u in 14) and one whose tail cuts came
/// out overlapping (12u in 10): each routes, every net in one piece, mirror images kept, no two
/// cuts of a via layer nearer than its spacing (the engine's own cut check runs in every build).
#[test]
fn narrow_finger_pairs_route() {
    let k = kit();
    let sp = (k.rules["Vn_b"] * 1000.0).round() as i64;
    for (w, ng) in [("6u", 10), ("8.4u", 14), ("12u", 10)] {
        let over = format!("pair_w = \"{w}\"\npair_ng = \"{ng}\"\n");
        let c = buf(&over).unwrap_or_else(|e| panic!("{over:?}: {e}"));
        check_symmetry(&c);
        for net in ["inp", "inn", "outp", "outn", "tail", "vbias", "VDD"] {
            assert_eq!(pieces(&c, net), 1, "{over:?}: net {net} is not one piece");
        }
        for via in ["Via1.drawing", "Via2.drawing"] {
            let cuts: Vec<_> = c.shapes.iter().filter(|s| s.layer == via).map(|s| s.rect).collect();
            for (i, a) in cuts.iter().enumerate() {
                for b in &cuts[i + 1..] {
                    assert!(a == b || a.dist2(b) >= (sp as i128).pow(2), "{over:?}: {via} cuts {a:?} {b:?}");
                }
            }
        }
    }
}

/// A set the router cannot route is refused naming the sizes of the instances on the net that
/// found no path, and ends with the nearest other sizes that pass every check made before building
/// (a finger count first: what the builder holds depends on the fingers).
#[test]
fn a_set_the_router_cannot_route_is_refused_with_other_sizes() {
    let s = spec();
    let r = Recipe::load(&root().join("cells/cml_buf_x1/recipe.toml")).unwrap();
    let plan = r.plan(&s, &parse_overrides("pair_w = \"6u\"\npair_ng = \"10\"\n").unwrap()).unwrap();
    let e = pitail::recipe::route_refusal(&s, &plan, "route: net tail: no legal path to 6 more terminal group(s)");
    assert!(e.starts_with("tail_w = \"4u\", tail_l = \"0.26u\", tail_ng = \"2\", pair_w = \"6u\", pair_l = \"0.13u\", pair_ng = \"10\":"), "{e}");
    assert!(e.contains("net tail") && e.contains("no legal path"), "{e}");
    assert!(e.ends_with(": take pair_ng = \"8\""), "{e}");
    // the outputs: the pair and the loads; only the pair has other finger counts
    let e = pitail::recipe::route_refusal(&s, &plan, "route: net outn: no legal path to 1 more terminal group(s)");
    assert!(e.starts_with("pair_w = \"6u\", pair_l = \"0.13u\", pair_ng = \"10\", load_w = \"1u\", load_l = \"5.32u\":"), "{e}");
    assert!(e.ends_with(": take pair_ng = \"8\""), "{e}");
}
