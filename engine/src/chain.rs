//! A chain of abutted cells: stage k's outp/outn drive stage k+1's inp/inn, routed by the same
//! grid router over the stages' own shapes.

use crate::cell::{Cell, Instance, Pin};
use crate::geom::{um, Nm, Rect};
use crate::kit::KitAbstracts;
use crate::route::{route_shapes, Router, Sym};
use crate::shape::{Label, Shape};
use crate::spec::Spec;
use crate::tech::Tech;

pub fn build(spec: &Spec, kit: &KitAbstracts, cell: &Cell, stages: usize, name: &str) -> Result<Cell, String> {
    if stages < 2 {
        return Err("a chain has two stages or more".into());
    }
    let t = Tech::new(spec, kit)?;
    let tp = &spec.template;
    let width = cell.width * stages as Nm;
    let height = cell.height;
    // net of stage k's pin in the chain
    let chain_net = |k: usize, pin: &str| -> String {
        let last = k == stages;
        match pin {
            "inp" | "inn" if k == 1 => pin.to_string(),
            "inp" => format!("n{}p", k - 1),
            "inn" => format!("n{}n", k - 1),
            "outp" | "outn" if last => pin.to_string(),
            "outp" => format!("n{k}p"),
            "outn" => format!("n{k}n"),
            p if p == tp.bias.net || p == "VDD" || p == "VSS" => p.to_string(),
            other => format!("s{k}.{other}"),
        }
    };
    let mut fixed = Vec::new();
    let mut instances = Vec::new();
    for k in 1..=stages {
        let dx = cell.width * (k as Nm - 1);
        for s in cell.shapes.iter().chain(cell.device_shapes.iter()) {
            fixed.push(Shape {
                layer: s.layer.clone(),
                rect: s.rect.translate(dx, 0),
                net: s.net.as_ref().map(|n| chain_net(k, n)),
            });
        }
        instances.push(Instance {
            name: format!("X{k}"),
            library: String::new(),
            pcell: cell.name.clone(),
            params: Default::default(),
            x: dx,
            y: 0,
            mirror: false,
        });
    }
    let x_pitch = um(tp.x_pitch);
    let x_off = um(tp.x_offset);
    let y_pitch = um(tp.y_pitch);
    let y_off = um(tp.y_offset);
    let xs: Vec<Nm> = (0..).map(|i| x_off + i * x_pitch).take_while(|&x| x < width).collect();
    let ys: Vec<Nm> = (0..).map(|j| y_off + j * y_pitch).take_while(|&y| y <= height).collect();
    let grid = t.grid(xs, ys, 0);
    let mut router = Router::new(grid, &fixed);
    let mut nets = Vec::new();
    for k in 1..stages {
        nets.push(format!("n{k}p"));
        nets.push(format!("n{k}n"));
    }
    for n in &nets {
        router.route(n, Sym::None).map_err(|e| format!("chain route: {}", e.0))?;
    }
    let extra = router.fix_min_area(&fixed).map_err(|e| format!("chain route: {}", e.0))?;
    let mut shapes = Vec::new();
    for (n, r) in &router.routes {
        shapes.extend(route_shapes(&router.grid, r, n));
    }
    shapes.extend(extra);
    // the chain's own pins: the first stage's inputs, the last stage's outputs, the rails
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    for p in &cell.pins {
        let k = match p.name.as_str() {
            "inp" | "inn" => 1,
            "outp" | "outn" => stages,
            _ => 0,
        };
        let rect = if k == 0 {
            Rect::new(0, p.rect.y0, width, p.rect.y1)
        } else {
            p.rect.translate(cell.width * (k as Nm - 1), 0)
        };
        pins.push(Pin { rect, ..p.clone() });
        let text_layer = p.layer.replace(".drawing", ".text");
        let lx = if k == 0 { width / 2 } else { rect.cx() };
        labels.push(Label { layer: text_layer, text: p.name.clone(), x: lx, y: rect.cy() });
    }
    shapes.push(Shape::new("prBoundary.boundary", Rect::new(0, 0, width, height), None));
    shapes.sort();
    shapes.dedup();
    labels.sort();
    Ok(Cell {
        name: name.to_string(),
        width,
        height,
        axis: width / 2,
        shapes,
        labels,
        pins,
        instances,
        device_shapes: fixed,
        partners: vec![],
        self_symmetric: vec![],
        obs: vec![],
        lef_class: "BLOCK".into(),
        site: None,
    })
}
