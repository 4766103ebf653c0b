//! Pitail's grid router.
//!
//! # The grid
//! Tracks come from the spec: vertical tracks at `x = x_offset + i * x_pitch`, horizontal tracks
//! at `y = y_offset + j * y_pitch`. A node is (layer, i, j). Invariants the cell builder keeps:
//! * the mirror axis `x = width / 2` is a grid line (`axis_i`) and the lines lie in mirror pairs
//!   about it (the tracks, and any line added through a terminal with its mirror image), so
//!   mirroring maps lines onto lines (`i -> 2 * axis_i - i`);
//! * every terminal a net must reach holds at least one node centre on its routing layer;
//! * wires are as wide as a via plus its side enclosure and run past a node by half a via plus
//!   the end-cap enclosure, all from the kit's rule values, so any node a wire touches can take a
//!   via without a separate pad.
//!
//! # Routing
//! Each net is routed as a tree: a Dijkstra wave from everything already connected to the
//! nearest unconnected terminal, repeated. A move (wire edge or via) is legal only if the metal
//! and cut it adds keep the kit's spacing to every shape of every other net, fixed or routed.
//! Symmetry (ALIGN's way): a net with a partner is routed once and its partner gets the mirror
//! image; a self-symmetric net is routed on the left half (x <= axis), reaching the axis when no
//! terminal lies on it, and united with its mirror. The mirrored geometry is checked like any other.
//!
//! A route is then judged as a whole against its own net: two parts of its metal nearer than the
//! spacing rule with the gap between them not filled by the net's own metal (a notch) are joined
//! by a fill (the gap, at least a wire wide, clear of every other net), as a router patches a
//! notch; two of its cuts on one via layer nearer than the via spacing (or overlapping, which
//! the kit reads as one cut of the wrong size) cannot be filled. What stays is torn up: the
//! offending wire or via is banned for the net and the net routed again.

use crate::geom::{snap_up, Nm, Rect};
use crate::shape::Shape;
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

#[derive(Clone, Debug)]
pub struct RouteLayer {
    /// kit layer name of the metal, e.g. "Metal1.drawing"
    pub name: String,
    pub width: Nm,
    /// the kit's least width of a shape on the layer (a neck where two shapes of a net meet
    /// corner to corner must not be narrower)
    pub min_width: Nm,
    /// extension of a wire past a node (half a via + end-cap enclosure)
    pub ext: Nm,
    pub space: Nm,
    /// shapes wider than this need `wide_space`
    pub wide_width: Nm,
    pub wide_space: Nm,
    pub min_area: i128,
    pub horizontal: bool,
    pub vertical: bool,
    pub cost_h: u32,
    pub cost_v: u32,
}

#[derive(Clone, Debug)]
pub struct ViaLayer {
    pub name: String,
    pub size: Nm,
    pub space: Nm,
    pub cost: u32,
}

#[derive(Clone, Debug)]
pub struct Grid {
    pub xs: Vec<Nm>,
    pub ys: Vec<Nm>,
    pub layers: Vec<RouteLayer>,
    /// vias[k] joins layers[k] and layers[k + 1]
    pub vias: Vec<ViaLayer>,
    pub axis_i: usize,
    pub mfg_grid: Nm,
}

pub type Node = (usize, usize, usize); // (layer, i, j)

/// Tear-up-and-reroute rounds per net: a count, not a time.
pub const MAX_ATTEMPTS: usize = 24;

/// Rounds of notch fills on one route (a fill may leave a notch of its own): a count.
pub const FILL_ROUNDS: usize = 4;

/// What the wave adds to a move whose metal comes nearer than the spacing to the net's own metal
/// without touching it (a notch to fill or tear up): a path clear of its own net is taken when
/// there is one.
pub const NOTCH_COST: u32 = 100;

/// How many of the last cuts on a path the wave keeps to measure the next cut against: a count.
pub const PATH_CUTS: usize = 8;

/// How many of its own net's nearest shapes a run below the minimum area may be joined to when it
/// cannot grow alone: a count.
pub const JOIN_TRIES: usize = 4;

/// What a move pays for taking the Metal2 or Metal3 node over another net's Metal1 terminal.
pub const ACCESS_COST: u32 = 60;

/// The net's own geometry a wave measures its moves against: its terminals and the route so far
/// (for a self-symmetric net with the route's mirror image), metal by layer and cuts by via layer.
struct Own {
    metal: Vec<Vec<Rect>>,
    cuts: Vec<Vec<Rect>>,
    mirror_axis: Option<Nm>,
}

/// How the wave keeps each net's way out of its Metal1 terminals (`Router::access`).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Access {
    None,
    /// the Metal2 and Metal3 nodes over the terminal's nodes
    Node,
    /// Metal2 a spacing clear of the Via1 landings on the terminal's nodes
    Zone,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sym {
    /// no symmetry constraint
    None,
    /// the net is its own mirror image
    SelfSym,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct NetRoute {
    /// wire edges, each (a, b) with a < b, same layer, neighbouring nodes
    pub edges: BTreeSet<(Node, Node)>,
    /// vias, by the lower node
    pub vias: BTreeSet<Node>,
    /// nodes used (for bookkeeping)
    pub nodes: BTreeSet<Node>,
    /// metal that joins two parts of the route across a notch: (layer, rectangle)
    pub fills: BTreeSet<(usize, Rect)>,
}

impl NetRoute {
    /// Add a node path (neighbours on one layer: a wire edge; on adjacent layers: a via).
    pub fn add_path(&mut self, path: &[Node]) {
        for w in path.windows(2) {
            let (a, b) = (w[0], w[1]);
            if a.0 == b.0 {
                self.edges.insert(if a < b { (a, b) } else { (b, a) });
            } else {
                self.vias.insert(if a.0 < b.0 { a } else { b });
            }
        }
        self.nodes.extend(path.iter().copied());
    }
}

impl Grid {
    pub fn x(&self, i: usize) -> Nm {
        self.xs[i]
    }
    pub fn y(&self, j: usize) -> Nm {
        self.ys[j]
    }
    pub fn mirror(&self, n: Node) -> Node {
        (n.0, 2 * self.axis_i - n.1, n.2)
    }
    /// Metal rectangle of a wire edge.
    pub fn edge_rect(&self, a: Node, b: Node) -> Rect {
        let l = &self.layers[a.0];
        let (x0, x1) = (self.x(a.1).min(self.x(b.1)), self.x(a.1).max(self.x(b.1)));
        let (y0, y1) = (self.y(a.2).min(self.y(b.2)), self.y(a.2).max(self.y(b.2)));
        if a.2 == b.2 {
            Rect::new(x0 - l.ext, y0 - l.width / 2, x1 + l.ext, y0 - l.width / 2 + l.width)
        } else {
            Rect::new(x0 - l.width / 2, y0 - l.ext, x0 - l.width / 2 + l.width, y1 + l.ext)
        }
    }
    /// Metal landing of a via on layer `l` at node (i, j): long along the layer's direction.
    pub fn pad_rect(&self, l: usize, i: usize, j: usize) -> Rect {
        let ly = &self.layers[l];
        let (x, y) = (self.x(i), self.y(j));
        if ly.horizontal {
            Rect::new(x - ly.ext, y - ly.width / 2, x + ly.ext, y - ly.width / 2 + ly.width)
        } else {
            Rect::new(x - ly.width / 2, y - ly.ext, x - ly.width / 2 + ly.width, y + ly.ext)
        }
    }
    pub fn cut_rect(&self, k: usize, i: usize, j: usize) -> Rect {
        let s = self.vias[k].size;
        Rect::centered(self.x(i), self.y(j), s, s)
    }
    fn neighbours(&self, n: Node) -> Vec<(Node, u32, bool)> {
        // (next, cost, is_via)
        let (l, i, j) = n;
        let ly = &self.layers[l];
        let mut v = Vec::new();
        if ly.horizontal {
            if i > 0 { v.push(((l, i - 1, j), ly.cost_h, false)); }
            if i + 1 < self.xs.len() { v.push(((l, i + 1, j), ly.cost_h, false)); }
        }
        if ly.vertical {
            if j > 0 { v.push(((l, i, j - 1), ly.cost_v, false)); }
            if j + 1 < self.ys.len() { v.push(((l, i, j + 1), ly.cost_v, false)); }
        }
        if l > 0 { v.push(((l - 1, i, j), self.vias[l - 1].cost, true)); }
        if l + 1 < self.layers.len() { v.push(((l + 1, i, j), self.vias[l].cost, true)); }
        v
    }
}

/// One element of a route: a wire edge or a via (by its lower node).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Elem {
    Edge(Node, Node),
    Via(Node),
    /// a notch fill (layer, rectangle)
    Fill(usize, Rect),
}

impl Elem {
    pub fn of(a: Node, b: Node) -> Elem {
        if a.0 == b.0 {
            if a < b { Elem::Edge(a, b) } else { Elem::Edge(b, a) }
        } else if a.0 < b.0 {
            Elem::Via(a)
        } else {
            Elem::Via(b)
        }
    }
    pub fn mirror(&self, g: &Grid) -> Elem {
        match *self {
            Elem::Edge(a, b) => Elem::of(g.mirror(a), g.mirror(b)),
            Elem::Via(n) => Elem::Via(g.mirror(n)),
            Elem::Fill(l, r) => Elem::Fill(l, r.mirror_x(g.x(g.axis_i))),
        }
    }
}

/// Geometry of each route element.
pub fn route_elements(grid: &Grid, r: &NetRoute, net: &str) -> Vec<(Elem, Shape)> {
    let mut out = Vec::new();
    for &(a, b) in &r.edges {
        out.push((Elem::Edge(a, b), Shape::new(&grid.layers[a.0].name, grid.edge_rect(a, b), Some(net))));
    }
    for &(l, i, j) in &r.vias {
        let e = Elem::Via((l, i, j));
        out.push((e, Shape::new(&grid.vias[l].name, grid.cut_rect(l, i, j), Some(net))));
        out.push((e, Shape::new(&grid.layers[l].name, grid.pad_rect(l, i, j), Some(net))));
        out.push((e, Shape::new(&grid.layers[l + 1].name, grid.pad_rect(l + 1, i, j), Some(net))));
    }
    for &(l, rect) in &r.fills {
        out.push((Elem::Fill(l, rect), Shape::new(&grid.layers[l].name, rect, Some(net))));
    }
    out
}

/// Geometry a route adds.
pub fn route_shapes(grid: &Grid, r: &NetRoute, net: &str) -> Vec<Shape> {
    route_elements(grid, r, net).into_iter().map(|(_, s)| s).collect()
}

/// The region between two disjoint rectangles that a spacing check measures across.
pub fn gap_rect(a: &Rect, b: &Rect) -> Rect {
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if ox0 < ox1 {
        Rect::new(ox0, a.y1.min(b.y1), ox1, a.y0.max(b.y0))
    } else if oy0 < oy1 {
        Rect::new(a.x1.min(b.x1), oy0, a.x0.max(b.x0), oy1)
    } else {
        Rect::new(a.x1.min(b.x1), a.y1.min(b.y1), a.x0.max(b.x0), a.y0.max(b.y0))
    }
}

pub fn clip(r: &Rect, to: &Rect) -> Option<Rect> {
    let c = Rect { x0: r.x0.max(to.x0), y0: r.y0.max(to.y0), x1: r.x1.min(to.x1), y1: r.y1.min(to.y1) };
    if c.x0 < c.x1 && c.y0 < c.y1 { Some(c) } else { None }
}

pub struct Router {
    pub grid: Grid,
    /// every shape on a routing or via layer, with its net (None blocks every net)
    pub obstacles: Vec<Shape>,
    pub routes: BTreeMap<String, NetRoute>,
    /// the wave measures each move against the net's own geometry too (`own_cost`): no cut near
    /// another of the net's cuts, a path clear of its own metal preferred
    pub own_aware: bool,
    /// the Metal2 landing of a Via1 on each node of a net's Metal1 terminal (its way out where its
    /// neighbours fence it in on Metal1), kept for that net (`own_aware` only; `reserve_access`):
    /// another net pays `ACCESS_COST` for a Metal2 or Metal3 node at one (`Access::Node`), or for
    /// Metal2 nearer than the spacing to one (`Access::Zone`)
    pub access: Vec<(String, usize, usize, Rect)>,
    /// how `access` is kept (`reserve_access`)
    pub access_kind: Access,
    /// a notch is filled (`fill_notches`) before the route is torn up
    pub fill: bool,
    /// what `fix_min_area` added
    pub extra: Vec<Shape>,
}

#[derive(Debug)]
pub struct RouteError(pub String);

impl Router {
    pub fn new(grid: Grid, shapes: &[Shape]) -> Router {
        let names: BTreeSet<&str> = grid
            .layers
            .iter()
            .map(|l| l.name.as_str())
            .chain(grid.vias.iter().map(|v| v.name.as_str()))
            .collect();
        let obstacles: Vec<Shape> = shapes.iter().filter(|s| names.contains(s.layer.as_str())).cloned().collect();
        Router { grid, obstacles, routes: BTreeMap::new(), own_aware: false, access: Vec::new(), access_kind: Access::None, fill: true, extra: Vec::new() }
    }

    fn spacing(&self, layer: &str, a: &Rect, b: &Rect) -> Nm {
        if let Some(l) = self.grid.layers.iter().find(|l| l.name == layer) {
            let wide = |r: &Rect| r.w().min(r.h()) > l.wide_width;
            if wide(a) || wide(b) { l.wide_space } else { l.space }
        } else if let Some(v) = self.grid.vias.iter().find(|v| v.name == layer) {
            v.space
        } else {
            0
        }
    }

    /// Is `rect` on `layer` for `net` clear of every other net's shape?
    pub fn clear(&self, layer: &str, rect: &Rect, net: &str) -> bool {
        self.blocker(layer, rect, net).is_none()
    }

    /// The first shape that `rect` would come too near, if any.
    pub fn blocker(&self, layer: &str, rect: &Rect, net: &str) -> Option<&Shape> {
        for s in &self.obstacles {
            if s.layer != layer {
                continue;
            }
            // the net's own shapes are judged on the finished route (see `notches`)
            if s.net.as_deref() == Some(net) {
                continue;
            }
            let d2 = rect.dist2(&s.rect);
            let sp = self.spacing(layer, rect, &s.rect) as i128;
            if d2 < sp * sp {
                return Some(s);
            }
        }
        None
    }

    fn move_ok(&self, a: Node, b: Node, is_via: bool, net: &str, limit_i: Option<usize>, banned: &BTreeSet<Elem>) -> bool {
        if let Some(li) = limit_i {
            if b.1 > li {
                return false;
            }
        }
        if banned.contains(&Elem::of(a, b)) {
            return false;
        }
        let g = &self.grid;
        if is_via {
            let lo = a.0.min(b.0);
            let (i, j) = (a.1, a.2);
            self.clear(&g.vias[lo].name, &g.cut_rect(lo, i, j), net)
                && self.clear(&g.layers[lo].name, &g.pad_rect(lo, i, j), net)
                && self.clear(&g.layers[lo + 1].name, &g.pad_rect(lo + 1, i, j), net)
        } else {
            self.clear(&g.layers[a.0].name, &g.edge_rect(a, b), net)
        }
    }

    /// Terminal groups of a net: its obstacle shapes on routing layers, joined where they touch
    /// on one layer; each group as the set of grid nodes whose centre lies in one of its shapes.
    pub fn terminal_groups(&self, net: &str, limit_i: Option<usize>) -> Result<Vec<BTreeSet<Node>>, RouteError> {
        let g = &self.grid;
        let shapes: Vec<(usize, Rect)> = self
            .obstacles
            .iter()
            .filter(|s| s.net.as_deref() == Some(net))
            .filter_map(|s| g.layers.iter().position(|l| l.name == s.layer).map(|li| (li, s.rect)))
            .collect();
        // union-find over shapes touching on the same layer
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        fn find(p: &mut Vec<usize>, x: usize) -> usize {
            let mut r = x;
            while p[r] != r { r = p[r]; }
            let mut c = x;
            while p[c] != r { let n = p[c]; p[c] = r; c = n; }
            r
        }
        for a in 0..shapes.len() {
            for b in a + 1..shapes.len() {
                if shapes[a].0 == shapes[b].0 && shapes[a].1.touches(&shapes[b].1) {
                    let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                    if ra != rb { parent[ra] = rb; }
                }
            }
        }
        let mut groups: BTreeMap<usize, BTreeSet<Node>> = BTreeMap::new();
        for (k, (li, r)) in shapes.iter().enumerate() {
            let root = find(&mut parent, k);
            let set = groups.entry(root).or_default();
            let _ = &set;
            for (i, &x) in g.xs.iter().enumerate() {
                if let Some(lim) = limit_i { if i > lim { continue; } }
                for (j, &y) in g.ys.iter().enumerate() {
                    if r.contains(x, y) {
                        set.insert((*li, i, j));
                    }
                }
            }
        }
        // a group wholly right of the axis (self-symmetric half routing) comes from the mirror;
        // any other group without a node is a terminal the router cannot reach: an error
        let mut v = Vec::new();
        for (root, set) in groups {
            if set.is_empty() {
                let members: Vec<Rect> = (0..shapes.len()).filter(|&k| find(&mut parent, k) == root).map(|k| shapes[k].1).collect();
                let right_only = limit_i.map(|li| members.iter().all(|r| r.x0 > g.xs[li])).unwrap_or(false);
                if right_only {
                    continue;
                }
                return Err(RouteError(format!("net {net}: terminal {:?} holds no grid node", members)));
            }
            v.push(set);
        }
        v.sort();
        Ok(v)
    }

    /// Route one net. `Sym::SelfSym` routes the left half and adds the mirror image.
    /// A route whose own shapes would leave a gap below the spacing rule between parts of the
    /// net (a notch, or a wire passing near a terminal it does not touch) is torn up: the
    /// offending wire or via is banned for this net and the net routed again, a bounded
    /// number of times.
    pub fn route(&mut self, net: &str, sym: Sym) -> Result<(), RouteError> {
        let mut banned: BTreeSet<Elem> = BTreeSet::new();
        for _attempt in 0..MAX_ATTEMPTS {
            let mut route = self.route_once(net, sym, &banned)?;
            let mut bad = self.notches(net, &route);
            if !bad.is_empty() && self.fill {
                let mut filled = route.clone();
                if self.fill_notches(net, sym, &mut filled) {
                    route = filled;
                    bad.clear();
                } else {
                    // tear up what the fills could not mend (never a fill: it goes with the route)
                    bad.retain(|e| !matches!(e, Elem::Fill(..)));
                }
            }
            if bad.is_empty() {
                if let Sym::SelfSym = sym {
                    self.check_legal(net, &route)?;
                }
                self.commit_shapes(net, &route);
                self.routes.insert(net.to_string(), route);
                return Ok(());
            }
            let before = banned.len();
            for e in bad {
                banned.insert(e);
                if sym == Sym::SelfSym {
                    banned.insert(e.mirror(&self.grid));
                }
            }
            if banned.len() == before {
                break;
            }
        }
        Err(RouteError(format!("net {net}: no route without a notch after {MAX_ATTEMPTS} attempts")))
    }

    fn route_once(&self, net: &str, sym: Sym, banned: &BTreeSet<Elem>) -> Result<NetRoute, RouteError> {
        let limit = if sym == Sym::SelfSym { Some(self.grid.axis_i) } else { None };
        let mut groups = self.terminal_groups(net, limit)?;
        if groups.is_empty() {
            return Err(RouteError(format!("net {net}: no terminal")));
        }
        let mut route = NetRoute::default();
        let mut tree: BTreeSet<Node> = groups.remove(0);
        while !groups.is_empty() {
            let targets: BTreeMap<Node, usize> = groups
                .iter()
                .enumerate()
                .flat_map(|(gi, s)| s.iter().map(move |n| (*n, gi)))
                .collect();
            let own = self.own(net, sym, &route);
            let found = self.wave(net, &tree, &targets, limit, banned, &own);
            let (path, hit) = found.ok_or_else(|| {
                RouteError(format!("net {net}: no legal path to {} more terminal group(s)", groups.len()))
            })?;
            route.add_path(&path);
            tree.extend(path.iter().copied());
            let g = groups.remove(hit);
            tree.extend(g);
        }
        if sym == Sym::SelfSym && !tree.iter().any(|n| n.1 == self.grid.axis_i) {
            // no terminal on the axis: the left half reaches it, so that it meets its mirror
            let targets: BTreeMap<Node, usize> = (0..self.grid.layers.len())
                .flat_map(|l| (0..self.grid.ys.len()).map(move |j| (l, j)))
                .map(|(l, j)| ((l, self.grid.axis_i, j), 0))
                .collect();
            let own = self.own(net, sym, &route);
            let (path, _) = self.wave(net, &tree, &targets, limit, banned, &own).ok_or_else(|| {
                RouteError(format!("net {net}: its left half cannot reach the mirror axis"))
            })?;
            route.add_path(&path);
        }
        if sym == Sym::SelfSym {
            let m = self.mirrored(&route);
            route.edges.extend(m.edges);
            route.vias.extend(m.vias);
            route.nodes.extend(m.nodes);
        }
        Ok(route)
    }

    /// Route elements whose metal comes nearer than the spacing to another part of the same net
    /// without the gap between them being filled by the net's own metal, and route vias whose cut
    /// comes nearer than the via spacing to another cut of the net (or overlaps it).
    pub fn notches(&self, net: &str, r: &NetRoute) -> Vec<Elem> {
        let mut bad: BTreeSet<Elem> = self.notch_pairs(net, r).into_iter().map(|(e, _, _, _)| e).collect();
        bad.extend(self.close_cuts(net, r));
        bad.into_iter().collect()
    }

    /// The net's own shapes on one layer: its fixed shapes and the route's elements there.
    fn own_rects(&self, net: &str, layer: &str, elems: &[(Elem, Shape)]) -> Vec<Rect> {
        self.obstacles
            .iter()
            .filter(|s| s.layer == layer && s.net.as_deref() == Some(net))
            .map(|s| s.rect)
            .chain(elems.iter().filter(|(_, s)| s.layer == layer).map(|(_, s)| s.rect))
            .collect()
    }

    /// Route vias whose cut lies nearer than the via layer's spacing to another cut of the same
    /// net on that layer (fixed or routed), or overlaps it without being the same cut.
    pub fn close_cuts(&self, net: &str, r: &NetRoute) -> Vec<Elem> {
        let g = &self.grid;
        let elems = route_elements(g, r, net);
        let mut bad = BTreeSet::new();
        for v in &g.vias {
            let sp = v.space as i128;
            let own = self.own_rects(net, &v.name, &elems);
            for (e, s) in elems.iter().filter(|(_, s)| s.layer == v.name) {
                if own.iter().any(|o| *o != s.rect && s.rect.dist2(o) < sp * sp) {
                    bad.insert(*e);
                }
            }
        }
        bad.into_iter().collect()
    }

    /// Notches of a route: (the route element, its layer, its metal, the own metal it comes too
    /// near), the gap between them not filled by the net's own metal.
    fn notch_pairs(&self, net: &str, r: &NetRoute) -> Vec<(Elem, usize, Rect, Rect)> {
        let g = &self.grid;
        let mut bad = Vec::new();
        let elems = route_elements(g, r, net);
        for (li, ly) in g.layers.iter().enumerate() {
            let own = self.own_rects(net, &ly.name, &elems);
            for (e, s) in elems.iter().filter(|(_, s)| s.layer == ly.name) {
                for o in &own {
                    let d2 = s.rect.dist2(o);
                    if d2 == 0 {
                        continue;
                    }
                    let sp = self.spacing(&ly.name, &s.rect, o) as i128;
                    if d2 >= sp * sp {
                        continue;
                    }
                    let gap = gap_rect(&s.rect, o);
                    let clipped: Vec<Rect> = own
                        .iter()
                        .filter_map(|x| clip(x, &gap))
                        .collect();
                    if gap.area() > 0 && union_area(&clipped) >= gap.area() {
                        continue;
                    }
                    bad.push((*e, li, s.rect, *o));
                }
            }
        }
        bad
    }

    /// Join the notches of `r` by fills (`notch_fills`), each clear of every other net, and for a
    /// self-symmetric net with its mirror image too; a fill may leave a notch of its own, filled in
    /// the next round. true when no notch and no close cut is left (r then holds the fills).
    pub fn fill_notches(&self, net: &str, sym: Sym, r: &mut NetRoute) -> bool {
        let axis = self.grid.x(self.grid.axis_i);
        for _ in 0..FILL_ROUNDS {
            if !self.close_cuts(net, r).is_empty() {
                return false;
            }
            let pairs = self.notch_pairs(net, r);
            if pairs.is_empty() {
                return true;
            }
            let before = r.fills.len();
            for (_, li, a, b) in pairs {
                let name = &self.grid.layers[li].name;
                let mut chosen = None;
                for cand in self.notch_fills(li, &a, &b) {
                    let mut all: Vec<Rect> = cand.clone();
                    if sym == Sym::SelfSym {
                        all.extend(cand.iter().map(|f| f.mirror_x(axis)));
                    }
                    let mut own = self.own_rects(net, name, &route_elements(&self.grid, r, net));
                    own.extend(all.iter().copied());
                    let minw = self.grid.layers[li].min_width;
                    let necked = all.iter().any(|f| own.iter().any(|o| o != f && f.dist2(o) == 0 && pinch(f, o, minw, &own)));
                    if all.iter().find_map(|f| self.blocker(name, f, net)).is_none() && !necked {
                        chosen = Some(all);
                        break;
                    }
                }
                let Some(all) = chosen else { return false };
                for f in all {
                    r.fills.insert((li, f));
                }
            }
            if r.fills.len() == before {
                return false;
            }
        }
        self.notches(net, r).is_empty()
    }

    /// The metal that may join a and b (same layer, same net) across the gap between them, the
    /// candidates in turn: facing each other, the gap over the span where they face, at least a
    /// wire of the layer wide and long (reaching into both, and within their joint span where
    /// that is a wire wide: no thin flap); corner to corner, an L: one of them carried on to the other's far
    /// side and a bridge as wide as the other (either way round, the smaller first). On the
    /// manufacturing grid.
    pub fn notch_fills(&self, li: usize, a: &Rect, b: &Rect) -> Vec<Vec<Rect>> {
        let w = self.grid.layers[li].width;
        let m = self.grid.mfg_grid;
        let widen = |lo: Nm, hi: Nm| -> (Nm, Nm) {
            if hi - lo >= w {
                (lo, hi)
            } else {
                let c = lo + hi;
                ((c - w).div_euclid(2), (c + w + 1).div_euclid(2))
            }
        };
        let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
        let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
        let (gx0, gx1) = (a.x1.min(b.x1), a.x0.max(b.x0));
        let (gy0, gy1) = (a.y1.min(b.y1), a.y0.max(b.y0));
        // within the span of the two where that is a wire wide (no flap beside both)
        let within = |(lo, hi): (Nm, Nm), span0: Nm, span1: Nm| -> (Nm, Nm) {
            if span1 - span0 < w || (lo >= span0 && hi <= span1) {
                (lo, hi)
            } else if lo < span0 {
                (span0, span0 + (hi - lo))
            } else {
                (span1 - (hi - lo), span1)
            }
        };
        let cands: Vec<Vec<Rect>> = if ox0 <= ox1 && gy0 < gy1 {
            let (x0, x1) = within(widen(ox0, ox1), a.x0.min(b.x0), a.x1.max(b.x1));
            let (y0, y1) = widen(gy0, gy1);
            vec![vec![Rect::new(x0, y0, x1, y1)]]
        } else if oy0 <= oy1 && gx0 < gx1 {
            let (y0, y1) = within(widen(oy0, oy1), a.y0.min(b.y0), a.y1.max(b.y1));
            let (x0, x1) = widen(gx0, gx1);
            vec![vec![Rect::new(x0, y0, x1, y1)]]
        } else if gx0 < gx1 && gy0 < gy1 {
            // p the one on the left, q the other: an L round the corner at q's x and p's y (p
            // carried on to q's far side, then down or up to q with q's width), or at p's x and q's
            // y; the smaller first
            let (p, q) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
            let (by0, by1) = if p.y1 <= q.y0 { (p.y1, q.y0) } else { (q.y1, p.y0) };
            let at_q = vec![Rect::new(p.x1, p.y0, q.x1, p.y1), Rect::new(q.x0, by0, q.x1, by1)];
            let at_p = vec![Rect::new(p.x0, by0, p.x1, by1), Rect::new(p.x0, q.y0, q.x0, q.y1)];
            let area = |l: &Vec<Rect>| union_area(l);
            let mut ls = vec![at_q, at_p];
            ls.sort_by_key(area);
            ls
        } else {
            vec![]
        };
        let snap = |v: Nm, up: bool| if up { snap_up(v, m) } else { v - v.rem_euclid(m) };
        cands
            .into_iter()
            .map(|c| c.into_iter().map(|f| Rect::new(snap(f.x0, false), snap(f.y0, false), snap(f.x1, true), snap(f.y1, true))).collect())
            .collect()
    }

    /// Give `partner` the mirror image of `net`'s route (and check it).
    pub fn mirror_to(&mut self, net: &str, partner: &str) -> Result<(), RouteError> {
        let r = self.routes.get(net).cloned().ok_or_else(|| RouteError(format!("net {net} not routed")))?;
        let m = self.mirrored(&r);
        self.check_legal(partner, &m)?;
        let bad = self.notches(partner, &m);
        if !bad.is_empty() {
            return Err(RouteError(format!("net {partner}: the mirror of {net} leaves notches at {:?}", bad)));
        }
        self.commit_shapes(partner, &m);
        self.routes.insert(partner.to_string(), m);
        Ok(())
    }

    pub fn mirrored(&self, r: &NetRoute) -> NetRoute {
        let g = &self.grid;
        let mut m = NetRoute::default();
        for &(a, b) in &r.edges {
            let (ma, mb) = (g.mirror(a), g.mirror(b));
            m.edges.insert(if ma < mb { (ma, mb) } else { (mb, ma) });
        }
        for &v in &r.vias {
            m.vias.insert(g.mirror(v));
        }
        for &n in &r.nodes {
            m.nodes.insert(g.mirror(n));
        }
        let axis = g.x(g.axis_i);
        for &(l, f) in &r.fills {
            m.fills.insert((l, f.mirror_x(axis)));
        }
        m
    }

    fn check_legal(&self, net: &str, r: &NetRoute) -> Result<(), RouteError> {
        for s in route_shapes(&self.grid, r, net) {
            if let Some(b) = self.blocker(&s.layer, &s.rect, net) {
                return Err(RouteError(format!(
                    "net {net}: mirrored geometry {} {:?} comes too near {:?}", s.layer, s.rect, b
                )));
            }
        }
        Ok(())
    }

    fn commit_shapes(&mut self, net: &str, r: &NetRoute) {
        let mut have: BTreeSet<Shape> = self.obstacles.iter().cloned().collect();
        for s in route_shapes(&self.grid, r, net) {
            if have.insert(s.clone()) {
                self.obstacles.push(s);
            }
        }
    }

    /// `ACCESS_COST` when the move's Metal2 comes nearer than the spacing to another net's kept
    /// landing (`access`), else 0.
    fn access_cost(&self, a: Node, b: Node, is_via: bool, net: &str) -> u32 {
        let g = &self.grid;
        match self.access_kind {
            Access::None => return 0,
            Access::Node => {
                let at = |(l, i, j): Node| l > 0 && self.access.iter().any(|(n, ai, aj, _)| n != net && *ai == i && *aj == j);
                return if at(b) { ACCESS_COST } else { 0 };
            }
            Access::Zone => {}
        }
        let m2 = if is_via {
            if a.0.max(b.0) < 1 { return 0; }
            g.pad_rect(1, a.1, a.2)
        } else if a.0 == 1 {
            g.edge_rect(a, b)
        } else {
            return 0;
        };
        let sp = g.layers[1].space as i128;
        if self.access.iter().any(|(n, _, _, r)| n != net && m2.dist2(r) < sp * sp) { ACCESS_COST } else { 0 }
    }

    /// Note the Metal2 landings over the Metal1 terminal nodes of each of `nets` (`access`).
    pub fn reserve_access(&mut self, nets: &[String], kind: Access) -> Result<(), RouteError> {
        self.access_kind = kind;
        for net in nets {
            for grp in self.terminal_groups(net, None)? {
                for (l, i, j) in grp {
                    if l == 0 && self.grid.layers.len() > 1 {
                        self.access.push((net.clone(), i, j, self.grid.pad_rect(1, i, j)));
                    }
                }
            }
        }
        Ok(())
    }

    /// The net's own geometry: its fixed shapes and the route so far (with its mirror image for a
    /// self-symmetric net, whose left half is being routed).
    fn own(&self, net: &str, sym: Sym, route: &NetRoute) -> Own {
        let g = &self.grid;
        let mut shapes: Vec<Shape> = self.obstacles.iter().filter(|s| s.net.as_deref() == Some(net)).cloned().collect();
        shapes.extend(route_shapes(g, route, net));
        let mirror_axis = if sym == Sym::SelfSym { Some(g.x(g.axis_i)) } else { None };
        if sym == Sym::SelfSym {
            shapes.extend(route_shapes(g, &self.mirrored(route), net));
        }
        let on = |name: &str| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == name).map(|s| s.rect).collect() };
        Own {
            metal: g.layers.iter().map(|l| on(&l.name)).collect(),
            cuts: g.vias.iter().map(|v| on(&v.name)).collect(),
            mirror_axis,
        }
    }

    /// The extra cost of a legal move against the net's own geometry: None when its cut would lie
    /// nearer than the via spacing to another of the net's cuts (or to its own mirror image), which
    /// nothing mends; `NOTCH_COST` when its metal comes nearer than the spacing to the net's own
    /// metal (or its mirror image) without touching it; else 0.
    fn own_cost(&self, a: Node, b: Node, is_via: bool, own: &Own, path_cuts: &[(usize, Rect)]) -> Option<u32> {
        let g = &self.grid;
        let near = |r: &Rect, o: &Rect, sp: Nm| {
            let d2 = r.dist2(o);
            d2 > 0 && d2 < (sp as i128).pow(2)
        };
        let mut metal: Vec<(usize, Rect)> = Vec::new();
        if is_via {
            let lo = a.0.min(b.0);
            let cut = g.cut_rect(lo, a.1, a.2);
            let sp = g.vias[lo].space as i128;
            let close = |o: &Rect| *o != cut && cut.dist2(o) < sp * sp;
            if own.cuts[lo].iter().any(close)
                || path_cuts.iter().any(|(l, c)| *l == lo && close(c))
                || own.mirror_axis.is_some_and(|x| close(&cut.mirror_x(x)) || path_cuts.iter().any(|(l, c)| *l == lo && close(&c.mirror_x(x))))
            {
                return None;
            }
            metal.push((lo, g.pad_rect(lo, a.1, a.2)));
            metal.push((lo + 1, g.pad_rect(lo + 1, a.1, a.2)));
        } else {
            metal.push((a.0, g.edge_rect(a, b)));
        }
        for (l, r) in metal {
            let sp = self.grid.layers[l].space;
            if own.metal[l].iter().any(|o| near(&r, o, sp)) || own.mirror_axis.is_some_and(|x| near(&r, &r.mirror_x(x), sp)) {
                return Some(NOTCH_COST);
            }
        }
        Some(0)
    }

    /// Dijkstra from the tree to the nearest target; returns the node path and the target's group.
    fn wave(
        &self,
        net: &str,
        tree: &BTreeSet<Node>,
        targets: &BTreeMap<Node, usize>,
        limit: Option<usize>,
        banned: &BTreeSet<Elem>,
        own: &Own,
    ) -> Option<(Vec<Node>, usize)> {
        let mut dist: BTreeMap<Node, u32> = BTreeMap::new();
        let mut prev: BTreeMap<Node, Node> = BTreeMap::new();
        // the last cuts on the best path to each node (`own_aware`)
        let mut path_cuts: BTreeMap<Node, Vec<(usize, Rect)>> = BTreeMap::new();
        let mut heap = BinaryHeap::new();
        for &n in tree {
            dist.insert(n, 0);
            heap.push(Reverse((0u32, n)));
        }
        while let Some(Reverse((d, n))) = heap.pop() {
            if dist.get(&n).copied().unwrap_or(u32::MAX) < d {
                continue;
            }
            if let Some(&gi) = targets.get(&n) {
                let mut path = vec![n];
                let mut c = n;
                while let Some(&p) = prev.get(&c) {
                    path.push(p);
                    c = p;
                }
                path.reverse();
                return Some((path, gi));
            }
            for (m, c, is_via) in self.grid.neighbours(n) {
                if d + c >= dist.get(&m).copied().unwrap_or(u32::MAX) {
                    continue;
                }
                if !self.move_ok(n, m, is_via, net, limit, banned) {
                    continue;
                }
                let mut extra = 0;
                if self.own_aware {
                    let pc = path_cuts.get(&n).map(Vec::as_slice).unwrap_or(&[]);
                    let Some(x) = self.own_cost(n, m, is_via, own, pc) else { continue };
                    extra = x;
                    extra += self.access_cost(n, m, is_via, net);
                    let mut mc: Vec<(usize, Rect)> = pc.to_vec();
                    if is_via {
                        let lo = n.0.min(m.0);
                        mc.push((lo, self.grid.cut_rect(lo, n.1, n.2)));
                        if mc.len() > PATH_CUTS {
                            mc.remove(0);
                        }
                    }
                    if d + c + extra < dist.get(&m).copied().unwrap_or(u32::MAX) {
                        path_cuts.insert(m, mc);
                    }
                }
                let nd = d + c + extra;
                if nd >= dist.get(&m).copied().unwrap_or(u32::MAX) {
                    continue;
                }
                dist.insert(m, nd);
                prev.insert(m, n);
                heap.push(Reverse((nd, m)));
            }
        }
        None
    }

    /// Lengthen wire runs and lone via landings on layers with a minimum area until they meet it,
    /// each clear of every other net and making no notch with its own (`own_notch`); a run that
    /// cannot grow alone is joined to one of the nearest shapes of its own net by one rectangle
    /// over both. A run that touches a fixed shape of its own net is part of a larger polygon and
    /// is left be.
    pub fn fix_min_area(&mut self, fixed: &[Shape]) -> Result<Vec<Shape>, RouteError> {
        let mut extra = Vec::new();
        let nets: Vec<String> = self.routes.keys().cloned().collect();
        for net in nets {
            let shapes = route_shapes(&self.grid, &self.routes[&net], &net);
            for ly in self.grid.layers.clone().iter() {
                // group this net's route rects on this layer into touching components
                let rects: Vec<Rect> = shapes.iter().filter(|s| s.layer == ly.name).map(|s| s.rect).collect();
                let comps = components(&rects);
                for comp in comps {
                    let bbox = comp.iter().skip(1).fold(comp[0], |a, r| a.union(r));
                    let touches_fixed = fixed.iter().any(|s| {
                        s.layer == ly.name && s.net.as_deref() == Some(net.as_str()) && comp.iter().any(|r| r.touches(&s.rect))
                    });
                    if touches_fixed {
                        continue;
                    }
                    // only straight runs (bbox covered by one direction) are lengthened
                    let area = union_area(&comp);
                    if area >= ly.min_area {
                        continue;
                    }
                    let along_x = ly.horizontal && !ly.vertical || (ly.horizontal && bbox.w() >= bbox.h());
                    let width = if along_x { bbox.h() } else { bbox.w() };
                    let need = snap_up(((ly.min_area + width as i128 - 1) / width as i128) as Nm, self.grid.mfg_grid);
                    let have = if along_x { bbox.w() } else { bbox.h() };
                    let grow = need - have;
                    let half = snap_up((grow + 1) / 2, self.grid.mfg_grid);
                    let tries = [(half, half), (grow, 0), (0, grow)];
                    let mut done = false;
                    for (lo, hi) in tries {
                        let r = if along_x {
                            Rect::new(bbox.x0 - lo, bbox.y0, bbox.x1 + hi, bbox.y1)
                        } else {
                            Rect::new(bbox.x0, bbox.y0 - lo, bbox.x1, bbox.y1 + hi)
                        };
                        if self.clear(&ly.name, &r, &net) && !self.own_notch(&ly.name, &r, &net) {
                            let s = Shape::new(&ly.name, r, Some(&net));
                            self.obstacles.push(s.clone());
                            self.extra.push(s.clone());
                            extra.push(s);
                            done = true;
                            break;
                        }
                    }
                    if !done {
                        // else joined to the nearest metal of its own net by one rectangle over both
                        let mut near: Vec<Rect> = self
                            .obstacles
                            .iter()
                            .filter(|s| s.layer == ly.name && s.net.as_deref() == Some(net.as_str()) && !comp.iter().any(|r| r.touches(&s.rect)))
                            .map(|s| s.rect)
                            .collect();
                        near.sort_by_key(|o| (bbox.dist2(o), *o));
                        for o in near.into_iter().take(JOIN_TRIES) {
                            let r = bbox.union(&o);
                            if self.clear(&ly.name, &r, &net) && !self.own_notch(&ly.name, &r, &net) {
                                let s = Shape::new(&ly.name, r, Some(&net));
                                self.obstacles.push(s.clone());
                                self.extra.push(s.clone());
                                extra.push(s);
                                done = true;
                                break;
                            }
                        }
                    }
                    if !done {
                        return Err(RouteError(format!(
                            "net {net}: {} run {:?} is below the minimum area and cannot grow", ly.name, bbox
                        )));
                    }
                }
            }
        }
        Ok(extra)
    }
}

impl Router {
    /// The finished routes of every net, with what `fix_min_area` added, judged against their own
    /// net as the kit's deck would: no two parts of a net's metal nearer than the spacing with the
    /// gap not filled by its own metal, and none meeting another corner to corner through a neck
    /// (`pinch`); the devices' and the builder's own shapes are judged only where a route touches
    /// or nears them.
    pub fn check_own(&self, nets: &[String]) -> Result<(), RouteError> {
        for net in nets {
            let Some(r) = self.routes.get(net) else { continue };
            let routed: BTreeSet<(String, Rect)> = route_shapes(&self.grid, r, net).into_iter().map(|s| (s.layer, s.rect)).collect();
            for ly in &self.grid.layers {
                let own: Vec<(Rect, bool)> = self
                    .obstacles
                    .iter()
                    .filter(|s| s.layer == ly.name && s.net.as_deref() == Some(net.as_str()))
                    .map(|s| (s.rect, routed.contains(&(s.layer.clone(), s.rect)) || self.extra.contains(s)))
                    .collect();
                let rects: Vec<Rect> = own.iter().map(|(r, _)| *r).collect();
                for (i, (a, ra)) in own.iter().enumerate() {
                    for (b, rb) in &own[i + 1..] {
                        if !(ra | rb) || a == b {
                            continue;
                        }
                        let d2 = a.dist2(b);
                        let sp = self.spacing(&ly.name, a, b) as i128;
                        let bad = if d2 == 0 {
                            pinch(a, b, ly.min_width, &rects)
                        } else if d2 < sp * sp {
                            let gap = gap_rect(a, b);
                            let clipped: Vec<Rect> = rects.iter().filter_map(|x| clip(x, &gap)).collect();
                            !(gap.area() > 0 && union_area(&clipped) >= gap.area())
                        } else {
                            false
                        };
                        if bad {
                            return Err(RouteError(format!(
                                "net {net}: {} {a:?} and {b:?} meet through a neck or leave a notch", ly.name
                            )));
                        }
                    }
                }
            }
        }
        Ok(())
    }

    /// Would `r` on `layer` come nearer than the spacing to a shape of its own net (fixed or
    /// routed) without touching it, the gap between them not filled by the net's own metal, or
    /// meet one corner to corner through a neck (`pinch`)?
    pub fn own_notch(&self, layer: &str, r: &Rect, net: &str) -> bool {
        let own: Vec<Rect> =
            self.obstacles.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
        let minw = self.grid.layers.iter().find(|l| l.name == layer).map_or(0, |l| l.min_width);
        own.iter().any(|o| {
            let d2 = r.dist2(o);
            let sp = self.spacing(layer, r, o) as i128;
            if d2 == 0 {
                return pinch(r, o, minw, &own);
            }
            if d2 >= sp * sp {
                return false;
            }
            let gap = gap_rect(r, o);
            let clipped: Vec<Rect> = own.iter().filter_map(|x| clip(x, &gap)).collect();
            !(gap.area() > 0 && union_area(&clipped) >= gap.area())
        })
    }
}

/// Do a and b (one net, one layer) meet corner to corner (each holds a corner of the other, neither
/// spans the other in x or y) through a neck narrower than `min_width`? The neck lies between the
/// two points where their outlines cross; a point whose outer corner the net's other metal (`own`)
/// covers is no corner of the merged shape, and leaves no neck.
pub fn pinch(a: &Rect, b: &Rect, min_width: Nm, own: &[Rect]) -> bool {
    let spans = |a0: Nm, a1: Nm, b0: Nm, b1: Nm| (a0 <= b0 && b1 <= a1) || (b0 <= a0 && a1 <= b1);
    if spans(a.x0, a.x1, b.x0, b.x1) || spans(a.y0, a.y1, b.y0, b.y1) {
        return false;
    }
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if ox0 > ox1 || oy0 > oy1 {
        return false;
    }
    let corner_of = |r: &Rect, x: Nm, y: Nm| (x == r.x0 || x == r.x1) && (y == r.y0 || y == r.y1);
    let inside = |r: &Rect, q: &Rect| r.contains_rect(q);
    let mut crossings = Vec::new();
    for (x, y) in [(ox0, oy0), (ox0, oy1), (ox1, oy0), (ox1, oy1)] {
        if corner_of(a, x, y) || corner_of(b, x, y) {
            continue;
        }
        // the outer corner: the unit square beside the point that neither a nor b covers
        let outer = [(x - 1, y - 1), (x, y - 1), (x - 1, y), (x, y)]
            .into_iter()
            .map(|(qx, qy)| Rect::new(qx, qy, qx + 1, qy + 1))
            .find(|q| !inside(a, q) && !inside(b, q));
        if let Some(q) = outer {
            if !own.iter().any(|o| inside(o, &q)) {
                crossings.push((x, y));
            }
        }
    }
    if crossings.len() != 2 {
        return false;
    }
    let (dx, dy) = ((crossings[0].0 - crossings[1].0) as i128, (crossings[0].1 - crossings[1].1) as i128);
    dx * dx + dy * dy < (min_width as i128).pow(2)
}

/// Touching components of a set of rectangles.
pub fn components(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let n = rects.len();
    let mut seen = vec![false; n];
    let mut out = Vec::new();
    for s in 0..n {
        if seen[s] { continue; }
        seen[s] = true;
        let mut stack = vec![s];
        let mut comp = Vec::new();
        while let Some(k) = stack.pop() {
            comp.push(rects[k]);
            for m in 0..n {
                if !seen[m] && rects[k].touches(&rects[m]) {
                    seen[m] = true;
                    stack.push(m);
                }
            }
        }
        comp.sort();
        out.push(comp);
    }
    out.sort();
    out
}

/// Area of a union of rectangles (coordinate compression).
pub fn union_area(rects: &[Rect]) -> i128 {
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort(); xs.dedup(); ys.sort(); ys.dedup();
    let mut a = 0i128;
    for xi in 0..xs.len().saturating_sub(1) {
        for yi in 0..ys.len().saturating_sub(1) {
            let (cx, cy) = ((xs[xi] + xs[xi + 1]) / 2, (ys[yi] + ys[yi + 1]) / 2);
            if rects.iter().any(|r| cx > r.x0 && cx < r.x1 && cy > r.y0 && cy < r.y1) {
                a += (xs[xi + 1] - xs[xi]) as i128 * (ys[yi + 1] - ys[yi]) as i128;
            }
        }
    }
    a
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
        let l = |name: &str, h: bool, v: bool| RouteLayer {
            name: name.into(), width: 200, min_width: 200, ext: 145, space: 210, wide_width: 390, wide_space: 240,
            min_area: 144_000, horizontal: h, vertical: v, cost_h: 10, cost_v: 10,
        };
        Grid {
            xs: (0..9).map(|i| 240 + 480 * i).collect(),
            ys: (0..10).map(|j| 420 * j).collect(),
            layers: vec![l("M1", true, true), l("M2", false, true), l("M3", true, false)],
            vias: vec![
                ViaLayer { name: "V1".into(), size: 190, space: 220, cost: 30 },
                ViaLayer { name: "V2".into(), size: 190, space: 220, cost: 30 },
            ],
            axis_i: 4,
            mfg_grid: 5,
        }
    }

    #[test]
    fn routes_around_a_blockage_and_mirrors() {
        let g = grid();
        let a = Shape::new("M1", Rect::centered(g.x(1), g.y(2), 300, 300), Some("a"));
        let b = Shape::new("M1", Rect::centered(g.x(1), g.y(7), 300, 300), Some("a"));
        let am = a.mirror_x(g.x(4));
        let bm = b.mirror_x(g.x(4));
        let am = Shape { net: Some("b".into()), ..am };
        let bm = Shape { net: Some("b".into()), ..bm };
        // a foreign wall on M1 across the straight path
        let wall = Shape::new("M1", Rect::new(0, g.y(4) - 100, 4000, g.y(4) + 100), Some("w"));
        let mut r = Router::new(g.clone(), &[a, b, am, bm, wall]);
        r.route("a", Sym::None).unwrap();
        r.mirror_to("a", "b").unwrap();
        let ra = &r.routes["a"];
        assert!(!ra.vias.is_empty(), "must leave Metal1 to pass the wall");
        assert_eq!(&r.mirrored(ra), &r.routes["b"]);
        // nothing of net a on M1 comes closer than the spacing to the wall
        for s in route_shapes(&r.grid, ra, "a") {
            assert!(r.clear(&s.layer, &s.rect, "a"));
        }
    }

    #[test]
    fn a_corner_to_corner_neck_is_a_pinch_unless_covered() {
        // two grown Metal2 landings of one net meeting corner to corner: a neck of 0.103 um
        let (a, b) = (Rect::new(11260, 1320, 11460, 2040), Rect::new(11420, 1945, 11620, 2665));
        assert!(pinch(&a, &b, 200, &[a, b]));
        // the same overlap wide enough, or one spanning the other, or the outer corner covered
        assert!(!pinch(&a, &Rect::new(11280, 1900, 11480, 2665), 200, &[]));
        assert!(!pinch(&Rect::new(0, 0, 1000, 200), &Rect::new(400, 100, 600, 900), 200, &[]));
        let (c, w) = (Rect::new(8110, 4180, 8270, 6180), Rect::new(8055, 6155, 8265, 6865));
        assert!(pinch(&c, &w, 160, &[c, w]));
        let under = Rect::new(8055, 5735, 8265, 6445);
        assert!(!pinch(&c, &w, 160, &[c, w, under]));
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let r = [Rect::new(0, 0, 10, 10), Rect::new(5, 0, 15, 10)];
        assert_eq!(union_area(&r), 150);
    }
}
