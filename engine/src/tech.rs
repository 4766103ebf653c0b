//! Routing stack and rule-derived dimensions, from the kit's rule values by name.
//!
//! Wire width on a layer = the widest via it lands plus the kit's side enclosure on both sides
//! (never below the layer's minimum width); a wire runs past a node by half a via plus the
//! kit's end-cap enclosure. So every node a wire touches can take a via as it stands.

use crate::geom::Nm;
use crate::kit::KitAbstracts;
use crate::route::{Grid, RouteLayer, ViaLayer};
use crate::spec::Spec;

#[derive(Clone, Debug)]
pub struct Tech {
    pub m1: RouteLayer,
    pub m2: RouteLayer,
    pub m3: RouteLayer,
    pub v1: ViaLayer,
    pub v2: ViaLayer,
    pub grid: Nm,
    // front-end rules the primitives need
    pub cnt_a: Nm,
    pub cnt_d: Nm,
    pub cnt_e: Nm,
    pub m1_b: Nm,
    pub m1_e: Nm,
    pub m1_d: i128,
    pub gat_d: Nm,
    pub act_b: Nm,
    pub psd_d: Nm,
    pub sal_d: Nm,
    pub m1_c1: Nm,
    pub cnt_b: Nm,
    pub cnt_c: Nm,
    pub nw_d: Nm,
    pub psd_b: Nm,
    pub psd_c1: Nm,
    pub extb_c: Nm,
    pub gat_b: Nm,
    pub sal_b: Nm,
    pub extb_b: Nm,
}

pub const M1: &str = "Metal1.drawing";
pub const M2: &str = "Metal2.drawing";
pub const M3: &str = "Metal3.drawing";
pub const V1: &str = "Via1.drawing";
pub const V2: &str = "Via2.drawing";

impl Tech {
    pub fn new(spec: &Spec, kit: &KitAbstracts) -> Result<Tech, String> {
        let r = |n: &str| kit.rule(n);
        let um2 = |n: &str| -> Result<i128, String> {
            kit.rules.get(n).map(|v| (v * 1.0e6).round() as i128).ok_or_else(|| format!("rule {n} missing"))
        };
        let v1 = ViaLayer { name: V1.into(), size: r("V1_a")?, space: r("V1_b")?, cost: 30 };
        let v2 = ViaLayer { name: V2.into(), size: r("Vn_a")?, space: r("Vn_b")?, cost: 30 };
        let m1_w = r("M1_a")?.max(v1.size + 2 * r("V1_c")?);
        let m1_ext = v1.size / 2 + r("V1_c1")?;
        let m2_w = r("Mn_a")?.max(v1.size + 2 * r("Mn_c")?).max(v2.size + 2 * r("Vn_c")?);
        let m2_ext = (v1.size / 2 + r("Mn_c1")?).max(v2.size / 2 + r("Vn_c1")?);
        let m3_w = r("Mn_a")?.max(v2.size + 2 * r("Mn_c")?);
        let m3_ext = v2.size / 2 + r("Mn_c1")?;
        let m1 = RouteLayer {
            name: M1.into(), width: m1_w, min_width: r("M1_a")?, ext: m1_ext, space: r("M1_b")?, wide_width: r("M1_e_w")?,
            wide_space: r("M1_e")?, min_area: um2("M1_d")?, horizontal: true, vertical: true,
            cost_h: 10, cost_v: 14,
        };
        let mk = |name: &str, w: Nm, e: Nm, h: bool| -> Result<RouteLayer, String> {
            Ok(RouteLayer {
                name: name.into(), width: w, min_width: r("Mn_a")?, ext: e, space: r("Mn_b")?, wide_width: r("Mn_e_w")?,
                wide_space: r("Mn_e")?, min_area: um2("Mn_d")?, horizontal: h, vertical: !h,
                cost_h: 10, cost_v: 10,
            })
        };
        let m2 = mk(M2, m2_w, m2_ext, false)?;
        let m3 = mk(M3, m3_w, m3_ext, true)?;
        Ok(Tech {
            m1, m2, m3, v1, v2,
            grid: crate::geom::um(spec.kit.grid),
            cnt_a: r("Cnt_a")?, cnt_d: r("Cnt_d")?, cnt_e: r("Cnt_e")?,
            m1_b: r("M1_b")?, m1_e: r("M1_e")?, m1_d: um2("M1_d")?, gat_d: r("Gat_d")?,
            act_b: r("Act_b")?, psd_d: r("pSD_d")?, sal_d: r("Sal_d")?, m1_c1: r("M1_c1")?,
            cnt_b: r("Cnt_b")?, cnt_c: r("Cnt_c")?, nw_d: r("NW_d")?, psd_b: r("pSD_b")?,
            psd_c1: r("pSD_c1")?, extb_c: r("EXTB_c")?, gat_b: r("Gat_b")?,
            sal_b: r("Sal_b")?, extb_b: r("EXTB_b")?,
        })
    }

    pub fn grid(&self, xs: Vec<Nm>, ys: Vec<Nm>, axis_i: usize) -> Grid {
        Grid {
            xs, ys,
            layers: vec![self.m1.clone(), self.m2.clone(), self.m3.clone()],
            vias: vec![self.v1.clone(), self.v2.clone()],
            axis_i,
            mfg_grid: self.grid,
        }
    }
}
