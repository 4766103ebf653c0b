//! GDS through `gds21`, with fixed dates so the same input gives the same bytes.

use crate::cell::Cell;
use crate::kit::KitAbstracts;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2001, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: t, accessed: t }
}

pub fn library(cells: &[&Cell], kit: &KitAbstracts, libname: &str) -> Result<GdsLibrary, String> {
    let mut lib = GdsLibrary::new(libname);
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for cell in cells {
        let mut st = GdsStruct::new(cell.name.clone());
        st.dates = fixed_dates();
        for s in &cell.shapes {
            let [layer, datatype] = kit.layer(&s.layer)?;
            let r = s.rect;
            let xy = GdsPoint::vec(&[
                (r.x0 as i32, r.y0 as i32),
                (r.x1 as i32, r.y0 as i32),
                (r.x1 as i32, r.y1 as i32),
                (r.x0 as i32, r.y1 as i32),
                (r.x0 as i32, r.y0 as i32),
            ]);
            st.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
        }
        for l in &cell.labels {
            let [layer, texttype] = kit.layer(&l.layer)?;
            st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: l.text.clone(),
                layer,
                texttype,
                xy: GdsPoint::new(l.x as i32, l.y as i32),
                ..Default::default()
            }));
        }
        lib.structs.push(st);
    }
    Ok(lib)
}

pub fn write(cells: &[&Cell], kit: &KitAbstracts, libname: &str, path: &std::path::Path) -> Result<(), String> {
    let lib = library(cells, kit, libname)?;
    lib.save(path).map_err(|e| format!("writing {}: {e:?}", path.display()))
}
