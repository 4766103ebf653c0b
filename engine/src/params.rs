//! Parameters as the PCells take them: strings. A length carries its unit ("4u", "130n") and lies
//! on the manufacturing grid; an integer is written out ("2"); a net is a name. Each parameter
//! has a declared range (spec `[primitives]`), and a set is refused before anything is measured
//! or drawn when a value is missing its unit, off the grid, out of range, not a string, or when a
//! key is unknown. Every refusal names the parameter and the limit. A value is taken as written:
//! one padded with spaces or holding a line break or another control character is refused, not
//! trimmed. A value echoed in a message is cut to a short prefix (`echo`).

use crate::geom::Nm;
use serde::Serialize;
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    /// nm, inclusive
    Length { min: Nm, max: Nm },
    /// inclusive; `even`: even values only, and the rule that asks it (said when refusing)
    Int { min: i64, max: i64, even: Option<String> },
    Net,
}

/// The finger-width range a MOS width and finger count obey together: `of` (e.g. "pair_w /
/// pair_ng") in min..max, from spec `[primitives.<prim>].finger_w`.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct FingerRange {
    pub of: String,
    pub min: String,
    pub max: String,
}

#[derive(Clone, Debug)]
pub struct Decl {
    pub name: String,
    pub kind: Kind,
    pub default: String,
    pub doc: String,
    /// a MOS `w` and `ng`: the finger-width range they obey together
    pub finger: Option<FingerRange>,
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
    #[serde(skip_serializing_if = "Option::is_none")]
    even_why: Option<&'a str>,
    #[serde(skip_serializing_if = "Option::is_none")]
    finger_w: Option<&'a FingerRange>,
    doc: &'a str,
}

impl Decl {
    pub fn json(&self) -> serde_json::Value {
        let (kind, min, max, even_why) = match &self.kind {
            Kind::Length { min, max } => ("length", Some(fmt_len(*min)), Some(fmt_len(*max)), None),
            Kind::Int { min, max, even } => ("int", Some(min.to_string()), Some(max.to_string()), even.as_deref()),
            Kind::Net => ("net", None, None, None),
        };
        serde_json::to_value(DeclJson {
            name: &self.name,
            kind,
            default: &self.default,
            min,
            max,
            even: even_why.is_some(),
            even_why,
            finger_w: self.finger.as_ref(),
            doc: &self.doc,
        })
        .unwrap()
    }

    /// Check one value against this declaration; lengths come back in nm, integers as they are.
    pub fn check(&self, v: &str) -> Result<i64, String> {
        let n = &self.name;
        let e = echo(v);
        plain(v).map_err(|why| format!("{n} = {e}: {why}"))?;
        match &self.kind {
            Kind::Length { min, max } => {
                let x = parse_len_strict(v).map_err(|why| format!("{n} = {e}: {why}"))?;
                if x < *min {
                    return Err(format!("{n} = {e} is below its least value {:?}", fmt_len(*min)));
                }
                if x > *max {
                    return Err(format!("{n} = {e} is above its greatest value {:?}", fmt_len(*max)));
                }
                Ok(x)
            }
            Kind::Int { min, max, even } => {
                if v.is_empty() || !v.chars().all(|c| c.is_ascii_digit()) {
                    return Err(format!("{n} = {e}: not a whole number (write digits alone, e.g. \"2\")"));
                }
                let k: i64 = v.parse().unwrap_or(i64::MAX);
                if k < *min || k > *max {
                    return Err(format!("{n} = {e} is outside {min}..{max}"));
                }
                if let Some(why) = even {
                    if k % 2 != 0 {
                        let near: Vec<String> = [k - 1, k + 1].into_iter().filter(|x| x >= min && x <= max).map(|x| x.to_string()).collect();
                        return Err(format!("{n} = {e}: must be even ({why}); the nearest even counts: {}", near.join(" and ")));
                    }
                }
                Ok(k)
            }
            Kind::Net => {
                let ok = !v.is_empty()
                    && v.chars().next().map(|c| c.is_ascii_alphabetic()).unwrap_or(false)
                    && v.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
                if !ok {
                    return Err(format!("{n} = {e}: a net name is a letter then letters, digits or _"));
                }
                Ok(0)
            }
        }
    }
}

/// How much of a value a message echoes: this many characters, then `...` and its length.
pub const ECHO_CHARS: usize = 24;

/// A value as a message quotes it: escaped (control characters shown as `\n`, `\u{1b}`), and a
/// long one cut to its first `ECHO_CHARS` characters, then `...` and its length in characters.
pub fn echo(v: &str) -> String {
    let n = v.chars().count();
    if n <= ECHO_CHARS {
        format!("{v:?}")
    } else {
        let head: String = v.chars().take(ECHO_CHARS).collect();
        format!("{head:?}... ({n} characters)")
    }
}

/// A value is taken as written: no spaces around it, no line break, no other control character.
pub fn plain(v: &str) -> Result<(), String> {
    if v.contains(['\n', '\r']) {
        return Err("holds a line break: write the value alone on its line, e.g. \"4u\"".into());
    }
    if v != v.trim() {
        return Err("has spaces around it: write the value alone, e.g. \"4u\" (it is not trimmed)".into());
    }
    if v.chars().any(|c| c.is_control()) {
        return Err("holds a control character: write the value alone, e.g. \"4u\"".into());
    }
    if v.chars().any(|c| c.is_whitespace()) {
        return Err("holds a space: write the value without one, e.g. \"4u\"".into());
    }
    Ok(())
}

const PM_PER_NM: i64 = 1000;
/// The manufacturing grid in nm; lengths must be multiples of it.
pub const GRID_NM: i64 = 5;

/// The units a length takes: `u` (micrometres), `n` (nanometres), as the kit's PCells write them.
pub const UNITS: [(&str, i64, &str); 2] = [("u", 1_000_000, "micrometres"), ("n", 1_000, "nanometres")];

/// A length's number and its unit (picometres per unit); refused: no unit, a unit not in `UNITS`
/// (said with the ones it takes), a sign or an exponent.
pub(crate) fn split_len(s: &str) -> Result<(&str, i64), String> {
    let cut = s.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(s.len());
    let (num, unit) = s.split_at(cut);
    let units = UNITS.iter().map(|(u, _, what)| format!("{u} ({what})")).collect::<Vec<_>>().join(" or ");
    if num.is_empty() || !unit.chars().all(|c| c.is_ascii_alphabetic()) {
        return Err(format!(
            "not a length: write digits, an optional fraction and the unit, {units}, with no sign or exponent, \
             e.g. \"4u\", \"0.13u\", \"130n\""
        ));
    }
    if unit.is_empty() {
        return Err(format!("a length needs its unit, {units}: write e.g. \"4u\" or \"130n\""));
    }
    match UNITS.iter().find(|(u, _, _)| *u == unit) {
        Some((_, pm, _)) => Ok((num, *pm)),
        None => Err(format!(
            "the unit {} is not one a length takes: write {units}, as written here, e.g. \"4u\" or \"130n\"",
            echo(unit)
        )),
    }
}

/// A length with its unit: digits, an optional decimal fraction, then `u` or `n`. No exponent,
/// no sign, no bare number (a bare "4" or "0.000004" is refused: metres or microns is a guess),
/// no spaces. On the 5 nm grid. Returns nm.
pub fn parse_len_strict(s: &str) -> Result<Nm, String> {
    plain(s)?;
    let (num, pm_per_unit) = split_len(s)?;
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
    let table: toml::Table = toml::from_str(text).map_err(|e| format!("not TOML: {}", cut_lines(&e.to_string())))?;
    let mut out = BTreeMap::new();
    for (k, v) in table {
        match v {
            toml::Value::String(s) => {
                out.insert(k, s);
            }
            other => {
                let shown = other.to_string();
                return Err(format!(
                    "{} = {}: parameters are strings, with their unit for lengths (e.g. w = \"4u\", ng = \"2\")",
                    echo_key(&k),
                    if shown.chars().count() > ECHO_CHARS { echo(&shown) } else { shown }
                ));
            }
        }
    }
    Ok(out)
}

/// A parser's message with each line cut as `echo` cuts a value (it quotes the offending line).
fn cut_lines(msg: &str) -> String {
    msg.lines()
        .map(|l| {
            let n = l.chars().count();
            if n <= 3 * ECHO_CHARS { l.to_string() } else { format!("{}... ({n} characters)", l.chars().take(3 * ECHO_CHARS).collect::<String>()) }
        })
        .collect::<Vec<_>>()
        .join("\n")
}

/// A key as a message names it: bare when it is a plain name, else quoted and cut as `echo`.
pub fn echo_key(k: &str) -> String {
    if !k.is_empty() && k.len() <= ECHO_CHARS && k.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        k.to_string()
    } else {
        echo(k)
    }
}

/// Resolve overrides against declarations: unknown keys refused, defaults filled in, each value
/// checked. Returns (name -> string as given, name -> checked number).
pub fn resolve(decls: &[Decl], given: &BTreeMap<String, String>) -> Result<(BTreeMap<String, String>, BTreeMap<String, i64>), String> {
    resolve_at(decls, given).map_err(|(_, e)| e)
}

/// `resolve`, a refusal also naming the declared parameter whose value was refused (None: an
/// unknown key).
pub fn resolve_at(
    decls: &[Decl],
    given: &BTreeMap<String, String>,
) -> Result<(BTreeMap<String, String>, BTreeMap<String, i64>), (Option<String>, String)> {
    let known: Vec<&str> = decls.iter().map(|d| d.name.as_str()).collect();
    for k in given.keys() {
        if !known.contains(&k.as_str()) {
            return Err((None, format!("unknown parameter {} (this cell takes: {})", echo(k), known.join(", "))));
        }
    }
    let mut s = BTreeMap::new();
    let mut n = BTreeMap::new();
    for d in decls {
        let v = given.get(&d.name).cloned().unwrap_or_else(|| d.default.clone());
        let x = d.check(&v).map_err(|e| (Some(d.name.clone()), e))?;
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
    fn units_padding_and_long_values_are_said() {
        for u in ["4um", "4U", "130N", "4mm"] {
            let e = parse_len_strict(u).unwrap_err();
            assert!(e.contains("is not one a length takes") && e.contains("u (micrometres)") && e.contains("n (nanometres)"), "{u}: {e}");
        }
        assert!(parse_len_strict("4").unwrap_err().contains("needs its unit"));
        for (v, word) in [(" 4u", "spaces around"), ("4u ", "spaces around"), ("4u\n", "line break"), ("4u\r\n", "line break"),
                          ("4\tu", "control character"), ("4\u{0}u", "control character")] {
            assert!(parse_len_strict(v).unwrap_err().contains(word), "{v:?}");
        }
        let d = Decl { name: "ng".into(), kind: Kind::Int { min: 2, max: 32, even: Some("why".into()) }, default: "2".into(),
                       doc: String::new(), finger: None };
        assert!(d.check(" 2").unwrap_err().contains("spaces around"));
        assert!(d.check("2\n").unwrap_err().contains("line break"));
        let e = d.check("3").unwrap_err();
        assert!(e.contains("must be even (why)") && e.contains("2 and 4"), "{e}");
        let net = Decl { name: "g1".into(), kind: Kind::Net, default: "inp".into(), doc: String::new(), finger: None };
        assert!(net.check("inp\n").unwrap_err().contains("line break"));
        // a long value is echoed cut: its first characters, then its length
        let long = "7".repeat(10_000) + "u";
        let e = d.check(&long).unwrap_err();
        assert!(e.len() < 200 && e.contains("... (10001 characters)") && e.contains(&"7".repeat(ECHO_CHARS)), "{e}");
        assert_eq!(echo("4u\n"), "\"4u\\n\"");
        let e = parse_overrides(&format!("w = \"{}\n", "7".repeat(10_000))).unwrap_err();
        assert!(e.starts_with("not TOML") && e.len() < 1000, "{e}");
        let g = parse_overrides(&format!("{} = \"1u\"\n", "k".repeat(5000))).unwrap();
        let e = resolve(&[d], &g).unwrap_err();
        assert!(e.contains("(5000 characters)") && e.len() < 200, "{e}");
    }

    #[test]
    fn overrides_are_strings_and_known() {
        assert!(parse_overrides("pair_w = 4\n").unwrap_err().contains("strings"));
        assert!(parse_overrides("pair_w = 4.0\n").is_err());
        let d = vec![Decl {
            name: "w".into(),
            kind: Kind::Length { min: 1000, max: 32000 },
            default: "4u".into(),
            doc: String::new(),
            finger: None,
        }];
        let g = parse_overrides("x = \"1u\"\n").unwrap();
        assert!(resolve(&d, &g).unwrap_err().contains("unknown parameter \"x\""));
        let g = parse_overrides("w = \"1000u\"\n").unwrap();
        assert!(resolve(&d, &g).unwrap_err().contains("greatest value \"32u\""));
        let g = parse_overrides("").unwrap();
        assert_eq!(resolve(&d, &g).unwrap().1["w"], 4000);
    }
}
