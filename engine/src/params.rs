//! Parameters as the PCells take them: strings. A length carries its unit ("4u", "130n") and lies
//! on the manufacturing grid; an integer is written out ("2"); a net is a name. Each parameter
//! has a declared range (spec `[primitives]`), and a set is refused before anything is measured
//! or drawn when a value is missing its unit, off the grid, out of range, not a string, or when a
//! key is unknown. Every refusal names the parameter and the limit.

use crate::geom::Nm;
use serde::Serialize;
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    /// nm, inclusive
    Length { min: Nm, max: Nm },
    /// inclusive; `even` = even values only
    Int { min: i64, max: i64, even: bool },
    Net,
}

#[derive(Clone, Debug)]
pub struct Decl {
    pub name: String,
    pub kind: Kind,
    pub default: String,
    pub doc: String,
}

#[derive(Serialize)]
struct DeclJson<'a> {
    name: &'a str,
    kind: &'a str,
    default: &'a str,
    #[serde(skip_serializing_if = "Option::is_none")]
    min: Option<String>,
    #[serde(skip_serializing_if = "Option::is_none")]
    max: Option<String>,
    #[serde(skip_serializing_if = "std::ops::Not::not")]
    even: bool,
    doc: &'a str,
}

impl Decl {
    pub fn json(&self) -> serde_json::Value {
        let (kind, min, max, even) = match &self.kind {
            Kind::Length { min, max } => ("length", Some(fmt_len(*min)), Some(fmt_len(*max)), false),
            Kind::Int { min, max, even } => ("int", Some(min.to_string()), Some(max.to_string()), *even),
            Kind::Net => ("net", None, None, false),
        };
        serde_json::to_value(DeclJson { name: &self.name, kind, default: &self.default, min, max, even, doc: &self.doc })
            .unwrap()
    }

    /// Check one value against this declaration; lengths come back in nm, integers as they are.
    pub fn check(&self, v: &str) -> Result<i64, String> {
        let n = &self.name;
        match &self.kind {
            Kind::Length { min, max } => {
                let x = parse_len_strict(v).map_err(|e| format!("{n} = {v:?}: {e}"))?;
                if x < *min {
                    return Err(format!("{n} = {v:?} is below its least value {:?}", fmt_len(*min)));
                }
                if x > *max {
                    return Err(format!("{n} = {v:?} is above its greatest value {:?}", fmt_len(*max)));
                }
                Ok(x)
            }
            Kind::Int { min, max, even } => {
                let t = v.trim();
                if t.is_empty() || !t.chars().all(|c| c.is_ascii_digit()) {
                    return Err(format!("{n} = {v:?}: not a whole number (write e.g. \"2\")"));
                }
                let k: i64 = t.parse().map_err(|_| format!("{n} = {v:?}: not a whole number"))?;
                if k < *min || k > *max {
                    return Err(format!("{n} = {v:?} is outside {min}..{max}"));
                }
                if *even && k % 2 != 0 {
                    return Err(format!("{n} = {v:?}: must be even (the device is its own mirror image: S|G|D|...|G|S)"));
                }
                Ok(k)
            }
            Kind::Net => {
                let ok = !v.is_empty()
                    && v.chars().next().map(|c| c.is_ascii_alphabetic()).unwrap_or(false)
                    && v.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
                if !ok {
                    return Err(format!("{n} = {v:?}: a net name is a letter then letters, digits or _"));
                }
                Ok(0)
            }
        }
    }
}

const PM_PER_NM: i64 = 1000;
/// The manufacturing grid in nm; lengths must be multiples of it.
pub const GRID_NM: i64 = 5;

/// A length with its unit: digits, an optional decimal fraction, then `u` or `n`. No exponent,
/// no sign, no bare number (a bare "4" or "0.000004" is refused: metres or microns is a guess).
/// On the 5 nm grid. Returns nm.
pub fn parse_len_strict(s: &str) -> Result<Nm, String> {
    let t = s.trim();
    let (num, pm_per_unit) = if let Some(n) = t.strip_suffix('u') {
        (n, 1_000_000i64)
    } else if let Some(n) = t.strip_suffix('n') {
        (n, 1_000i64)
    } else {
        return Err("a length needs its unit: write e.g. \"4u\" or \"130n\"".into());
    };
    let (ip, fp) = match num.split_once('.') {
        Some((a, b)) => (a, b),
        None => (num, ""),
    };
    if ip.is_empty() || !ip.chars().all(|c| c.is_ascii_digit()) || !fp.chars().all(|c| c.is_ascii_digit())
        || (num.contains('.') && fp.is_empty())
    {
        return Err("not a length: write digits, an optional fraction and the unit, e.g. \"4u\", \"0.13u\", \"130n\"".into());
    }
    if ip.len() > 9 || fp.len() > 9 {
        return Err("not a length this kit can draw".into());
    }
    let ipv: i64 = ip.parse().map_err(|_| "not a length")?;
    // fraction in units of pm_per_unit, exactly
    let mut pm = ipv * pm_per_unit;
    let mut scale = pm_per_unit;
    for ch in fp.chars() {
        scale /= 10;
        let d = ch.to_digit(10).unwrap() as i64;
        if scale == 0 {
            if d != 0 {
                return Err("finer than the 5 nm manufacturing grid".into());
            }
            continue;
        }
        pm += d * scale;
    }
    if pm % PM_PER_NM != 0 || (pm / PM_PER_NM) % GRID_NM != 0 {
        let nm_lo = pm / (PM_PER_NM * GRID_NM) * GRID_NM;
        return Err(format!(
            "off the {GRID_NM} nm manufacturing grid (the nearest on it: {:?} or {:?})",
            fmt_len(nm_lo),
            fmt_len(nm_lo + GRID_NM)
        ));
    }
    Ok(pm / PM_PER_NM)
}

/// nm -> the canonical PCell string, in um: 4000 -> "4u", 130 -> "0.13u", 5320 -> "5.32u".
pub fn fmt_len(nm: Nm) -> String {
    let neg = nm < 0;
    let a = nm.abs();
    let (i, f) = (a / 1000, a % 1000);
    let mut s = if f == 0 { format!("{i}") } else { format!("{i}.{f:03}").trim_end_matches('0').to_string() };
    if neg {
        s.insert(0, '-');
    }
    s + "u"
}

/// Parameter overrides from a TOML file: every value a string, every key declared.
pub fn load_overrides(path: &std::path::Path) -> Result<BTreeMap<String, String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse_overrides(&text).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn parse_overrides(text: &str) -> Result<BTreeMap<String, String>, String> {
    let table: toml::Table = toml::from_str(text).map_err(|e| format!("not TOML: {e}"))?;
    let mut out = BTreeMap::new();
    for (k, v) in table {
        match v {
            toml::Value::String(s) => {
                out.insert(k, s);
            }
            other => {
                return Err(format!(
                    "{k} = {other}: parameters are strings, with their unit for lengths (e.g. {k} = \"4u\", ng = \"2\")"
                ))
            }
        }
    }
    Ok(out)
}

/// Resolve overrides against declarations: unknown keys refused, defaults filled in, each value
/// checked. Returns (name -> string as given, name -> checked number).
pub fn resolve(decls: &[Decl], given: &BTreeMap<String, String>) -> Result<(BTreeMap<String, String>, BTreeMap<String, i64>), String> {
    let known: Vec<&str> = decls.iter().map(|d| d.name.as_str()).collect();
    for k in given.keys() {
        if !known.contains(&k.as_str()) {
            return Err(format!("unknown parameter {k:?} (this cell takes: {})", known.join(", ")));
        }
    }
    let mut s = BTreeMap::new();
    let mut n = BTreeMap::new();
    for d in decls {
        let v = given.get(&d.name).cloned().unwrap_or_else(|| d.default.clone());
        let x = d.check(&v)?;
        s.insert(d.name.clone(), v);
        n.insert(d.name.clone(), x);
    }
    Ok((s, n))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn strict_lengths() {
        assert_eq!(parse_len_strict("4u").unwrap(), 4000);
        assert_eq!(parse_len_strict("0.13u").unwrap(), 130);
        assert_eq!(parse_len_strict("130n").unwrap(), 130);
        assert_eq!(parse_len_strict("5.32u").unwrap(), 5320);
        assert_eq!(parse_len_strict("4.0050u").unwrap(), 4005);
        for bad in ["4", "0.000004", "4e-6", "4e-6u", "-4u", "4.u", ".5u", "abc", "", "4 um", "4.0004u", "4.001u", "1.5n"] {
            assert!(parse_len_strict(bad).is_err(), "{bad:?} accepted");
        }
        let e = parse_len_strict("4.0004u").unwrap_err();
        assert!(e.contains("grid") && e.contains("\"4u\""), "{e}");
        assert_eq!(fmt_len(4000), "4u");
        assert_eq!(fmt_len(130), "0.13u");
        assert_eq!(fmt_len(5320), "5.32u");
        assert_eq!(fmt_len(4005), "4.005u");
    }

    #[test]
    fn overrides_are_strings_and_known() {
        assert!(parse_overrides("pair_w = 4\n").unwrap_err().contains("strings"));
        assert!(parse_overrides("pair_w = 4.0\n").is_err());
        let d = vec![Decl { name: "w".into(), kind: Kind::Length { min: 1000, max: 32000 }, default: "4u".into(), doc: String::new() }];
        let g = parse_overrides("x = \"1u\"\n").unwrap();
        assert!(resolve(&d, &g).unwrap_err().contains("unknown parameter \"x\""));
        let g = parse_overrides("w = \"1000u\"\n").unwrap();
        assert!(resolve(&d, &g).unwrap_err().contains("greatest value \"32u\""));
        let g = parse_overrides("").unwrap();
        assert_eq!(resolve(&d, &g).unwrap().1["w"], 4000);
    }
}
