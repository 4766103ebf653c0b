//! The CML buffer from its recipe, the spec and the committed kit measurement (no kit needed).

use pitail::builder;
use pitail::cell::Cell;
use pitail::geom::Rect;
use pitail::kit::KitAbstracts;
use pitail::params::parse_overrides;
use pitail::recipe::{Plan, Recipe};
use pitail::spec::Spec;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn inputs() -> (Spec, KitAbstracts, Recipe) {
    let r = root();
    (
        Spec::load(&r.join("spec/pitail.toml")).unwrap(),
        KitAbstracts::load(&r.join("tests/fixtures/kit_abstracts.json")).unwrap(),
        Recipe::load(&r.join("cells/cml_buf_x1/recipe.toml")).unwrap(),
    )
}

fn plan_with(over: &str) -> Result<Plan, String> {
    let (s, _, r) = inputs();
    r.plan(&s, &parse_overrides(over)?)
}

fn build_with(over: &str) -> Result<Cell, String> {
    let (s, k, _) = inputs();
    builder::build(&s, &k, &plan_with(over)?)
}

fn build() -> Cell {
    build_with("").unwrap()
}

fn mirrored(cell: &Cell, net: &str) -> Vec<(String, Rect)> {
    let mut v: Vec<(String, Rect)> = cell.net_shapes(net).iter().map(|s| (s.layer.clone(), s.rect.mirror_x(cell.axis))).collect();
    v.sort();
    v.dedup();
    v
}

fn plain(cell: &Cell, net: &str) -> Vec<(String, Rect)> {
    let mut v: Vec<(String, Rect)> = cell.net_shapes(net).iter().map(|s| (s.layer.clone(), s.rect)).collect();
    v.sort();
    v.dedup();
    v
}

#[test]
fn true_and_complement_are_mirror_images() {
    let c = build();
    assert_eq!(c.partners, vec![("inp".to_string(), "inn".to_string()), ("outn".to_string(), "outp".to_string())]);
    for (a, b) in &c.partners {
        let ma = mirrored(&c, a);
        assert!(ma.len() > 5, "net {a} has too few shapes to mean anything");
        assert_eq!(ma, plain(&c, b), "{b} is not the mirror image of {a}");
    }
    for n in &c.self_symmetric {
        assert_eq!(mirrored(&c, n), plain(&c, n), "{n} is not its own mirror image");
    }
    // and the check can fail: a mirrored net is not its partner when shifted one track
    let mut shifted = plain(&c, "inn");
    shifted.iter_mut().for_each(|(_, r)| *r = r.translate(480, 0));
    assert_ne!(mirrored(&c, "inp"), shifted);
}

#[test]
fn same_input_same_bytes() {
    let (_, k, _) = inputs();
    let a = build();
    let b = build();
    let dir = std::env::temp_dir().join(format!("pitail_det_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    pitail::gds::write(&[&a], &k, "a", &dir.join("a.gds")).unwrap();
    pitail::gds::write(&[&b], &k, "a", &dir.join("b.gds")).unwrap();
    let ga = std::fs::read(dir.join("a.gds")).unwrap();
    let gb = std::fs::read(dir.join("b.gds")).unwrap();
    assert!(!ga.is_empty());
    assert_eq!(ga, gb, "GDS differs between two runs");
    assert_eq!(pitail::lef::to_string(&a).unwrap(), pitail::lef::to_string(&b).unwrap());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn lef_matches_golden() {
    let c = build();
    let lef = pitail::lef::to_string(&c).unwrap();
    let golden = root().join("engine/tests/golden/cml_buf_x1.lef");
    if std::env::var("PITAIL_BLESS").is_ok() {
        std::fs::write(&golden, &lef).unwrap();
    }
    let want = std::fs::read_to_string(&golden).expect("golden LEF missing (PITAIL_BLESS=1 cargo test writes it)");
    assert_eq!(lef, want, "LEF differs from the golden file");
    assert!(!lef.lines().any(|l| l.trim_start().starts_with("MACRO") && l.trim_end().ends_with(';')),
        "MACRO line with ';' (OpenROAD rejects it)");
}

#[test]
fn every_shape_on_the_manufacturing_grid_and_inside() {
    let c = build();
    for s in c.shapes.iter().chain(c.device_shapes.iter()) {
        let r = s.rect;
        for v in [r.x0, r.y0, r.x1, r.y1] {
            assert_eq!(v % 5, 0, "{} {:?} off the 5 nm grid", s.layer, r);
        }
    }
    for s in &c.shapes {
        if s.layer.starts_with("Metal1") && (s.net.as_deref() == Some("VDD") || s.net.as_deref() == Some("VSS")) {
            continue; // rails straddle the boundary
        }
        if s.layer == "pSD.drawing" && (s.rect.cy() == 0 || s.rect.cy() == c.height) {
            continue; // the tie strips' pSD runs past the ends, as the kit's cells draw theirs
        }
        assert!(s.rect.x0 >= 0 && s.rect.x1 <= c.width, "{} {:?} outside the cell", s.layer, s.rect);
    }
    assert_eq!(c.width % 480, 0);
    assert_eq!((c.width / 480) % 2, 0, "even number of sites");
    assert_eq!(c.axis % 480, 0, "the axis on a tech LEF Metal2 track");
    for p in &c.pins {
        if p.layer == "Metal2.drawing" {
            assert_eq!(p.rect.cx() % 480, 0, "pin {} off the tech LEF Metal2 tracks", p.name);
        }
    }
}

#[test]
fn rails_follow_the_kit_rows() {
    let c = build();
    assert_eq!(c.height, 7560);
    let rail = |net: &str| -> Vec<i64> {
        let mut v: Vec<i64> = c.pins.iter().filter(|p| p.name == net).map(|p| p.rect.cy()).collect();
        v.sort();
        v
    };
    assert_eq!(rail("VSS"), vec![0, 7560]);
    assert_eq!(rail("VDD"), vec![3780]);
    for p in c.pins.iter().filter(|p| p.name == "VSS" || p.name == "VDD") {
        assert_eq!((p.rect.x0, p.rect.x1, p.rect.h()), (0, c.width, 440));
    }
    // a tie contact on each VSS line at each site centre, none on the VDD line
    for y in [0, 3780, 7560] {
        let n = c.shapes.iter().filter(|s| s.layer == "Cont.drawing" && s.rect.cy() == y).count() as i64;
        assert_eq!(n, if y == 3780 { 0 } else { c.width / 480 }, "contacts on y={y}");
    }
}

#[test]
fn obs_covers_the_cell_but_the_pins() {
    let c = build();
    for l in ["Metal1.drawing", "Metal2.drawing", "Metal3.drawing"] {
        let obs: Vec<Rect> = c.obs.iter().filter(|s| s.layer == l).map(|s| s.rect).collect();
        assert!(!obs.is_empty(), "no OBS on {l}");
        for p in c.pins.iter().filter(|p| p.layer == l) {
            assert!(!obs.iter().any(|o| o.overlaps(&p.rect)), "OBS over pin {}", p.name);
        }
        // every other metal of the cell lies under OBS, but for its part on or next to a pin
        let cellbox = Rect::new(0, 0, c.width, c.height);
        for s in c.shapes.iter().chain(c.device_shapes.iter()).filter(|s| s.layer == l) {
            let Some(inside) = pitail::route::clip(&s.rect, &cellbox) else { continue };
            let mut cover: Vec<Rect> = obs.iter().filter_map(|o| pitail::route::clip(&inside, o)).collect();
            cover.extend(c.pins.iter().filter(|p| p.layer == l).filter_map(|p| pitail::route::clip(&inside, &p.rect.grow(280))));
            assert_eq!(pitail::route::union_area(&cover), inside.area(), "{l} {:?} of net {:?} not under OBS", s.rect, s.net);
        }
    }
    // a Metal3 window over each pin stripe on each access track
    let m3: Vec<Rect> = c.obs.iter().filter(|s| s.layer == "Metal3.drawing").map(|s| s.rect).collect();
    for p in c.pins.iter().filter(|p| p.layer == "Metal2.drawing") {
        for y in [1680, 2100, 2520, 2940, 3360] {
            assert!(!m3.iter().any(|o| o.contains(p.rect.cx(), y)), "no window over {} at y={y}", p.name);
        }
    }
}

#[test]
fn every_net_is_connected() {
    let c = build();
    for net in ["inp", "inn", "outp", "outn", "tail", "vbias", "VDD"] {
        assert_eq!(components(&c, net), 1, "net {net} is not one piece");
    }
    // VSS: one piece per VSS line, joined by the tie strips through the substrate (and in a block
    // by the rows' rails)
    assert_eq!(components(&c, "VSS"), 2);
}

/// Conducting pieces of a net: shapes joined where they touch on one layer or meet through a via.
fn components(c: &Cell, net: &str) -> usize {
    let sh = c.net_shapes(net);
    let layer_of = |l: &str| -> Option<usize> {
        ["Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing"].iter().position(|x| *x == l)
    };
    let v: Vec<(usize, Rect)> = sh.iter().filter_map(|s| layer_of(&s.layer).map(|l| (l, s.rect))).collect();
    let n = v.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut Vec<usize>, x: usize) -> usize { if p[x] != x { let r = find(p, p[x]); p[x] = r; } p[x] }
    for a in 0..n {
        for b in a + 1..n {
            let (la, lb) = (v[a].0, v[b].0);
            let joined = if la == lb { v[a].1.touches(&v[b].1) } else { la.abs_diff(lb) == 1 && v[a].1.overlaps(&v[b].1) };
            if joined {
                let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                parent[ra] = rb;
            }
        }
    }
    (0..n).filter(|&k| find(&mut parent, k) == k).count()
}

#[test]
fn bad_parameters_are_refused_with_a_reason() {
    let refused = |over: &str, words: &[&str]| {
        let e = build_with(over).unwrap_err();
        for w in words {
            assert!(e.contains(w), "{over:?}: {e:?} does not say {w:?}");
        }
    };
    refused("pair_ng = \"3\"\n", &["pair_ng", "even"]);
    refused("pair_w = \"-4u\"\n", &["pair_w"]);
    refused("load_l = \"4x\"\n", &["load_l", "unit"]);
    refused("load_w = \"1000u\"\n", &["load_w", "greatest", "10u"]);
    refused("pair_w = \"4.0004u\"\n", &["pair_w", "grid", "\"4u\""]);
    refused("pair_w = \"0.000004\"\n", &["pair_w", "unit"]);
    refused("pair_w = 4\n", &["pair_w", "strings"]);
    refused("pair_x = \"4u\"\n", &["unknown parameter", "pair_x"]);
    refused("cell = \"x\"\n", &["unknown parameter"]);
    // a finger off the grid: 4.005 um in two fingers is 2.0025 um each
    refused("pair_w = \"4.005u\"\n", &["pair_w", "pair_ng", "finger", "grid"]);
    // (what does not fit the template, with what would: tests/prims.rs)
    // a size that was never measured is named, not guessed
    refused("pair_w = \"4.4u\"\n", &["was not measured"]);
}

#[test]
fn recipe_sizes_reach_the_kit_in_canonical_strings() {
    let p = plan_with("pair_w = \"4000n\"\npair_l = \"130n\"\n").unwrap();
    let req: Vec<BTreeMap<String, String>> = p.insts.iter().filter_map(|i| i.request()).map(|r| r.params).collect();
    assert!(req.iter().any(|m| m["w"] == "4u" && m["l"] == "0.13u" && m["ng"] == "2"));
}

#[test]
fn chain_drives_each_stage_straight() {
    let (s, k, _) = inputs();
    let cell = build();
    let chain = pitail::chain::build(&s, &k, &cell, 2, "c").unwrap();
    let inst_pin = |c: &Cell, net: &str| -> Vec<Rect> {
        c.device_shapes.iter().filter(|s| s.net.as_deref() == Some(net) && s.layer == "Metal2.pin").map(|s| s.rect).collect()
    };
    // stage 1's outp (n1p) reaches stage 2's inp stripe, its outn (n1n) stage 2's inn
    let x_inp2 = cell.width + cell.pins.iter().find(|p| p.name == "inp").unwrap().rect.cx();
    let x_inn2 = cell.width + cell.pins.iter().find(|p| p.name == "inn").unwrap().rect.cx();
    assert!(inst_pin(&chain, "n1p").iter().any(|r| r.cx() == x_inp2));
    assert!(inst_pin(&chain, "n1n").iter().any(|r| r.cx() == x_inn2));
    assert!(!inst_pin(&chain, "n1p").iter().any(|r| r.cx() == x_inn2));
    assert!(pitail::chain::build(&s, &k, &cell, 1, "c").is_err());
}
