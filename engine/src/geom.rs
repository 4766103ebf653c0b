//! Integer geometry in database units (1 nm). Every coordinate the engine emits is a multiple of
//! the kit's manufacturing grid (5 nm); `snap_up`/`snap_down` keep it so.

use serde::{Deserialize, Serialize};

/// Database unit: 1 nm. Lengths from the spec (um) convert with [`um`].
pub type Nm = i64;

pub fn um(x: f64) -> Nm {
    (x * 1000.0).round() as Nm
}

pub fn to_um(x: Nm) -> f64 {
    x as f64 / 1000.0
}

pub fn snap_up(x: Nm, grid: Nm) -> Nm {
    let r = x.rem_euclid(grid);
    if r == 0 { x } else { x + grid - r }
}

pub fn snap_down(x: Nm, grid: Nm) -> Nm {
    x - x.rem_euclid(grid)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn centered(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> Nm { self.x1 - self.x0 }
    pub fn h(&self) -> Nm { self.y1 - self.y0 }
    pub fn area(&self) -> i128 { self.w() as i128 * self.h() as i128 }
    pub fn cx(&self) -> Nm { (self.x0 + self.x1) / 2 }
    pub fn cy(&self) -> Nm { (self.y0 + self.y1) / 2 }
    pub fn contains(&self, x: Nm, y: Nm) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }
    pub fn contains_rect(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    /// Overlapping or touching (shared edge or corner).
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    /// Overlap with positive area.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Euclidean distance between the two rectangles (0 if they touch), squared.
    pub fn dist2(&self, o: &Rect) -> i128 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0) as i128;
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0) as i128;
        dx * dx + dy * dy
    }
    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    /// Mirror about the vertical line x = axis.
    pub fn mirror_x(&self, axis: Nm) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn snapping_and_mirror() {
        assert_eq!(snap_up(1123, 5), 1125);
        assert_eq!(snap_down(1123, 5), 1120);
        assert_eq!(snap_up(-3, 5), 0);
        let r = Rect::new(100, 0, 300, 50);
        assert_eq!(r.mirror_x(1000), Rect::new(1700, 0, 1900, 50));
        assert_eq!(r.mirror_x(1000).mirror_x(1000), r);
        assert_eq!(Rect::new(0, 0, 10, 10).dist2(&Rect::new(13, 14, 20, 20)), 9 + 16);
    }
}
