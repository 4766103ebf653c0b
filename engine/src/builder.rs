//! The one builder: any plan (a recipe, or a primitive alone) placed on template v2 and routed.
//!
//! The cell is two kit rows tall: VSS rails on both edges (y = 0 and y = H), the VDD rail on the
//! middle row line, as the kit's rows alternate. Everything is placed about the mirror axis
//! (x = 0 while placing, x = W / 2 in the cell):
//! * the template: a tie strip (`tap_strip`) on each VSS line, drawn as the kit's cells draw
//!   theirs, so the bulk is VSS; the rails; the Metal3 bias rail on its track; pin stripes;
//! * MOS levels, bottom to top, one kit row each: a `tail` (bottom row only: its gate goes down
//!   onto the bias track) or a `diff_pair` (gate contacts above its fingers). Each device stands
//!   against what is drawn at its row's lower line (the rail, and on a VSS line the tie strip),
//!   its gate contacts on a track below the upper line;
//! * a `load_pair` level: the rppd pair in the outer columns, outside everything placed before
//!   it by the spacing from what those devices draw, across the VDD rail (poly under the rail):
//!   the lower pad strapped onto the VDD rail, the upper pad the signal end.
//! Every vertical position follows from the kit's rules and the measured devices (no number here
//! is a rule value). A terminal the router must reach holds a grid node: a track passes through
//! it, or a Metal1 tab reaches the nearest track, or (no room for a tab) the grid gets a line
//! through the terminal and through its mirror image. Left and right, every layer keeps a rule's
//! distance from what a kit neighbour draws past its own edge (spec template.kit_reach).

use crate::cell::{Cell, Instance, Pin};
use crate::geom::{snap_down, snap_up, um, Nm, Rect};
use crate::kit::{DeviceAbstract, KitAbstracts};
use crate::params::fmt_len;
use crate::prim::{with_fit, Inst, PrimKind};
use crate::recipe::Plan;
use crate::route::{route_shapes, Access, Router, Sym};
use crate::shape::{Label, Shape};
use crate::spec::Spec;
use crate::tech::{Tech, M1, M2, M3};

/// A kit MOS seen through its measured shapes: `ng` fingers, `ng + 1` S/D columns (S at even
/// index, D at odd), the centre column `ng / 2` its anchor.
struct Mos<'a> {
    abs: &'a DeviceAbstract,
    activ: Rect,
    fingers: Vec<Rect>,
    cols: Vec<Rect>,
}

impl<'a> Mos<'a> {
    fn new(abs: &'a DeviceAbstract, ng: i64) -> Result<Mos<'a>, String> {
        let activ = abs.bbox("Activ.drawing").ok_or("nmos: no Activ")?;
        let mut fingers = abs.on("GatPoly.drawing");
        fingers.sort_by_key(|r| r.x0);
        let mut cols = merge_columns(abs.on(M1));
        cols.sort_by_key(|r| r.x0);
        if fingers.len() as i64 != ng || cols.len() as i64 != ng + 1 {
            return Err(format!(
                "nmos {:?}: expected {ng} gate fingers and {} S/D columns, measured {} and {}",
                abs.params, ng + 1, fingers.len(), cols.len()
            ));
        }
        Ok(Mos { abs, activ, fingers, cols })
    }
    fn anchor(&self) -> Rect {
        self.cols[self.cols.len() / 2]
    }
    fn is_drain(k: usize) -> bool {
        k % 2 == 1
    }
    /// the neighbouring column toward the anchor
    fn inner(&self, k: usize) -> usize {
        let a = self.cols.len() / 2;
        if k < a { k + 1 } else { k - 1 }
    }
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

/// A Metal1 tab from a device column that holds no vertical track (x relative to the axis, so
/// tracks are multiples of `pitch`) to the nearest track on the side of `inner`, at height `y`.
/// Ok(None): a track runs through the column. Err: no room for the tab.
fn access_tab(col: &Rect, inner: &Rect, pitch: Nm, w: Nm, ext: Nm, space: Nm, y: Nm) -> Result<Option<Rect>, ()> {
    let first = (col.x0 + pitch - 1).div_euclid(pitch) * pitch;
    if first <= col.x1 {
        return Ok(None);
    }
    let toward_right = inner.cx() > col.cx();
    let x = if toward_right { first } else { col.x0.div_euclid(pitch) * pitch };
    let tab = if toward_right {
        Rect::new(col.x0, y - w / 2, x + ext, y - w / 2 + w)
    } else {
        Rect::new(x - ext, y - w / 2, col.x1, y - w / 2 + w)
    };
    let gap = if toward_right { inner.x0 - tab.x1 } else { tab.x0 - inner.x1 };
    if gap < space || tab.y0 < col.y0 || tab.y1 > col.y1 {
        return Err(());
    }
    Ok(Some(tab))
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
#[derive(Default)]
struct Draw {
    shapes: Vec<Shape>,
    device_shapes: Vec<Shape>,
    instances: Vec<Instance>,
    /// x positions (relative to the axis, both signs) the routing grid needs a line through
    extra_x: Vec<Nm>,
}

impl Draw {
    fn add(&mut self, layer: &str, r: Rect, net: Option<&str>) {
        self.shapes.push(Shape::new(layer, r, net));
    }
    /// Place a kit device; `net_of_m1` names the net of each of its Metal1 shapes (placed).
    fn place(&mut self, name: &str, lib: &str, abs: &DeviceAbstract, x: Nm, y: Nm, mirror: bool,
             net_of_m1: &dyn Fn(&Rect) -> Option<String>) {
        for s in &abs.shapes {
            let r = if mirror { s.rect.mirror_x(0) } else { s.rect };
            let placed = r.translate(x, y);
            let net = if s.layer == M1 { net_of_m1(&placed) } else { None };
            self.device_shapes.push(Shape { layer: s.layer.clone(), rect: placed, net });
        }
        self.instances.push(Instance {
            name: name.into(), library: lib.into(), pcell: abs.pcell.clone(), params: abs.params.clone(),
            x, y, mirror,
        });
    }
    /// Least x0 of what is drawn so far on a layer (device and engine shapes).
    fn left_edge(&self, layer: &str) -> Option<Nm> {
        self.shapes.iter().chain(self.device_shapes.iter()).filter(|s| s.layer == layer).map(|s| s.rect.x0).min()
    }
    fn need_x(&mut self, x: Nm) {
        for v in [x, -x] {
            if !self.extra_x.contains(&v) {
                self.extra_x.push(v);
            }
        }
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

/// The template's numbers and the rule-derived sizes every placement uses.
struct Frame {
    g5: Nm,
    height: Nm,
    vdd_y: Nm,
    x_pitch: Nm,
    x_off: Nm,
    y_pitch: Nm,
    y_off: Nm,
    rail_h: Nm,
    w1: Nm,
    cnt: Nm,
    pad_w: Nm,
    pad_h: Nm,
    poly_half: Nm,
    /// Activ and pSD half-heights of the tie strip on a VSS line
    tie_act_half: Nm,
    tie_psd_half: Nm,
    vss_lines: Vec<Nm>,
    lib: String,
}

impl Frame {
    fn track_y(&self, j: i64) -> Nm {
        self.y_off + j * self.y_pitch
    }
    fn track_at_or_above(&self, y: Nm) -> i64 {
        (y - self.y_off + self.y_pitch - 1).div_euclid(self.y_pitch)
    }
    fn track_at_or_below(&self, y: Nm) -> i64 {
        (y - self.y_off).div_euclid(self.y_pitch)
    }
    /// Metal1-free band of row r (between the rails, a Metal1 space from each).
    fn band(&self, t: &Tech, r: i64) -> (Nm, Nm) {
        let lo = r * self.vdd_y;
        (lo + self.rail_h + t.m1_b, lo + self.vdd_y - self.rail_h - t.m1_b)
    }
    fn is_vss(&self, y: Nm) -> bool {
        self.vss_lines.contains(&y)
    }
}

/// What would fit a MOS whose finger is too wide for its row: the nearest sizes that pass every
/// check, fingers no wider than `fmax` (`Inst::fit`).
fn row_fit(inst: &Inst, spec: &Spec, fmax: Nm) -> String {
    with_fit(String::new(), inst.fit(spec, Some(fmax))).trim_start_matches(": ").to_string()
}

/// The widest finger (Activ height) the tail's row holds, and the device's origin y, for a device
/// whose Activ starts `activ_y0` above its origin: against the bias track's gate contact below
/// and the VDD rail above.
fn tail_room(f: &Frame, t: &Tech, spec: &Spec, activ_y0: Nm) -> (Nm, Nm) {
    let (_, bot_hi) = f.band(t, 0);
    let y_tg = f.track_y(spec.template.bias.track);
    let y0 = snap_up(
        (y_tg + f.pad_h / 2 + t.m1_b).max(y_tg + f.cnt / 2 + t.cnt_e).max(y_tg + f.poly_half + t.gat_d) - activ_y0,
        f.g5,
    );
    (bot_hi - (y0 + activ_y0), y0)
}

/// A pair's row: (the widest finger it holds, the device's origin y, the gate contacts' height
/// above the Activ, the highest gate track), for a device whose Activ starts `activ_y0` above its
/// origin: against what is drawn at the row's lower line (its rail, on a VSS line the tie strip)
/// and the gate track under its upper line.
fn pair_room(f: &Frame, t: &Tech, row: i64, activ_y0: Nm) -> (Nm, Nm, Nm, i64) {
    let (lo, hi) = f.band(t, row);
    let (lower, upper) = (row * f.vdd_y, (row + 1) * f.vdd_y);
    // against the lower line: its rail (Metal1), and on a VSS line the tie strip (Act.b, pSD.d)
    let mut y_min = lo - activ_y0;
    if f.is_vss(lower) {
        y_min = y_min.max(lower + f.tie_act_half + t.act_b - activ_y0).max(lower + f.tie_psd_half + t.psd_d - activ_y0);
    }
    let y0 = snap_up(y_min, f.g5);
    let gate_above = (t.m1_b + f.pad_h / 2).max(t.cnt_e + f.cnt / 2);
    // the highest gate track the upper line allows: its rail (Metal1) and on a VSS line the tie
    // strip (poly Gat.d from its Activ, and outside its pSD)
    let mut y_pg_max = hi - f.pad_h / 2;
    if f.is_vss(upper) {
        y_pg_max = y_pg_max.min(upper - f.tie_act_half - t.gat_d - f.poly_half).min(upper - f.tie_psd_half - f.poly_half);
    }
    let j_max = f.track_at_or_below(y_pg_max);
    (f.track_y(j_max) - gate_above - y0 - activ_y0, y0, gate_above, j_max)
}

/// The widest finger each MOS level holds where the template puts it, for the kit's MOS (its Activ
/// from its origin's y, as measured): (the tail in the bottom row, a pair in the top row). The
/// spec's finger-width range lies within both, so a finger in range always fits its row.
pub fn finger_room(spec: &Spec, kit: &KitAbstracts) -> Result<(Nm, Nm), String> {
    let t = Tech::new(spec, kit)?;
    let f = frame(spec, &t)?;
    Ok((tail_room(&f, &t, spec, 0).0, pair_room(&f, &t, 1, 0).0))
}

/// The tail: one device centred on the axis in the bottom row; its gate fingers joined by a poly
/// bar below it, contacted on the bias track under the drain column(s) nearest the axis; its
/// source columns strapped straight down onto the VSS rail.
fn place_tail(d: &mut Draw, f: &Frame, t: &Tech, spec: &Spec, kit: &KitAbstracts, inst: &Inst) -> Result<(), String> {
    let tp = &spec.template;
    let abs = kit.device(&inst.request().unwrap())?;
    let ng = inst.len("ng");
    let m = Mos::new(abs, ng)?;
    let (bot_lo, _) = f.band(t, 0);
    let y_tg = f.track_y(tp.bias.track);
    if y_tg - f.pad_h / 2 < bot_lo {
        return Err("spec: the bias track is too close to the VSS rail for the tail gate contact".into());
    }
    let (fmax, y0) = tail_room(f, t, spec, m.activ.y0);
    let x0 = -m.anchor().cx();
    if m.activ.h() > fmax {
        let p = &inst.prefix;
        return Err(format!(
            "{p}w = {:?} with {p}ng = \"{ng}\": a finger {} um wide does not fit under the VDD rail of the bottom row \
             (at most {} um there): {}",
            fmt_len(inst.len("w")), m.activ.h() as f64 / 1000.0, fmax as f64 / 1000.0, row_fit(inst, spec, fmax)
        ));
    }
    let cols: Vec<Rect> = m.cols.iter().map(|c| c.translate(x0, y0)).collect();
    let dnet = inst.net("d").to_string();
    let placed_cols = cols.clone();
    let dn = dnet.clone();
    d.place(&format!("M{}", inst.name.to_uppercase()), &f.lib, m.abs, x0, y0, false, &move |r: &Rect| {
        let k = placed_cols.iter().position(|c| c.contains_rect(r));
        Some(match k {
            Some(k) if Mos::is_drain(k) => dn.clone(),
            Some(_) => "VSS".to_string(),
            None => "?".to_string(),
        })
    });
    // gate contacts: under the drain column on the axis (ng/2 odd), else the two beside it
    let a = cols.len() / 2;
    let pad_xs: Vec<Nm> = if Mos::is_drain(a) { vec![0] } else { vec![cols[a - 1].cx(), cols[a + 1].cx()] };
    let fb = m.fingers.iter().map(|g| g.y0).min().unwrap() + y0;
    let fx0 = m.fingers.iter().map(|g| g.x0).min().unwrap() + x0;
    let fx1 = m.fingers.iter().map(|g| g.x1).max().unwrap() + x0;
    let px0 = pad_xs.iter().min().unwrap() - f.poly_half;
    let px1 = pad_xs.iter().max().unwrap() + f.poly_half;
    let bar = Rect::new(fx0.min(px0), y_tg - f.poly_half, fx1.max(px1), (y_tg + f.poly_half).max(fb));
    d.add("GatPoly.drawing", bar, None);
    let bias = tp.bias.net.as_str();
    let mut pads = Vec::new();
    for &x in &pad_xs {
        d.add("Cont.drawing", Rect::centered(x, y_tg, f.cnt, f.cnt), Some(bias));
        let pad = Rect::centered(x, y_tg, f.pad_w, f.pad_h);
        d.add(M1, pad, Some(bias));
        pads.push(pad);
        if x.rem_euclid(f.x_pitch) != 0 {
            d.need_x(x);
        }
    }
    // sources: each column strapped straight down onto the VSS rail
    for (k, c) in cols.iter().enumerate() {
        if Mos::is_drain(k) {
            // the router reaches the drains: a track through each, or a grid line
            if (c.x0..=c.x1).all(|x| x.rem_euclid(f.x_pitch) != 0) {
                d.need_x(c.cx());
            }
            continue;
        }
        let strap = Rect::new(c.x0, 0, c.x1, c.y0);
        if pads.iter().any(|p| strap.dist2(p) < (t.m1_b as i128).pow(2)) {
            return Err(format!("{}l = {:?}: the tail's source straps come too near its gate contact", inst.prefix, fmt_len(inst.len("l"))));
        }
        d.add(M1, strap, Some("VSS"));
    }
    Ok(())
}

/// A differential pair in row `row`: the left device (gate g1, drain d1) and its mirror image
/// (g2, d2), anchors on whole tracks either side of the axis, Activ a rule apart; fingers joined
/// by a poly bar above, one gate contact over the anchor column on a track.
fn place_pair(d: &mut Draw, f: &Frame, t: &Tech, spec: &Spec, kit: &KitAbstracts, inst: &Inst, row: i64) -> Result<(), String> {
    let abs = kit.device(&inst.request().unwrap())?;
    let ng = inst.len("ng");
    let m = Mos::new(abs, ng)?;
    let (fmax, y0, gate_above, j_max) = pair_room(f, t, row, m.activ.y0);
    let top = y0 + m.activ.y1;
    let j_pg = f.track_at_or_above(top + gate_above);
    if j_pg > j_max {
        let p = &inst.prefix;
        return Err(format!(
            "{p}w = {:?} with {p}ng = \"{ng}\": a finger {} um wide does not fit in its row under the gate contacts \
             (at most {} um there): {}",
            fmt_len(inst.len("w")), m.activ.h() as f64 / 1000.0, fmax as f64 / 1000.0, row_fit(inst, spec, fmax)
        ));
    }
    let y_pg = f.track_y(j_pg);
    let anchor = m.anchor();
    let act_right = m.activ.x1 - anchor.cx();
    let mut dx = f.x_pitch;
    while -dx + act_right > -(t.act_b + 1) / 2 {
        dx += f.x_pitch;
    }
    for (side, (g, dr, name)) in [(-1i64, ("g1", "d1", "1")), (1, ("g2", "d2", "2"))] {
        let mirror = side > 0;
        let ac = side * dx;
        let x0 = if mirror { ac + anchor.cx() } else { ac - anchor.cx() };
        let tr = move |r: &Rect| -> Rect { let q = if mirror { r.mirror_x(0) } else { *r }; q.translate(x0, y0) };
        let cols: Vec<Rect> = m.cols.iter().map(&tr).collect();
        let (snet, dnet) = (inst.net("s").to_string(), inst.net(dr).to_string());
        let pc = cols.clone();
        d.place(&format!("M{}{name}", inst.name.to_uppercase()), &f.lib, m.abs, x0, y0, mirror, &move |r: &Rect| {
            Some(match pc.iter().position(|c| c.contains_rect(r)) {
                Some(k) if Mos::is_drain(k) => dnet.clone(),
                Some(_) => snet.clone(),
                None => "?".to_string(),
            })
        });
        // every column but the anchor: a track through it, a tab to the nearest track toward the
        // anchor, or a grid line
        for (k, c) in cols.iter().enumerate() {
            if k == cols.len() / 2 {
                continue;
            }
            let net = if Mos::is_drain(k) { inst.net(dr) } else { inst.net("s") };
            let ty = f.track_y(f.track_at_or_above(c.y0 + f.w1 / 2 + t.m1_b));
            match access_tab(c, &cols[m.inner(k)], f.x_pitch, f.w1, t.m1.ext, t.m1_b, ty) {
                Ok(Some(tab)) => d.add(M1, tab, Some(net)),
                Ok(None) => {}
                Err(()) => d.need_x(c.cx()),
            }
        }
        let fingers: Vec<Rect> = m.fingers.iter().map(&tr).collect();
        let ft = fingers.iter().map(|q| q.y1).max().unwrap();
        let fx0 = fingers.iter().map(|q| q.x0).min().unwrap();
        let fx1 = fingers.iter().map(|q| q.x1).max().unwrap();
        let gbar = Rect::new(fx0.min(ac - f.poly_half), (y_pg - f.poly_half).min(ft), fx1.max(ac + f.poly_half), y_pg + f.poly_half);
        d.add("GatPoly.drawing", gbar, None);
        d.add("Cont.drawing", Rect::centered(ac, y_pg, f.cnt, f.cnt), Some(inst.net(g)));
        d.add(M1, Rect::centered(ac, y_pg, f.pad_w, f.pad_h), Some(inst.net(g)));
    }
    Ok(())
}

/// The rppd pair in the outer columns across the VDD rail: lower pad strapped to VDD, upper pad
/// (the signal end) reaching a track.
fn place_loads(d: &mut Draw, f: &Frame, t: &Tech, kit: &KitAbstracts, inst: &Inst) -> Result<(), String> {
    let abs = kit.device(&inst.request().unwrap())?;
    let p = &inst.prefix;
    if inst.net("b") != "VDD" {
        return Err(format!("load pair {}: its b end is strapped to the VDD rail: net b must be VDD", inst.name));
    }
    let mut pads = abs.on(M1);
    pads.sort_by_key(|r| r.y0);
    if pads.len() != 2 {
        return Err(format!("rppd: expected two Metal1 pads, measured {}", pads.len()));
    }
    let bb = |l: &str| abs.bbox(l);
    let psd = bb("pSD.drawing").ok_or("rppd: no pSD")?;
    let sal = bb("SalBlock.drawing").ok_or("rppd: no SalBlock")?;
    let ext_b = bb("EXTBlock.drawing").unwrap_or(psd);
    let poly = bb("GatPoly.drawing").ok_or("rppd: no GatPoly")?;
    let m1 = pads[0].union(&pads[1]);
    // the right-most origin keeping every layer its rule from what is drawn: the devices'
    // Activ (pSD.d, Sal.d, and EXTBlock as pSD), their poly (Gat.b) and Metal1 (M1.b); alone,
    // from its own mirror image
    let x0 = if d.left_edge("Activ.drawing").is_some() {
        let mut c = Vec::new();
        if let Some(a) = d.left_edge("Activ.drawing") {
            c.extend([a - t.psd_d - psd.x1, a - t.sal_d - sal.x1, a - t.psd_d - ext_b.x1]);
        }
        if let Some(g) = d.left_edge("GatPoly.drawing") {
            c.push(g - t.gat_b - poly.x1);
        }
        if let Some(q) = d.left_edge(M1) {
            c.push(q - t.m1_b - m1.x1);
        }
        c.into_iter().min().unwrap()
    } else {
        [-(t.sal_b + 1) / 2 - sal.x1, -(t.extb_b + 1) / 2 - ext_b.x1, -(t.gat_b + 1) / 2 - poly.x1, -(t.m1_b + 1) / 2 - m1.x1]
            .into_iter().min().unwrap()
    };
    let res_x0 = snap_down(x0, f.g5);
    let (bot_pad, top_pad) = (pads[0], pads[1]);
    let (bot_lo, bot_hi) = f.band(t, 0);
    let (top_lo, top_hi) = f.band(t, 1);
    // what fits: the lower pad on a track in the bottom row (pSD/EXTBlock clear of the bottom
    // tie strip), the upper pad inside the top row, pSD/EXTBlock clear of the top tie strip;
    // lengths enter the measured offsets linearly. The lower pad takes the lowest track that
    // lets the upper one reach the top row, so every length between the limits fits.
    let l = inst.len("l");
    let strip_gap = t.psd_b.max(t.extb_c);
    let hi_reach = psd.y1.max(ext_b.y1) - l; // above the body's top end
    let lo_reach = psd.y0.min(ext_b.y0);
    let fits = |j: i64| -> Option<(Nm, Nm, Nm)> {
        let y0 = f.track_y(j) - bot_pad.cy();
        if y0 + lo_reach < f.tie_psd_half + strip_gap || y0 + bot_pad.y1 > bot_hi || y0 + bot_pad.y0 < bot_lo {
            return None;
        }
        let l_min = snap_up(top_lo - y0 - (top_pad.y0 - l), f.g5);
        let l_max = snap_down((top_hi - y0 - (top_pad.y1 - l)).min(f.height - f.tie_psd_half - strip_gap - y0 - hi_reach), f.g5);
        Some((y0, l_min, l_max))
    };
    let cands: Vec<(Nm, Nm, Nm)> = (f.track_at_or_above(bot_lo)..=f.track_at_or_below(bot_hi)).filter_map(fits).collect();
    if cands.is_empty() {
        return Err(format!("{p}w = {:?}: the rppd's lower end does not fit above the bottom tie strip", fmt_len(inst.len("w"))));
    }
    let (l_lo, l_hi) = (cands.iter().map(|c| c.1).min().unwrap(), cands.iter().map(|c| c.2).max().unwrap());
    let res_y0 = match cands.iter().find(|c| l >= c.1 && l <= c.2) {
        Some(c) => c.0,
        None => {
            let near = l.clamp(l_lo, l_hi);
            return Err(format!(
                "{p}l = {:?}: the load crosses the VDD rail with its ends in the two rows; the template holds rppd lengths \
                 from {:?} to {:?}: take {p}l = {:?}",
                fmt_len(l), fmt_len(l_lo), fmt_len(l_hi), fmt_len(near)
            ))
        }
    };
    let top_c = res_y0 + top_pad.cy();
    // the upper pad reaches the nearest track inside the top row by a Metal1 tab
    let j_near = (top_c - f.y_off + f.y_pitch / 2).div_euclid(f.y_pitch);
    let mut tab_track = None;
    for j in [j_near, j_near - 1, j_near + 1] {
        let y = f.track_y(j);
        if y - f.w1 / 2 >= top_lo && y + f.w1 / 2 <= top_hi {
            tab_track = Some(y);
            break;
        }
    }
    let ty = tab_track.ok_or_else(|| format!("{p}l = {:?}: the load's upper pad reaches no track in the top row", fmt_len(l)))?;
    for (side, (role, name)) in [(-1i64, ("a1", "1")), (1, ("a2", "2"))] {
        let mirror = side > 0;
        let x0 = if mirror { -res_x0 } else { res_x0 };
        let tr = move |r: &Rect| -> Rect { let q = if mirror { r.mirror_x(0) } else { *r }; q.translate(x0, res_y0) };
        let (bp, tpd) = (tr(&bot_pad), tr(&top_pad));
        let o = inst.net(role).to_string();
        d.place(&format!("R{}{name}", inst.name.to_uppercase()), &f.lib, abs, x0, res_y0, mirror, &move |r: &Rect| {
            Some(if *r == bp { "VDD".to_string() } else if *r == tpd { o.clone() } else { "?".to_string() })
        });
        // the lower pad strapped up onto the VDD rail, over the resistor body
        d.add(M1, Rect::new(bp.x0, bp.y0, bp.x1, f.vdd_y), Some("VDD"));
        if (top_c - f.y_off).rem_euclid(f.y_pitch) != 0 {
            d.add(M1, Rect::new(tpd.x0, tpd.y0.min(ty - f.w1 / 2), tpd.x1, tpd.y1.max(ty - f.w1 / 2 + f.w1)), Some(inst.net(role)));
        }
        if side < 0 && (tpd.x0..=tpd.x1).all(|x| x.rem_euclid(f.x_pitch) != 0) {
            d.need_x(tpd.cx());
        }
    }
    Ok(())
}

/// The least x (relative to the axis) at which every MOS column the router must reach keeps a
/// grid line: for each column (a device's Metal1 over its Activ, with the tabs the builder joined
/// to it), the right-most track or added line through it; the least of those over the columns.
/// A pin stripe left of this x by a Via1's Metal2 landing and a Metal2 space leaves every column
/// a landing.
fn column_landing(d: &Draw, act_l: Nm, pitch: Nm) -> Option<Nm> {
    let routed = |s: &Shape| s.layer == M1 && s.net.as_deref().is_some_and(|n| n != "VSS" && n != "VDD" && n != "?");
    d.device_shapes
        .iter()
        .filter(|s| routed(s) && s.rect.x0 >= act_l)
        .filter_map(|c| {
            let span = d.shapes.iter().filter(|s| routed(s) && s.net == c.net && s.rect.touches(&c.rect))
                .fold(c.rect, |a, s| a.union(&s.rect));
            let track = span.x1.div_euclid(pitch) * pitch;
            let line = d.extra_x.iter().copied().filter(|&x| x >= span.x0 && x <= span.x1).max();
            [Some(track).filter(|&x| x >= span.x0), line].into_iter().flatten().max()
        })
        .min()
}

/// Which spec pin offset (tracks from the axis) a pin net has.
fn pin_offset(spec: &Spec, net: &str) -> Result<i64, String> {
    let p = &spec.template.pins;
    Ok(match net {
        "inp" => p.inp,
        "inn" => p.inn,
        "outn" => p.outn,
        "outp" => p.outp,
        other => return Err(format!("pin {other}: the spec gives it no track ([template.pins])")),
    })
}

/// The template's frame: its numbers from the spec, the sizes every placement derives from the rules.
fn frame(spec: &Spec, t: &Tech) -> Result<Frame, String> {
    let tp = &spec.template;
    let g5 = t.grid;
    let height = um(tp.height);
    if height != um(tp.row) * tp.rows as Nm || tp.rows != 2 {
        return Err("spec: this builder draws the two-row template (VSS on both edges, VDD between)".into());
    }
    let rail_w = um(tp.rails.width);
    let mut vss_lines: Vec<Nm> = tp.rails.vss_y.iter().map(|&y| um(y)).collect();
    let mut vdd_lines: Vec<Nm> = tp.rails.vdd_y.iter().map(|&y| um(y)).collect();
    vss_lines.sort();
    vdd_lines.sort();
    if vss_lines != vec![0, height] || vdd_lines != vec![height / 2] {
        return Err("spec: a two-row cell has VSS rails on y = 0 and y = height and VDD on height / 2".into());
    }
    let cnt = t.cnt_a;
    let pad_w = t.m1.ext * 2;
    Ok(Frame {
        g5,
        height,
        vdd_y: height / 2,
        x_pitch: um(tp.x_pitch),
        x_off: um(tp.x_offset),
        y_pitch: um(tp.y_pitch),
        y_off: um(tp.y_offset),

        rail_h: rail_w / 2,
        w1: t.m1.width,
        cnt,
        pad_w,
        // wide enough for an end-cap enclosure, tall enough for M1's minimum area; an even
        // multiple of the grid, so the pad centred on a track stays on the grid
        pad_h: snap_up(((t.m1_d + pad_w as i128 - 1) / pad_w as i128) as Nm, 2 * g5).max(t.m1.width),
        poly_half: cnt / 2 + t.cnt_d,
        tie_act_half: cnt / 2 + t.cnt_c,
        tie_psd_half: cnt / 2 + t.cnt_c + t.psd_c1,
        vss_lines,
        lib: spec.kit.device_library.clone(),
    })
}

/// One way of placing the pins and routing (`WAYS`).
#[derive(Clone, Copy, Debug)]
struct Way {
    /// the pin stripes clear of every device column's Via1 landing too (`column_landing`: a short
    /// column fenced in by its neighbours is reached from Metal2 alone), not only of the Activ
    landings: bool,
    /// the wave measures its moves against the net's own geometry (`Router::own_aware`)
    own_aware: bool,
    /// each net's way out of its Metal1 terminals kept for it (`Router::reserve_access`)
    access: Access,
    /// a notch filled before the route is torn up (`Router::fill`)
    fill: bool,
}

/// The ways tried in turn until one routes; the first is the plain one every default cell takes.
const WAYS: [Way; 10] = [
    Way { landings: false, own_aware: false, access: Access::None, fill: true },
    Way { landings: true, own_aware: true, access: Access::None, fill: true },
    Way { landings: true, own_aware: true, access: Access::Zone, fill: true },
    Way { landings: true, own_aware: true, access: Access::Node, fill: true },
    Way { landings: true, own_aware: true, access: Access::Zone, fill: false },
    Way { landings: true, own_aware: true, access: Access::Node, fill: false },
    Way { landings: true, own_aware: true, access: Access::None, fill: false },
    Way { landings: false, own_aware: true, access: Access::Zone, fill: true },
    Way { landings: false, own_aware: true, access: Access::None, fill: true },
    Way { landings: false, own_aware: false, access: Access::None, fill: false },
];

/// Build a plan: each way of `WAYS` in turn until the router finds every path. A set no way
/// routes is refused, naming the sizes of the instances on the net that found no path, with the
/// nearest other sizes (`recipe::route_refusal`). The drawn cell passes the engine's own cut
/// check (`check::cuts`).
pub fn build(spec: &Spec, kit: &KitAbstracts, plan: &Plan) -> Result<Cell, String> {
    let mut last = String::new();
    for way in WAYS {
        match build_once(spec, kit, plan, way) {
            Err(e) if e.starts_with("route: ") => last = e,
            Err(e) => return Err(e),
            Ok(cell) => {
                crate::check::cuts(kit, &cell)?;
                return Ok(cell);
            }
        }
    }
    Err(crate::recipe::route_refusal(spec, plan, &last))
}

fn build_once(spec: &Spec, kit: &KitAbstracts, plan: &Plan, way: Way) -> Result<Cell, String> {
    let t = Tech::new(spec, kit)?;
    let tp = &spec.template;
    let g5 = t.grid;
    let f = frame(spec, &t)?;
    let (height, rail_w, cnt) = (f.height, um(tp.rails.width), f.cnt);
    let (x_pitch, x_off) = (f.x_pitch, f.x_off);
    let vdd_y = f.vdd_y;

    // ---- the levels, bottom to top
    let mut d = Draw::default();
    let mut row = 0i64;
    let mut tap_sites: Option<i64> = None;
    for lv in &plan.levels {
        let insts: Vec<&Inst> = lv.iter().map(|&i| &plan.insts[i]).collect();
        if insts.is_empty() {
            row += 1; // an empty level leaves its row free
            continue;
        }
        if insts.len() > 1 {
            return Err(format!("recipe {}: one primitive per level on this template", plan.name));
        }
        let inst = insts[0];
        match inst.kind {
            PrimKind::Tail => {
                if row != 0 {
                    return Err(format!("recipe {}: the tail {} must be the bottom level (its gate is on the bias track)", plan.name, inst.name));
                }
                place_tail(&mut d, &f, &t, spec, kit, inst)?;
                row += 1;
            }
            PrimKind::DiffPair => {
                if row >= tp.rows {
                    return Err(format!("recipe {}: more MOS levels than the template has rows ({})", plan.name, tp.rows));
                }
                place_pair(&mut d, &f, &t, spec, kit, inst, row)?;
                row += 1;
            }
            PrimKind::LoadPair => place_loads(&mut d, &f, &t, kit, inst)?,
            PrimKind::TapStrip => {
                if !plan.alone {
                    return Err(format!("recipe {}: the template draws the tie strips itself", plan.name));
                }
            }
        }
    }
    if plan.alone && plan.insts.len() == 1 && plan.insts[0].kind == PrimKind::TapStrip {
        tap_sites = Some(plan.insts[0].len("sites"));
    }

    // ---- width: the least even number of sites that holds everything with its side margin
    // pin stripes: the spec's track offsets from the axis, moved outward by whole tracks (all
    // alike, so partners stay mirror images) until none passes over a device's Activ: a stripe
    // over the devices would take the Via1 landings their columns need
    let pw = um(tp.pins.width);
    let mut pin_off: Vec<(String, i64)> = Vec::new();
    for net in &plan.pins {
        pin_off.push((net.clone(), pin_offset(spec, net)?));
    }
    // (`Way::landings`: nor within a Metal2 space of the Via1 landing each device column keeps)
    let mut pin_shift = 0i64;
    if let (Some(act_l), Some(inner)) = (d.left_edge("Activ.drawing"), pin_off.iter().map(|(_, o)| o.abs()).min()) {
        let land_l = if way.landings { column_landing(&d, act_l, x_pitch).map(|x| x - t.m2.width / 2 - t.m2.space) } else { None };
        while -(inner + pin_shift) * x_pitch + pw / 2 >= act_l.min(land_l.map_or(act_l, |l| l + 1)) {
            pin_shift += 1;
        }
    }
    let pin_x = |off: i64| (off.abs() + pin_shift) * off.signum() * x_pitch;
    let site = um(tp.site);
    let mut half = 0;
    for s in d.shapes.iter().chain(d.device_shapes.iter()) {
        let m = side_margin(spec, &t, &s.layer);
        half = half.max(s.rect.x1 + m).max(-s.rect.x0 + m);
    }
    for (_, off) in &pin_off {
        half = half.max(pin_x(*off).abs() + pw / 2 + side_margin(spec, &t, M2));
    }
    let mut k = (2 * half + site - 1) / site;
    if tp.site_count_even && k % 2 == 1 {
        k += 1;
    }
    if let Some(n) = tap_sites {
        k = n;
    }
    let width = k * site;
    let axis = snap_down(width / 2, g5);
    if tap_sites.is_none() && (axis - x_off).rem_euclid(x_pitch) != 0 {
        return Err("spec: the mirror axis is not on a Metal2 track".into());
    }
    let shift = |s: &Shape| Shape { layer: s.layer.clone(), rect: s.rect.translate(axis, 0), net: s.net.clone() };
    let mut shapes: Vec<Shape> = d.shapes.iter().map(shift).collect();
    let device_shapes: Vec<Shape> = d.device_shapes.iter().map(shift).collect();
    let instances: Vec<Instance> = d.instances.iter().map(|i| Instance { x: i.x + axis, ..i.clone() }).collect();

    // ---- template: rails, tie strips, bias rail, pin stripes, boundary
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    let rail = |y: Nm| Rect::new(0, y - f.rail_h, width, y - f.rail_h + rail_w);
    let rail_nets: Vec<(&str, Nm)> = vec![("VSS", 0), ("VDD", vdd_y), ("VSS", height)];
    for &(net, y) in &rail_nets {
        let use_ = if net == "VSS" { "GROUND" } else { "POWER" };
        shapes.push(Shape::new(M1, rail(y), Some(net)));
        pins.push(Pin { name: net.into(), direction: "INOUT".into(), use_: use_.into(), layer: M1.into(), rect: rail(y) });
    }
    // tap_strip on each VSS line: Activ and pSD strips centred on the line, contacts on it at
    // the site centres; pSD past the strip's ends by its enclosure of P+ Activ (pSD.c1), as the
    // kit's cells draw theirs past their edges: a neighbour's strip merges with it
    for &(net, y) in &rail_nets {
        if net != "VSS" {
            continue;
        }
        shapes.push(Shape::new("Activ.drawing", Rect::new(0, y - f.tie_act_half, width, y + f.tie_act_half), None));
        shapes.push(Shape::new("pSD.drawing", Rect::new(-t.psd_c1, y - f.tie_psd_half, width + t.psd_c1, y + f.tie_psd_half), None));
        for i in 0..k {
            shapes.push(Shape::new("Cont.drawing", Rect::centered(site / 2 + i * site, y, cnt, cnt), Some("VSS")));
        }
    }
    let bw = um(tp.bias.width);
    let by = f.track_y(tp.bias.track);
    let bias_rect = Rect::new(0, by - bw / 2, width, by - bw / 2 + bw);
    shapes.push(Shape::new(M3, bias_rect, Some(&tp.bias.net)));
    pins.push(Pin { name: tp.bias.net.clone(), direction: "INPUT".into(), use_: "ANALOG".into(), layer: M3.into(), rect: bias_rect });
    if pw < t.m2.width {
        return Err("spec: pin stripes narrower than a Metal2 wire".into());
    }
    let (ylo, yhi) = (f.track_y(tp.pins.track_lo) - t.m2.ext, f.track_y(tp.pins.track_hi) + t.m2.ext);
    let mut stripes = Vec::new();
    for (net, off) in &pin_off {
        let dir = if net.starts_with("out") { "OUTPUT" } else { "INPUT" };
        let x = axis + pin_x(*off);
        let r = Rect::new(x - pw / 2, ylo, x - pw / 2 + pw, yhi);
        if r.x0 < 0 || r.x1 > width {
            return Err(format!("pin {net}: its stripe lies outside the {} um cell", width as f64 / 1000.0));
        }
        shapes.push(Shape::new(M2, r, Some(net.as_str())));
        pins.push(Pin { name: net.clone(), direction: dir.into(), use_: "SIGNAL".into(), layer: M2.into(), rect: r });
        stripes.push((x, r));
    }

    // ---- LEF OBS (cells with pin stripes) and the windows that keep the pins reachable
    let cellbox = Rect::new(0, 0, width, height);
    let w3 = t.m3.width;
    let patch = snap_up(((t.m3.min_area + w3 as i128 - 1) / w3 as i128) as Nm, g5);
    let reach3 = t.m3.ext + (patch - 2 * t.m3.ext).max(0);
    let mut windows = Vec::new();
    for (x, _) in &stripes {
        for &j in &tp.obs.access_tracks {
            let y = f.track_y(j);
            windows.push(Rect::new(x - reach3, y - w3 / 2, x + reach3, y - w3 / 2 + w3).grow(t.m3.wide_space));
        }
    }
    let m2_gap = (x_pitch - pw).max(t.m2.wide_space + (t.m2.width - pw).max(0) / 2 + g5);
    let mut obs = Vec::new();
    if !stripes.is_empty() {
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
    }

    // ---- route
    let mut routes_shapes = Vec::new();
    let mut extra_shapes = Vec::new();
    if tap_sites.is_none() {
        let mut xs: Vec<Nm> = (0..).map(|i| x_off + i * x_pitch).take_while(|&x| x <= width).collect();
        xs.extend(d.extra_x.iter().map(|x| x + axis));
        xs.sort();
        xs.dedup();
        let ys: Vec<Nm> = (0..).map(|j| f.track_y(j)).take_while(|&y| y <= height).collect();
        let axis_idx = xs.iter().position(|&x| x == axis).ok_or("internal: the axis is no grid line")?;
        let grid = t.grid(xs, ys, axis_idx);
        let mut fixed: Vec<Shape> = shapes.iter().chain(device_shapes.iter()).cloned().collect();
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
        // the recipe's order first; a net that finds no route moves to the front and the whole
        // cell is routed again, at most once per net (a count, not a time)
        let mut order: Vec<(String, Option<String>)> = plan
            .symmetric
            .iter()
            .map(|n| (n.clone(), None))
            .chain(plan.partners.iter().map(|(a, b)| (a.clone(), Some(b.clone()))))
            .collect();
        let mut router;
        let mut tries = 0;
        loop {
            router = Router::new(grid.clone(), &fixed);
            router.own_aware = way.own_aware;
            router.fill = way.fill;
            if way.access != Access::None {
                let nets: Vec<String> = order.iter().flat_map(|(a, b)| std::iter::once(a.clone()).chain(b.clone())).collect();
                router.reserve_access(&nets, way.access).map_err(|e| format!("route: {}", e.0))?;
            }
            let mut failed = None;
            for (k, (net, partner)) in order.iter().enumerate() {
                let r = match partner {
                    None => router.route(net, Sym::SelfSym),
                    Some(b) => router.route(net, Sym::None).and_then(|_| router.mirror_to(net, b)),
                };
                if let Err(e) = r {
                    failed = Some((k, e.0));
                    break;
                }
            }
            match failed {
                None => break,
                Some((k, e)) => {
                    tries += 1;
                    if k == 0 || tries >= order.len() {
                        return Err(format!("route: {e}"));
                    }
                    let item = order.remove(k);
                    order.insert(0, item);
                }
            }
        }
        let fixed_nets: Vec<Shape> = fixed.iter().filter(|s| s.net.is_some()).cloned().collect();
        extra_shapes = router.fix_min_area(&fixed_nets).map_err(|e| format!("route: {}", e.0))?;
        let routed: Vec<String> = router.routes.keys().cloned().collect();
        router.check_own(&routed).map_err(|e| format!("route: {}", e.0))?;
        for (net, r) in &router.routes {
            routes_shapes.extend(route_shapes(&router.grid, r, net));
        }
    }
    shapes.extend(routes_shapes);
    shapes.extend(extra_shapes);

    // a primitive alone: each of its nets labelled on a Metal1 terminal, and a LEF pin there
    if plan.alone {
        let mut nets: Vec<String> = plan.insts.iter().flat_map(|i| i.nets.values().cloned()).collect();
        nets.sort();
        nets.dedup();
        for net in nets {
            if net == "VDD" || net == "VSS" || net == tp.bias.net {
                continue;
            }
            let mut cands: Vec<Rect> = shapes.iter().chain(device_shapes.iter())
                .filter(|s| s.layer == M1 && s.net.as_deref() == Some(net.as_str()))
                .map(|s| s.rect)
                .collect();
            cands.sort_by_key(|r| (r.x0, r.y0));
            let r = *cands.first().ok_or_else(|| format!("net {net} has no Metal1 terminal to label"))?;
            pins.push(Pin { name: net.clone(), direction: "INOUT".into(), use_: "SIGNAL".into(), layer: M1.into(), rect: r });
        }
    }

    // pin purpose shapes and labels (one label per pin shape; the rails at the axis)
    for pin in &pins {
        let purpose = pin.layer.replace(".drawing", ".pin");
        shapes.push(Shape::new(&purpose, pin.rect, Some(&pin.name)));
        let text_layer = pin.layer.replace(".drawing", ".text");
        let rail_like = pin.rect.w() == width;
        let (lx, ly) = if rail_like { (axis, pin.rect.cy()) } else { (pin.rect.cx(), pin.rect.cy()) };
        labels.push(Label { layer: text_layer, text: pin.name.clone(), x: lx, y: ly });
    }
    shapes.push(Shape::new("prBoundary.boundary", cellbox, None));
    shapes.sort();
    shapes.dedup();
    labels.sort();

    let mut partners = plan.partners.clone();
    partners.sort();
    let mut self_symmetric = plan.symmetric.clone();
    self_symmetric.extend(["VSS".to_string(), "VDD".to_string()]);
    self_symmetric.sort();
    self_symmetric.dedup();
    Ok(Cell {
        name: plan.name.clone(),
        width,
        height,
        axis,
        shapes,
        labels,
        pins,
        instances,
        device_shapes,
        partners,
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
