//! The CML buffer on template v2: an NMOS differential pair on a tail source, rppd loads.
//!
//! The cell is two kit rows tall: VSS rails on both edges (y = 0 and y = H), the VDD rail on the
//! middle row line, as the kit's rows alternate. About the mirror axis x = W / 2:
//! * substrate ties on each VSS line, drawn as the kit's cells draw them (Activ and pSD strips
//!   centred on the line, contacts on it at the site centres), so the bulk is VSS;
//! * bottom row: the tail device centred on the axis, its gate contact below it on the bias
//!   track (a via stack onto the Metal3 bias rail), its drain column on the axis, its source
//!   columns strapped straight down to the VSS rail;
//! * top row: the pair, left device (gate inp, drain outn) and its mirror (inn, outp), drains on
//!   tracks, sources reached by the router (the tail net crosses the VDD rail on Metal2 on the
//!   axis), gate fingers joined by a poly bar above with one contact over the drain column;
//! * the rppd loads in the outer columns, crossing the VDD rail under it (poly, no metal): the
//!   bottom pad strapped up to the VDD rail, the top pad the output.
//! Every vertical position follows from the kit's rules (no number here is a rule value) and is
//! snapped to the horizontal track grid where the router must reach it. Left and right, every
//! layer keeps a rule's distance from what a kit neighbour draws past its own edge
//! (spec template.kit_reach), so the cell abuts kit cells in their rows.

use crate::cell::{Cell, Instance, Pin};
use crate::geom::{snap_down, snap_up, um, Nm, Rect};
use crate::kit::{parse_int, parse_len, DeviceAbstract, DeviceRequest, KitAbstracts};
use crate::route::{route_shapes, Router, Sym};
use crate::shape::{Label, Shape};
use crate::spec::Spec;
use crate::tech::{Tech, M1, M2, M3};
use serde::Deserialize;

/// The PCell parameters (strings, as KLayout PCells take them).
#[derive(Clone, Debug, Deserialize)]
pub struct Params {
    pub cell: String,
    pub pair_w: String,
    pub pair_l: String,
    pub pair_ng: String,
    pub tail_w: String,
    pub tail_l: String,
    pub tail_ng: String,
    pub load_w: String,
    pub load_l: String,
}

/// Planted faults, for the gates' own tests.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fault {
    None,
    /// the tail net is left unrouted: pair sources float from the tail drain
    CutTail,
    /// the bias rail one track above where the spec puts it
    BiasOffTrack,
    /// the template v1 rails: VDD on the top edge (joined to the middle VDD rail), no tie there
    OldRails,
}

impl Params {
    pub fn load(path: &std::path::Path) -> Result<Params, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let p: Params = toml::from_str(&text).map_err(|e| format!("params {}: {e}", path.display()))?;
        p.validate()?;
        Ok(p)
    }

    pub fn validate(&self) -> Result<(), String> {
        let pos = |name: &str, v: &str, min: Nm| -> Result<Nm, String> {
            let x = parse_len(v).map_err(|e| format!("{name}: {e}"))?;
            if x < min {
                return Err(format!("{name} = {v:?} is below the least this template takes ({} um)", min as f64 / 1000.0));
            }
            if x % 5 != 0 {
                return Err(format!("{name} = {v:?} is off the 5 nm grid"));
            }
            Ok(x)
        };
        pos("pair_w", &self.pair_w, 300)?;
        pos("pair_l", &self.pair_l, 130)?;
        pos("tail_w", &self.tail_w, 300)?;
        pos("tail_l", &self.tail_l, 130)?;
        pos("load_w", &self.load_w, 500)?;
        pos("load_l", &self.load_l, 500)?;
        for (n, v) in [("pair_ng", &self.pair_ng), ("tail_ng", &self.tail_ng)] {
            let k = parse_int(v).map_err(|e| format!("{n}: {e}"))?;
            if k != 2 {
                return Err(format!("{n} = {v:?}: this template takes ng = 2 (S|G|D|G|S, drain on the centre column)"));
            }
        }
        if self.cell.is_empty() || !self.cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("cell name {:?}: letters, digits and _ only", self.cell));
        }
        Ok(())
    }

    /// The kit devices this cell needs measured.
    pub fn device_requests(&self, _spec: &Spec) -> Vec<DeviceRequest> {
        let m = |pcell: &str, kv: &[(&str, &str)]| DeviceRequest {
            pcell: pcell.to_string(),
            params: kv.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
        };
        let mut v = vec![
            m("nmos", &[("w", &self.pair_w), ("l", &self.pair_l), ("ng", &self.pair_ng)]),
            m("nmos", &[("w", &self.tail_w), ("l", &self.tail_l), ("ng", &self.tail_ng)]),
            m("rppd", &[("w", &self.load_w), ("l", &self.load_l)]),
        ];
        v.sort();
        v.dedup();
        v
    }
}

/// A kit MOS seen through its measured shapes.
struct Mos<'a> {
    abs: &'a DeviceAbstract,
    activ: Rect,
    fingers: Vec<Rect>,
    cols: Vec<Rect>,
}

impl<'a> Mos<'a> {
    fn new(abs: &'a DeviceAbstract) -> Result<Mos<'a>, String> {
        let activ = abs.bbox("Activ.drawing").ok_or("nmos: no Activ")?;
        let fingers = abs.on("GatPoly.drawing");
        let mut cols = merge_columns(abs.on("Metal1.drawing"));
        cols.sort_by_key(|r| r.x0);
        if fingers.len() != 2 || cols.len() != 3 {
            return Err(format!(
                "nmos {:?}: expected 2 gate fingers and 3 S/D columns, measured {} and {}",
                abs.params, fingers.len(), cols.len()
            ));
        }
        Ok(Mos { abs, activ, fingers, cols })
    }
    fn d(&self) -> Rect { self.cols[1] }
    fn s(&self) -> [Rect; 2] { [self.cols[0], self.cols[2]] }
    fn dcx(&self) -> Nm { self.d().cx() }
}

/// A Metal1 tab from a device column that holds no vertical track (x relative to the axis, so
/// tracks are multiples of `pitch`) to the nearest track on the side of `inner`, at height `y`.
fn access_tab(col: &Rect, inner: &Rect, pitch: Nm, w: Nm, ext: Nm, space: Nm, y: Nm) -> Result<Option<Rect>, String> {
    let first = (col.x0 + pitch - 1).div_euclid(pitch) * pitch;
    if first <= col.x1 {
        return Ok(None); // a track runs through the column
    }
    let toward_right = inner.cx() > col.cx();
    let x = if toward_right { first } else { col.x0.div_euclid(pitch) * pitch };
    let tab = if toward_right {
        Rect::new(col.x0, y - w / 2, x + ext, y - w / 2 + w)
    } else {
        Rect::new(x - ext, y - w / 2, col.x1, y - w / 2 + w)
    };
    let gap = if toward_right { inner.x0 - tab.x1 } else { tab.x0 - inner.x1 };
    if gap < space {
        return Err(format!("no room for an access tab from the column at {:?}", col));
    }
    Ok(Some(tab))
}

fn merge_columns(rects: Vec<Rect>) -> Vec<Rect> {
    let mut out: Vec<Rect> = Vec::new();
    for r in rects {
        if let Some(o) = out.iter_mut().find(|o| o.touches(&r) && o.x0 == r.x0) {
            *o = o.union(&r);
        } else {
            out.push(r);
        }
    }
    out
}

/// `outer` minus the union of `holes`, as disjoint rectangles (rows of maximal runs).
pub fn rect_minus(outer: &Rect, holes: &[Rect]) -> Vec<Rect> {
    let hs: Vec<Rect> = holes.iter().filter(|h| h.overlaps(outer)).copied().collect();
    let mut xs = vec![outer.x0, outer.x1];
    let mut ys = vec![outer.y0, outer.y1];
    for h in &hs {
        for x in [h.x0, h.x1] {
            if x > outer.x0 && x < outer.x1 { xs.push(x); }
        }
        for y in [h.y0, h.y1] {
            if y > outer.y0 && y < outer.y1 { ys.push(y); }
        }
    }
    xs.sort(); xs.dedup(); ys.sort(); ys.dedup();
    // free cells, merged along x in each row, then equal runs merged along y
    let mut runs: Vec<Rect> = Vec::new();
    for yi in 0..ys.len() - 1 {
        let (y0, y1) = (ys[yi], ys[yi + 1]);
        let mut xi = 0;
        while xi < xs.len() - 1 {
            let free = |k: usize| {
                let c = Rect::new(xs[k], y0, xs[k + 1], y1);
                !hs.iter().any(|h| h.overlaps(&c))
            };
            if !free(xi) { xi += 1; continue; }
            let x0 = xs[xi];
            while xi < xs.len() - 1 && free(xi) { xi += 1; }
            runs.push(Rect::new(x0, y0, xs[xi], y1));
        }
    }
    let mut merged: Vec<Rect> = Vec::new();
    for r in runs {
        if let Some(m) = merged.iter_mut().find(|m| m.x0 == r.x0 && m.x1 == r.x1 && m.y1 == r.y0) {
            m.y1 = r.y1;
        } else {
            merged.push(r);
        }
    }
    merged.sort();
    merged
}

/// Builder state: everything in coordinates relative to the axis (x = 0), shifted at the end.
struct Draw {
    shapes: Vec<Shape>,
    device_shapes: Vec<Shape>,
    instances: Vec<Instance>,
}

impl Draw {
    fn add(&mut self, layer: &str, r: Rect, net: Option<&str>) {
        self.shapes.push(Shape::new(layer, r, net));
    }
    /// Place a kit device; `nets` names the net of each of its Metal1 shapes by predicate.
    fn place(&mut self, name: &str, lib: &str, abs: &DeviceAbstract, x: Nm, y: Nm, mirror: bool,
             net_of_m1: &dyn Fn(&Rect) -> Option<String>) {
        for s in &abs.shapes {
            let r = if mirror { s.rect.mirror_x(0) } else { s.rect };
            let placed = r.translate(x, y);
            let net = if s.layer == M1 { net_of_m1(&s.rect) } else { None };
            self.device_shapes.push(Shape { layer: s.layer.clone(), rect: placed, net });
        }
        self.instances.push(Instance {
            name: name.into(), library: lib.into(), pcell: abs.pcell.clone(), params: abs.params.clone(),
            x, y, mirror,
        });
    }
}

/// How far inside the left/right boundary a shape on `layer` must stay: a rule's distance from
/// what a kit neighbour draws past its own edge (spec template.kit_reach.side), never less than
/// the spec's cell margin for metal.
fn side_margin(spec: &Spec, t: &Tech, layer: &str) -> Nm {
    let reach = |l: &str| spec.template.kit_reach.side_nm(l);
    let base = layer.split('.').next().unwrap_or(layer);
    let m = match base {
        // N+ Activ: NWell of a kit neighbour (NW.d), its pSD (pSD.d)
        "Activ" => (reach("NWell") + t.nw_d).max(reach("pSD") + t.psd_d),
        // pSD and EXTBlock against a kit neighbour's pSD (pSD.b, EXTB.c)
        "pSD" => reach("pSD") + t.psd_b,
        "EXTBlock" => reach("pSD") + t.extb_c,
        "Metal1" => reach("Metal1") + t.m1_b,
        "GatPoly" => t.gat_b / 2,
        _ => 0,
    };
    m.max(um(spec.template.cell_margin)).max(0)
}

pub fn build(spec: &Spec, kit: &KitAbstracts, p: &Params, fault: Fault) -> Result<Cell, String> {
    p.validate()?;
    let t = Tech::new(spec, kit)?;
    let tp = &spec.template;
    let g5 = t.grid;
    let lib = spec.kit.device_library.as_str();
    let height = um(tp.height);
    if height != um(tp.row) * tp.rows as Nm || tp.rows % 2 != 0 {
        return Err("spec: the cell height must be an even number of kit rows (VSS on both edges)".into());
    }
    let y_pitch = um(tp.y_pitch);
    let y_off = um(tp.y_offset);
    let x_pitch = um(tp.x_pitch);
    let x_off = um(tp.x_offset);
    let track_y = |j: i64| y_off + j * y_pitch;
    // smallest track at or above y
    let track_at_or_above = |y: Nm| -> i64 { (y - y_off + y_pitch - 1).div_euclid(y_pitch) };
    let rail_w = um(tp.rails.width);
    let rail_h = rail_w / 2;
    let mut vss_lines: Vec<Nm> = tp.rails.vss_y.iter().map(|&y| um(y)).collect();
    let mut vdd_lines: Vec<Nm> = tp.rails.vdd_y.iter().map(|&y| um(y)).collect();
    vss_lines.sort();
    vdd_lines.sort();
    if vss_lines != vec![0, height] || vdd_lines != vec![height / 2] {
        return Err("spec: a two-row cell has VSS rails on y = 0 and y = height and VDD on height / 2".into());
    }
    let vdd_y = height / 2;
    let w1 = t.m1.width;

    let req = p.device_requests(spec);
    let find = |pcell: &str, w: &str, l: &str| -> Result<&DeviceAbstract, String> {
        let r = req
            .iter()
            .find(|r| r.pcell == pcell && r.params.get("w").map(String::as_str) == Some(w) && r.params.get("l").map(String::as_str) == Some(l))
            .ok_or("internal: request missing")?;
        kit.device(r)
    };
    let pair = Mos::new(find("nmos", &p.pair_w, &p.pair_l)?)?;
    let tail = Mos::new(find("nmos", &p.tail_w, &p.tail_l)?)?;
    let res_abs = find("rppd", &p.load_w, &p.load_l)?;

    let mut d = Draw { shapes: vec![], device_shapes: vec![], instances: vec![] };
    // gate contact pad: wide enough for an end-cap enclosure, tall enough for M1's minimum area
    let cnt = t.cnt_a;
    let pad_w = t.m1.ext * 2;
    // even multiples of the grid, so the pad centred on a track stays on the grid
    let pad_h = snap_up(((t.m1_d + pad_w as i128 - 1) / pad_w as i128) as Nm, 2 * g5).max(w1);
    let poly_half = cnt / 2 + t.cnt_d;
    // Metal1-free band of each row, between the rails
    let (bot_lo, bot_hi) = (rail_h + t.m1_b, vdd_y - rail_h - t.m1_b);
    let (top_lo, top_hi) = (vdd_y + rail_h + t.m1_b, height - rail_h - t.m1_b);

    // ---- tail (bottom row): gate contact on the bias track, below the device, on the axis
    let j_bias = tp.bias.track;
    let y_tg = track_y(j_bias);
    if y_tg - pad_h / 2 < bot_lo {
        return Err("spec: the bias track is too close to the VSS rail for the tail gate contact".into());
    }
    let tail_y0 = snap_up(
        (y_tg + pad_h / 2 + t.m1_b)
            .max(y_tg + cnt / 2 + t.cnt_e)
            .max(y_tg + poly_half + t.gat_d)
            - tail.activ.y0,
        g5,
    );
    let tail_x0 = -tail.dcx();
    let tail_top = tail_y0 + tail.activ.y1;
    if tail_top > bot_hi {
        return Err(format!(
            "the tail (tail_w {} with ng {}) does not fit under the VDD rail of the bottom row: use narrower fingers",
            p.tail_w, p.tail_ng
        ));
    }
    {
        let dcol = tail.d().translate(tail_x0, tail_y0);
        let scols = tail.s().map(|r| r.translate(tail_x0, tail_y0));
        d.place("MT", lib, tail.abs, tail_x0, tail_y0, false, &|r: &Rect| {
            let pr = r.translate(tail_x0, tail_y0);
            Some(if pr == dcol { "tail".to_string() } else if scols.contains(&pr) { "VSS".to_string() } else { "?".to_string() })
        });
        // gate: poly bar joining the finger ends below Activ, one contact on the axis
        let fb = tail.fingers.iter().map(|f| f.y0).min().unwrap() + tail_y0;
        let fx0 = tail.fingers.iter().map(|f| f.x0).min().unwrap() + tail_x0;
        let fx1 = tail.fingers.iter().map(|f| f.x1).max().unwrap() + tail_x0;
        let bar = Rect::new(fx0.min(-poly_half), y_tg - poly_half, fx1.max(poly_half), (y_tg + poly_half).max(fb));
        d.add("GatPoly.drawing", bar, None);
        d.add("Cont.drawing", Rect::centered(0, y_tg, cnt, cnt), Some("vbias"));
        d.add(M1, Rect::centered(0, y_tg, pad_w, pad_h), Some("vbias"));
        // sources: each column strapped straight down onto the VSS rail
        let pad = Rect::centered(0, y_tg, pad_w, pad_h);
        for sc in scols {
            let strap = Rect::new(sc.x0, 0, sc.x1, sc.y0);
            if strap.dist2(&pad) < (t.m1_b as i128).pow(2) {
                return Err("the tail's source straps come too near its gate contact".into());
            }
            d.add(M1, strap, Some("VSS"));
        }
    }

    // ---- pair (top row): Activ just above the VDD rail, gate contacts above on a track
    let pair_y0 = snap_up(top_lo - pair.activ.y0, g5);
    let pair_top = pair_y0 + pair.activ.y1;
    let j_pg = track_at_or_above((pair_top + t.m1_b + pad_h / 2).max(pair_top + t.cnt_e + cnt / 2));
    let y_pg = track_y(j_pg);
    if y_pg + pad_h / 2 > top_hi {
        return Err(format!(
            "the pair (pair_w {} with ng {}) does not fit in the top row under the VSS rail: use narrower fingers",
            p.pair_w, p.pair_ng
        ));
    }
    // drain column offset from the axis: whole x tracks, Activ of the two devices Act_b apart
    let act_right = pair.activ.x1 - pair.dcx();
    let mut dx = x_pitch;
    while -dx + act_right > -(t.act_b + 1) / 2 {
        dx += x_pitch;
    }
    let mut pair_left_act = 0;
    for (side, (gate, drain)) in [(-1i64, ("inp", "outn")), (1, ("inn", "outp"))] {
        let mirror = side > 0;
        let dxc = side * dx; // drain centre
        // device origin so that the drain column centre lands on dxc
        let x0 = if mirror { dxc + pair.dcx() } else { dxc - pair.dcx() };
        let tr = |r: &Rect| -> Rect { let m = if mirror { r.mirror_x(0) } else { *r }; m.translate(x0, pair_y0) };
        let dcol = tr(&pair.d());
        let scols = pair.s().map(|r| tr(&r));
        if !mirror {
            pair_left_act = tr(&pair.activ).x0;
        }
        let name = if mirror { "MN2" } else { "MN1" };
        let d_net = drain.to_string();
        d.place(name, lib, pair.abs, x0, pair_y0, mirror, &|r: &Rect| {
            let pr = tr(r);
            Some(if pr == dcol { d_net.clone() } else if scols.contains(&pr) { "tail".to_string() } else { "?".to_string() })
        });
        // sources: the router lands on them; a column with no vertical track gets a tab
        for s in scols {
            let ty = track_y(track_at_or_above(s.y0 + w1 / 2 + t.m1_b));
            if let Some(tab) = access_tab(&s, &dcol, x_pitch, w1, t.m1.ext, t.m1_b, ty)? {
                d.add(M1, tab, Some("tail"));
            }
        }
        // gate: poly bar over the finger tops, one contact over the drain column
        let fingers: Vec<Rect> = pair.fingers.iter().map(|f| tr(f)).collect();
        let ft = fingers.iter().map(|f| f.y1).max().unwrap();
        let fx0 = fingers.iter().map(|f| f.x0).min().unwrap();
        let fx1 = fingers.iter().map(|f| f.x1).max().unwrap();
        let gbar = Rect::new(fx0.min(dxc - poly_half), (y_pg - poly_half).min(ft), fx1.max(dxc + poly_half), y_pg + poly_half);
        d.add("GatPoly.drawing", gbar, None);
        d.add("Cont.drawing", Rect::centered(dxc, y_pg, cnt, cnt), Some(gate));
        d.add(M1, Rect::centered(dxc, y_pg, pad_w, pad_h), Some(gate));
    }

    // ---- loads: rppd in the outer columns, across the VDD rail; bottom pad to VDD, top pad out
    let res_m1 = {
        let mut v = res_abs.on(M1);
        v.sort_by_key(|r| r.y0);
        if v.len() != 2 {
            return Err(format!("rppd: expected two Metal1 pads, measured {}", v.len()));
        }
        v
    };
    let psd = res_abs.bbox("pSD.drawing").ok_or("rppd: no pSD")?;
    let sal = res_abs.bbox("SalBlock.drawing").ok_or("rppd: no SalBlock")?;
    let ext_b = res_abs.bbox("EXTBlock.drawing").unwrap_or(psd);
    // right-most origin keeping pSD, SalBlock and EXTBlock clear of the pair's Activ
    let res_x0 = snap_down((pair_left_act - t.psd_d - psd.x1).min(pair_left_act - t.sal_d - sal.x1).min(pair_left_act - t.psd_d - ext_b.x1), g5);
    let bot_pad = res_m1[0];
    let top_pad = res_m1[1];
    let j_rb = track_at_or_above(bot_lo + bot_pad.h() / 2);
    let res_y0 = track_y(j_rb) - bot_pad.cy();
    // the resistor's pSD/EXTBlock keeps pSD.b / EXTB.c from the tie strips on the VSS lines
    let tie_psd_half = cnt / 2 + t.cnt_c + t.psd_c1;
    let res_lo = res_y0 + psd.y0.min(ext_b.y0);
    let res_hi = res_y0 + psd.y1.max(ext_b.y1);
    let strip_gap = t.psd_b.max(t.extb_c);
    if res_lo < tie_psd_half + strip_gap || res_hi > height - tie_psd_half - strip_gap {
        return Err(format!("the load rppd l={} does not fit between the tie strips of the {} um cell", p.load_l, tp.height));
    }
    let top_c = res_y0 + top_pad.cy();
    if res_y0 + top_pad.y1 > top_hi || res_y0 + top_pad.y0 < top_lo || res_y0 + bot_pad.y1 > bot_hi {
        return Err(format!("the load rppd l={}: its pads must lie in the two rows, clear of the rails", p.load_l));
    }
    if (top_c - y_off).rem_euclid(y_pitch) != 0 {
        return Err(format!("the load rppd l={}: its top pad is not on a track (choose l so that it is)", p.load_l));
    }
    for (side, (out, name)) in [(-1i64, ("outn", "RL1")), (1, ("outp", "RL2"))] {
        let mirror = side > 0;
        let x0 = if mirror { -res_x0 } else { res_x0 };
        let tr = |r: &Rect| -> Rect { let m = if mirror { r.mirror_x(0) } else { *r }; m.translate(x0, res_y0) };
        let (bp, tpd) = (tr(&bot_pad), tr(&top_pad));
        let o = out.to_string();
        d.place(name, lib, res_abs, x0, res_y0, mirror, &|r: &Rect| {
            let pr = tr(r);
            Some(if pr == bp { "VDD".to_string() } else if pr == tpd { o.clone() } else { "?".to_string() })
        });
        // the bottom pad strapped up onto the VDD rail, over the resistor body
        d.add(M1, Rect::new(bp.x0, bp.y0, bp.x1, vdd_y), Some("VDD"));
    }

    // ---- width: the least even number of sites that holds everything with its side margin
    let site = um(tp.site);
    let mut half = 0;
    for s in d.shapes.iter().chain(d.device_shapes.iter()) {
        let m = side_margin(spec, &t, &s.layer);
        half = half.max(s.rect.x1 + m).max(-s.rect.x0 + m);
    }
    let mut k = (2 * half + site - 1) / site;
    if tp.site_count_even && k % 2 == 1 {
        k += 1;
    }
    let width = k * site;
    let axis = width / 2;
    if (axis - x_off).rem_euclid(x_pitch) != 0 {
        return Err("spec: the mirror axis is not on a Metal2 track".into());
    }
    // shift everything to cell coordinates
    let shift = |s: &Shape| Shape { layer: s.layer.clone(), rect: s.rect.translate(axis, 0), net: s.net.clone() };
    let mut shapes: Vec<Shape> = d.shapes.iter().map(shift).collect();
    let device_shapes: Vec<Shape> = d.device_shapes.iter().map(shift).collect();
    let instances: Vec<Instance> = d.instances.iter().map(|i| Instance { x: i.x + axis, ..i.clone() }).collect();

    // ---- template: rails, substrate ties, bias rail, pin stripes, boundary
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    let rail = |y: Nm| Rect::new(0, y - rail_h, width, y - rail_h + rail_w);
    let mut rail_nets: Vec<(&str, Nm)> = vec![("VSS", 0), ("VDD", vdd_y), ("VSS", height)];
    if fault == Fault::OldRails {
        rail_nets[2].0 = "VDD";
    }
    for &(net, y) in &rail_nets {
        let use_ = if net == "VSS" { "GROUND" } else { "POWER" };
        shapes.push(Shape::new(M1, rail(y), Some(net)));
        pins.push(Pin { name: net.into(), direction: "INOUT".into(), use_: use_.into(), layer: M1.into(), rect: rail(y) });
    }
    // ties: Activ and pSD strips centred on each VSS line, contacts on it at the site centres
    let act_half = cnt / 2 + t.cnt_c;
    for &(net, y) in &rail_nets {
        if net != "VSS" {
            continue;
        }
        shapes.push(Shape::new("Activ.drawing", Rect::new(0, y - act_half, width, y + act_half), None));
        // pSD past the strip's ends by its enclosure of P+ Activ (pSD.c1), as the kit's cells
        // draw theirs past their edges: a neighbour's strip merges with it
        shapes.push(Shape::new("pSD.drawing", Rect::new(-t.psd_c1, y - tie_psd_half, width + t.psd_c1, y + tie_psd_half), None));
        for i in 0..k {
            shapes.push(Shape::new("Cont.drawing", Rect::centered(site / 2 + i * site, y, cnt, cnt), Some("VSS")));
        }
    }
    if fault == Fault::OldRails {
        // the top VDD rail joined to the middle one in Metal1 beside each load
        for s in [-1i64, 1] {
            let x = axis + s * (axis - side_margin(spec, &t, M1) - w1 / 2);
            shapes.push(Shape::new(M1, Rect::centered(x, (vdd_y + height) / 2, w1, height - vdd_y), Some("VDD")));
        }
    }
    let bias_track = if fault == Fault::BiasOffTrack { j_bias + 1 } else { j_bias };
    let bw = um(tp.bias.width);
    let by = track_y(bias_track);
    let bias_rect = Rect::new(0, by - bw / 2, width, by - bw / 2 + bw);
    shapes.push(Shape::new(M3, bias_rect, Some(&tp.bias.net)));
    pins.push(Pin { name: tp.bias.net.clone(), direction: "INPUT".into(), use_: "ANALOG".into(), layer: M3.into(), rect: bias_rect });
    let pw = um(tp.pins.width);
    if pw < t.m2.width {
        return Err("spec: pin stripes narrower than a Metal2 wire".into());
    }
    let axis_i = ((axis - x_off) / x_pitch) as i64;
    let (ylo, yhi) = (track_y(tp.pins.track_lo) - t.m2.ext, track_y(tp.pins.track_hi) + t.m2.ext);
    let mut stripes = Vec::new();
    for (net, off, dir) in [
        ("inp", tp.pins.inp, "INPUT"), ("inn", tp.pins.inn, "INPUT"),
        ("outn", tp.pins.outn, "OUTPUT"), ("outp", tp.pins.outp, "OUTPUT"),
    ] {
        let x = x_off + (axis_i + off) * x_pitch;
        let r = Rect::new(x - pw / 2, ylo, x - pw / 2 + pw, yhi);
        shapes.push(Shape::new(M2, r, Some(net)));
        pins.push(Pin { name: net.into(), direction: dir.into(), use_: "SIGNAL".into(), layer: M2.into(), rect: r });
        stripes.push((x, r));
    }

    // ---- LEF OBS and the windows that keep the pins reachable
    let cellbox = Rect::new(0, 0, width, height);
    // Metal3 windows: around each Via2 landing on a stripe, room for the block router's Metal3
    // patch of minimum area (Mn_d) on either side, then the wide-metal spacing (Mn_e) to the OBS
    // (a large OBS rectangle is wide metal to the router)
    let w3 = t.m3.width;
    let patch = snap_up(((t.m3.min_area + w3 as i128 - 1) / w3 as i128) as Nm, g5);
    let reach3 = t.m3.ext + (patch - 2 * t.m3.ext).max(0);
    let mut windows = Vec::new();
    for (x, _) in &stripes {
        for &j in &tp.obs.access_tracks {
            let y = track_y(j);
            windows.push(Rect::new(x - reach3, y - w3 / 2, x + reach3, y - w3 / 2 + w3).grow(t.m3.wide_space));
        }
    }
    // Metal2: the stripes keep a gap that holds no foreign wire but lets the router's Via2 pad
    // (wider than the stripe) keep the wide-metal spacing to the OBS: one track pitch less the
    // stripe width, at least Mn_e plus the pad's overhang
    let m2_gap = (x_pitch - pw).max(t.m2.wide_space + (t.m2.width - pw).max(0) / 2 + g5);
    let mut obs = Vec::new();
    for l in &tp.obs.layers {
        let layer = format!("{l}.drawing");
        let holes: Vec<Rect> = match l.as_str() {
            "Metal1" => rail_nets.iter().map(|&(_, y)| rail(y)).collect(),
            "Metal2" => stripes.iter().map(|(_, r)| r.grow(m2_gap)).collect(),
            "Metal3" => {
                let mut h = windows.clone();
                h.push(bias_rect.grow(t.m3.space));
                h
            }
            other => return Err(format!("spec: OBS on {other} is not drawn by this template")),
        };
        for r in rect_minus(&cellbox, &holes) {
            obs.push(Shape::new(&layer, r, None));
        }
    }

    // ---- route
    let xs: Vec<Nm> = (0..).map(|i| x_off + i * x_pitch).take_while(|&x| x <= width).collect();
    let ys: Vec<Nm> = (0..).map(|j| track_y(j)).take_while(|&y| y <= height).collect();
    let grid = t.grid(xs, ys, axis_i as usize);
    let mut fixed: Vec<Shape> = shapes.iter().chain(device_shapes.iter()).cloned().collect();
    // keep-outs for the router: the pin windows on Metal3, the cell's left/right edges (each
    // layer keeps its spacing from the edge line) and, for Metal2/3, the top and bottom edges
    let mut keepout: Vec<Shape> = windows.iter().map(|w| Shape::new(M3, *w, None)).collect();
    for l in [M1, M2, M3] {
        keepout.push(Shape::new(l, Rect::new(-1, 0, 0, height), None));
        keepout.push(Shape::new(l, Rect::new(width, 0, width + 1, height), None));
        if l != M1 {
            keepout.push(Shape::new(l, Rect::new(0, -1, width, 0), None));
            keepout.push(Shape::new(l, Rect::new(0, height, width, height + 1), None));
        }
    }
    fixed.extend(keepout);
    let mut router = Router::new(grid, &fixed);
    let partners = vec![("inp".to_string(), "inn".to_string()), ("outn".to_string(), "outp".to_string())];
    let self_sym = vec![tp.bias.net.clone(), "tail".to_string()];
    for net in &self_sym {
        if net == "tail" && fault == Fault::CutTail {
            continue;
        }
        router.route(net, Sym::SelfSym).map_err(|e| format!("route: {}", e.0))?;
    }
    for (a, b) in &partners {
        router.route(a, Sym::None).map_err(|e| format!("route: {}", e.0))?;
        router.mirror_to(a, b).map_err(|e| format!("route: {}", e.0))?;
    }
    let fixed_nets: Vec<Shape> = fixed.iter().filter(|s| s.net.is_some()).cloned().collect();
    let extra = router.fix_min_area(&fixed_nets).map_err(|e| format!("route: {}", e.0))?;
    for (net, r) in &router.routes {
        shapes.extend(route_shapes(&router.grid, r, net));
    }
    shapes.extend(extra);

    // pin purpose shapes and labels (one label per pin shape; the rails at the axis)
    for pin in &pins {
        let purpose = pin.layer.replace(".drawing", ".pin");
        shapes.push(Shape::new(&purpose, pin.rect, Some(&pin.name)));
        let text_layer = pin.layer.replace(".drawing", ".text");
        let (lx, ly) = if pin.layer == M2 { (pin.rect.cx(), pin.rect.cy()) } else { (axis, pin.rect.cy()) };
        labels.push(Label { layer: text_layer, text: pin.name.clone(), x: lx, y: ly });
    }
    shapes.push(Shape::new("prBoundary.boundary", cellbox, None));
    shapes.sort();
    shapes.dedup();
    labels.sort();

    let mut nets_pairs = partners.clone();
    nets_pairs.sort();
    let mut self_symmetric = self_sym;
    self_symmetric.extend(["VSS".to_string(), "VDD".to_string()]);
    self_symmetric.sort();
    self_symmetric.dedup();
    Ok(Cell {
        name: p.cell.clone(),
        width,
        height,
        axis,
        shapes,
        labels,
        pins,
        instances,
        device_shapes,
        partners: nets_pairs,
        self_symmetric,
        obs,
        lef_class: tp.lef_class.clone(),
        site: if tp.lef_class == "CORE" { Some(tp.site_name.clone()) } else { None },
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn rect_minus_covers_the_rest() {
        let o = Rect::new(0, 0, 100, 100);
        let holes = [Rect::new(10, 10, 20, 90), Rect::new(50, -5, 60, 40)];
        let r = rect_minus(&o, &holes);
        let area: i128 = r.iter().map(|x| x.area()).sum();
        assert_eq!(area, 100 * 100 - 10 * 80 - 10 * 40);
        for a in &r {
            for h in &holes {
                assert!(!a.overlaps(h));
            }
        }
    }
}
