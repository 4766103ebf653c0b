//! The CML buffer template: an NMOS differential pair on a tail source, rppd loads, a tap.
//!
//! Layout, bottom to top, about the mirror axis x = width / 2:
//! * VSS rail (Metal1, on y = 0) and the substrate tap(s) touching it;
//! * the tail device, centred on the axis, gate contact below it on the bias track so that the
//!   vbias route is a via stack onto the Metal3 bias rail; its drain column sits on the axis;
//! * the pair: left device (gate inp, drain outn), right device its mirror (inn, outp); source
//!   columns strapped by a Metal1 bar below each, gate fingers joined by a poly bar above with
//!   one contact over the drain column;
//! * the rppd loads in the outer columns, pads on horizontal tracks, top pads to the VDD rail.
//! Every vertical position follows from the kit's rules (no number here is a rule value) and
//! is snapped to the horizontal track grid where the router must reach it.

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
    pub fn device_requests(&self, spec: &Spec) -> Vec<DeviceRequest> {
        let m = |pcell: &str, kv: &[(&str, &str)]| DeviceRequest {
            pcell: pcell.to_string(),
            params: kv.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
        };
        let tap_w = format!("{}u", spec.template.tap.w);
        let tap_l = format!("{}u", spec.template.tap.l);
        let mut v = vec![
            m("nmos", &[("w", &self.pair_w), ("l", &self.pair_l), ("ng", &self.pair_ng)]),
            m("nmos", &[("w", &self.tail_w), ("l", &self.tail_l), ("ng", &self.tail_ng)]),
            m("rppd", &[("w", &self.load_w), ("l", &self.load_l)]),
            m("ptap1", &[("w", &tap_w), ("l", &tap_l)]),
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

pub fn build(spec: &Spec, kit: &KitAbstracts, p: &Params, fault: Fault) -> Result<Cell, String> {
    p.validate()?;
    let t = Tech::new(spec, kit)?;
    let tp = &spec.template;
    let g5 = t.grid;
    let lib = spec.kit.device_library.as_str();
    let height = um(tp.height);
    let y_pitch = um(tp.y_pitch);
    let y_off = um(tp.y_offset);
    let x_pitch = um(tp.x_pitch);
    let track_y = |j: i64| y_off + j * y_pitch;
    // smallest track at or above y
    let track_at_or_above = |y: Nm| -> i64 { (y - y_off + y_pitch - 1).div_euclid(y_pitch) };
    let rail_w = um(tp.rails.width);
    let vss_y = um(tp.rails.vss_y);
    let vdd_y = um(tp.rails.vdd_y);
    if vdd_y != height {
        return Err("spec: the VDD rail must sit on the top boundary".into());
    }
    let rail_top = vss_y + rail_w / 2;
    let rail_bot = vdd_y - rail_w / 2;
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
    let tap_abs = kit.device(req.iter().find(|r| r.pcell == "ptap1").unwrap())?;
    let res_abs = find("rppd", &p.load_w, &p.load_l)?;

    let mut d = Draw { shapes: vec![], device_shapes: vec![], instances: vec![] };
    // gate contact pad: wide enough for an end-cap enclosure, tall enough for M1's minimum area
    let cnt = t.cnt_a;
    let pad_w = t.m1.ext * 2;
    // even multiples of the grid, so the pad centred on a track stays on the grid
    let pad_h = snap_up(((t.m1_d + pad_w as i128 - 1) / pad_w as i128) as Nm, 2 * g5).max(w1);
    let poly_half = cnt / 2 + t.cnt_d;

    // ---- tail: gate contact on the bias track, below the device, on the axis
    let j_bias = tp.bias.track;
    let y_tg = track_y(j_bias);
    if y_tg - pad_h / 2 < rail_top + t.m1_e {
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
        // source columns off the track grid get a tab toward the axis onto the nearest track
        for sc in scols {
            if let Some(tab) = access_tab(&sc, &dcol, x_pitch, w1, t.m1.ext, t.m1_b, track_y(track_at_or_above(sc.y0)))? {
                d.add(M1, tab, Some("VSS"));
            }
        }
    }

    // ---- pair: source bar on a track above the tail, devices above it
    let j_s = track_at_or_above(tail_top + t.m1_b + w1 / 2);
    let y_s = track_y(j_s);
    let pair_y0 = snap_up(y_s + w1 / 2 + t.m1_b - pair.activ.y0, g5);
    let pair_top = pair_y0 + pair.activ.y1;
    // drain column offset from the axis: whole x tracks, Activ of the two devices Act_b apart
    let act_right = pair.activ.x1 - pair.dcx();
    let mut dx = x_pitch;
    while -dx + act_right > -(t.act_b + 1) / 2 {
        dx += x_pitch;
    }
    let j_pg = track_at_or_above((pair_top + t.m1_b + pad_h / 2).max(pair_top + t.cnt_e + cnt / 2));
    let y_pg = track_y(j_pg);
    if y_pg + pad_h / 2 + t.m1_e > rail_bot {
        return Err(format!(
            "the pair does not fit under the VDD rail: pair_w {} and tail_w {} need more than the {} um cell height (use more fingers or narrower devices)",
            p.pair_w, p.tail_w, tp.height
        ));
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
        // source strap: a bar on the source track, each source column extended down to it
        let bar = Rect::new(scols[0].x0.min(scols[1].x0), y_s - w1 / 2, scols[0].x1.max(scols[1].x1), y_s - w1 / 2 + w1);
        d.add(M1, bar, Some("tail"));
        for s in scols {
            d.add(M1, Rect::new(s.x0, bar.y0, s.x1, s.y0.max(bar.y1)), Some("tail"));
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

    // ---- loads: rppd in the outer columns, pads on tracks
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
    // right-most origin keeping pSD and SalBlock clear of the pair's Activ
    let res_x0 = snap_down((pair_left_act - t.psd_d - psd.x1).min(pair_left_act - t.sal_d - sal.x1).min(pair_left_act - t.psd_d - ext_b.x1), g5);
    let bot_pad = res_m1[0];
    let top_pad = res_m1[1];
    let j_rb = track_at_or_above((rail_top + t.m1_e + bot_pad.h() / 2).max(0));
    let res_y0 = track_y(j_rb) - bot_pad.cy();
    let top_c = res_y0 + top_pad.cy();
    if res_y0 + top_pad.y1 + t.m1_e > rail_bot {
        return Err(format!("the load rppd l={} does not fit the {} um cell height", p.load_l, tp.height));
    }
    for (side, (out, name)) in [(-1i64, ("outn", "RL1")), (1, ("outp", "RL2"))] {
        let mirror = side > 0;
        let x0 = if mirror { -res_x0 } else { res_x0 };
        let tr = |r: &Rect| -> Rect { let m = if mirror { r.mirror_x(0) } else { *r }; m.translate(x0, res_y0) };
        let (bp, tpd) = (tr(&bot_pad), tr(&top_pad));
        let o = out.to_string();
        d.place(name, lib, res_abs, x0, res_y0, mirror, &|r: &Rect| {
            let pr = tr(r);
            Some(if pr == bp { o.clone() } else if pr == tpd { "VDD".to_string() } else { "?".to_string() })
        });
        // the top pad reaches a track if it does not hold one
        if (top_c - y_off).rem_euclid(y_pitch) != 0 {
            let j = track_at_or_above(tpd.y1);
            let yj = track_y(j);
            if yj + w1 / 2 + t.m1_e > rail_bot {
                return Err(format!("the load rppd l={}: its top pad cannot reach a track below the VDD rail", p.load_l));
            }
            d.add(M1, Rect::new(tpd.x0, tpd.y0, tpd.x1, yj + w1 / 2), Some("VDD"));
        }
    }

    // ---- taps, where the spec puts them
    for (k, pos) in tp.tap.positions.iter().enumerate() {
        let (x, y) = (um(pos[0]), vss_y + um(pos[1]));
        d.place(&format!("RT{}", k + 1), lib, tap_abs, x, y, false, &|_r: &Rect| Some("VSS".to_string()));
    }

    // ---- width: the least odd number of sites that holds everything with the margin
    let site = um(tp.site);
    let margin = um(tp.cell_margin);
    let reach = d
        .shapes
        .iter()
        .chain(d.device_shapes.iter())
        .map(|s| s.rect.x1.max(-s.rect.x0))
        .max()
        .unwrap();
    let mut k = ((2 * (reach + margin)) + site - 1) / site;
    if tp.site_count_odd && k % 2 == 0 {
        k += 1;
    }
    let width = k * site;
    let axis = width / 2;
    let x_off = um(tp.x_offset);
    if (axis - x_off).rem_euclid(x_pitch) != 0 {
        return Err("spec: the mirror axis is not on a Metal2 track".into());
    }
    // shift everything to cell coordinates
    let shift = |s: &Shape| Shape { layer: s.layer.clone(), rect: s.rect.translate(axis, 0), net: s.net.clone() };
    let mut shapes: Vec<Shape> = d.shapes.iter().map(shift).collect();
    let device_shapes: Vec<Shape> = d.device_shapes.iter().map(shift).collect();
    let instances: Vec<Instance> = d.instances.iter().map(|i| Instance { x: i.x + axis, ..i.clone() }).collect();

    // ---- template metal: rails, bias rail, pin stripes, boundary
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    let rail = |y: Nm| Rect::new(0, y - rail_w / 2, width, y - rail_w / 2 + rail_w);
    for (net, y, use_) in [("VSS", vss_y, "GROUND"), ("VDD", vdd_y, "POWER")] {
        shapes.push(Shape::new(M1, rail(y), Some(net)));
        pins.push(Pin { name: net.into(), direction: "INOUT".into(), use_: use_.into(), layer: M1.into(), rect: rail(y) });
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
    for (net, off, dir) in [
        ("inp", tp.pins.inp, "INPUT"), ("inn", tp.pins.inn, "INPUT"),
        ("outn", tp.pins.outn, "OUTPUT"), ("outp", tp.pins.outp, "OUTPUT"),
    ] {
        let x = x_off + (axis_i + off) * x_pitch;
        let r = Rect::new(x - pw / 2, ylo, x - pw / 2 + pw, yhi);
        shapes.push(Shape::new(M2, r, Some(net)));
        pins.push(Pin { name: net.into(), direction: dir.into(), use_: "SIGNAL".into(), layer: M2.into(), rect: r });
    }

    // ---- route
    let nx = ((width - x_off) + x_pitch - 1) / x_pitch;
    let xs: Vec<Nm> = (0..nx).map(|i| x_off + i * x_pitch).filter(|&x| x < width).collect();
    let ys: Vec<Nm> = (0..).map(|j| track_y(j)).take_while(|&y| y <= height).collect();
    let grid = t.grid(xs, ys, axis_i as usize);
    let fixed: Vec<Shape> = shapes.iter().chain(device_shapes.iter()).cloned().collect();
    let mut router = Router::new(grid, &fixed);
    let partners = vec![("inp".to_string(), "inn".to_string()), ("outn".to_string(), "outp".to_string())];
    let self_sym = vec!["vbias".to_string(), "tail".to_string(), "VSS".to_string(), "VDD".to_string()];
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
    let extra = router.fix_min_area(&fixed).map_err(|e| format!("route: {}", e.0))?;
    for (net, r) in &router.routes {
        shapes.extend(route_shapes(&router.grid, r, net));
    }
    shapes.extend(extra);

    // pin purpose shapes and labels
    for pin in &pins {
        let purpose = pin.layer.replace(".drawing", ".pin");
        shapes.push(Shape::new(&purpose, pin.rect, Some(&pin.name)));
        let text_layer = pin.layer.replace(".drawing", ".text");
        let (lx, ly) = if pin.layer == M2 { (pin.rect.cx(), pin.rect.cy()) } else { (axis, pin.rect.cy()) };
        labels.push(Label { layer: text_layer, text: pin.name.clone(), x: lx, y: ly });
    }
    shapes.push(Shape::new("prBoundary.boundary", Rect::new(0, 0, width, height), None));
    shapes.sort();
    shapes.dedup();
    labels.sort();

    let mut nets_pairs = partners.clone();
    nets_pairs.sort();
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
        self_symmetric: self_sym,
    })
}
