//! `pitail` — the engine's command line. A cell is a recipe (`--recipe cells/<name>/recipe.toml`)
//! or a primitive alone (`--prim diff_pair|load_pair|tail|tap_strip`); `--params F` gives
//! overrides (a TOML file of strings), missing keys take the defaults.
//!
//!   pitail params  --spec S (--recipe R | --prim P)                  the PCell parameters (JSON)
//!   pitail devices --spec S (--recipe R | --prim P) [--params F]     kit devices to measure (JSON)
//!   pitail build   --spec S (--recipe R | --prim P) [--params F] --kit K --out DIR [--name N]
//!       writes DIR/<name>.gds (engine shapes), <name>.place.json (kit devices to instantiate),
//!       <name>.lef, <name>.cell.json (everything, for the checks)
//!   pitail chain   --spec S --recipe R [--params F] --kit K --stages N --out DIR
//!                  [--name N (the chain's)]
//!   pitail fit     --spec S (--recipe R | --prim P) [--params F] [--count N]
//!       the N (default 8) nearest size sets that pass every check made before building, nearest
//!       first, as the changes to make (JSON {"candidates": [[[name, value], ...], ...]}, or
//!       {"nothing": why}, or {"unreadable": true} when a size is not written as a number); a
//!       refusal's `take ...` is the first. A caller that can build (the PCell library) builds them
//!       in turn and offers the first that builds.
//!
//! A refused parameter set exits 2 with the reason on stderr and writes nothing. So does a command
//! line with an option its command does not take (named, with the ones it takes), an option given
//! twice or one without its value.

use pitail::builder;
use pitail::kit::{DeviceRequest, KitAbstracts};
use pitail::params::{load_overrides, Decl};
use pitail::prim::PrimKind;
use pitail::recipe::{fit_candidates, prim_decls, prim_plan, Plan, Recipe};
use pitail::spec::Spec;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::ExitCode;

fn arg(args: &[String], name: &str) -> Option<String> {
    args.iter().position(|a| a == name).and_then(|i| args.get(i + 1).cloned())
}

fn need(args: &[String], name: &str) -> Result<String, String> {
    arg(args, name).ok_or_else(|| format!("missing {name}"))
}

/// The options each command takes (every one with a value).
fn options(cmd: &str) -> &'static [&'static str] {
    match cmd {
        "params" => &["--spec", "--recipe", "--prim"],
        "devices" => &["--spec", "--recipe", "--prim", "--params"],
        "build" => &["--spec", "--recipe", "--prim", "--params", "--kit", "--out", "--name"],
        "chain" => &["--spec", "--recipe", "--params", "--kit", "--stages", "--out", "--name"],
        "fit" => &["--spec", "--recipe", "--prim", "--params", "--count"],
        _ => &[],
    }
}

/// Every argument after the command is one of its options followed by a value, each option once:
/// anything else is refused by name before anything is read or written.
fn check_options(cmd: &str, args: &[String]) -> Result<(), String> {
    let known = options(cmd);
    let mut seen: Vec<&str> = Vec::new();
    let mut i = 2;
    while i < args.len() {
        let a = args[i].as_str();
        if !known.contains(&a) {
            let plain = a.len() <= 40 && a.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == '_');
            let shown = if plain { a.to_string() } else { pitail::params::echo(a) };
            return Err(format!("unknown option {shown} for `pitail {cmd}` (it takes {})", known.join(" ")));
        }
        if seen.contains(&a) {
            return Err(format!("option {a} given twice"));
        }
        if i + 1 >= args.len() {
            return Err(format!("option {a} needs a value"));
        }
        seen.push(a);
        i += 2;
    }
    Ok(())
}

enum Source {
    Recipe(Recipe),
    Prim(PrimKind),
}

impl Source {
    fn from_args(args: &[String]) -> Result<Source, String> {
        match (arg(args, "--recipe"), arg(args, "--prim")) {
            (Some(r), None) => Ok(Source::Recipe(Recipe::load(&PathBuf::from(r))?)),
            (None, Some(p)) => Ok(Source::Prim(PrimKind::from_name(&p)?)),
            _ => Err("give one of --recipe R or --prim P".into()),
        }
    }
    fn decls(&self, spec: &Spec) -> Result<Vec<Decl>, String> {
        match self {
            Source::Recipe(r) => r.decls(spec),
            Source::Prim(k) => prim_decls(spec, *k),
        }
    }
    fn plan(&self, spec: &Spec, given: &BTreeMap<String, String>) -> Result<Plan, String> {
        match self {
            Source::Recipe(r) => r.plan(spec, given),
            Source::Prim(k) => prim_plan(spec, *k, given),
        }
    }
}

fn requests(plan: &Plan) -> Vec<DeviceRequest> {
    let mut v: Vec<DeviceRequest> = plan.insts.iter().filter_map(|i| i.request()).collect();
    v.sort();
    v.dedup();
    v
}

fn run(args: Vec<String>) -> Result<(), String> {
    let cmd = args.get(1).cloned().unwrap_or_default();
    let usage = "usage: pitail params|devices|build|chain|fit --spec S (--recipe R | --prim P) [--params F] [--kit K --out DIR]";
    if !["params", "devices", "build", "chain", "fit"].contains(&cmd.as_str()) {
        return Err(usage.into());
    }
    check_options(&cmd, &args)?;
    let spec = Spec::load(&PathBuf::from(need(&args, "--spec")?))?;
    let src = Source::from_args(&args)?;
    if cmd == "params" {
        let v: Vec<serde_json::Value> = src.decls(&spec)?.iter().map(|d| d.json()).collect();
        println!("{}", serde_json::to_string_pretty(&v).unwrap());
        return Ok(());
    }
    let given = match arg(&args, "--params") {
        Some(p) => load_overrides(&PathBuf::from(p))?,
        None => BTreeMap::new(),
    };
    if cmd == "fit" {
        let n: usize = arg(&args, "--count").map_or(Ok(8), |c| c.parse().map_err(|_| "--count: a number"))?;
        let src_ref = match &src {
            Source::Recipe(r) => Ok(r),
            Source::Prim(k) => Err(*k),
        };
        let v = match fit_candidates(&spec, src_ref, &given, n)? {
            None => serde_json::json!({"unreadable": true}),
            Some(Err(why)) => serde_json::json!({"nothing": why}),
            Some(Ok(c)) => serde_json::json!({"candidates": c}),
        };
        println!("{}", serde_json::to_string_pretty(&v).unwrap());
        return Ok(());
    }
    let mut plan = src.plan(&spec, &given)?;
    if let Some(n) = arg(&args, "--name").filter(|_| cmd != "chain") {
        if n.is_empty() || !n.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("--name {}: letters, digits and _ only", pitail::params::echo(&n)));
        }
        plan.name = n;
    }
    match cmd.as_str() {
        "devices" => {
            println!("{}", serde_json::to_string_pretty(&requests(&plan)).unwrap());
            Ok(())
        }
        "build" => {
            let kit = KitAbstracts::load(&PathBuf::from(need(&args, "--kit")?))?;
            let out = PathBuf::from(need(&args, "--out")?);
            let cell = builder::build(&spec, &kit, &plan)?;
            write_cell(&cell, &kit, &out)
        }
        "chain" => {
            let Source::Recipe(_) = src else { return Err("chain: give --recipe".into()) };
            let kit = KitAbstracts::load(&PathBuf::from(need(&args, "--kit")?))?;
            let out = PathBuf::from(need(&args, "--out")?);
            let stages: usize = need(&args, "--stages")?.parse().map_err(|_| "--stages: a number")?;
            let cellname = plan.name.clone();
            let name = arg(&args, "--name").unwrap_or_else(|| format!("{cellname}_chain{stages}"));
            let cell = builder::build(&spec, &kit, &plan)?;
            let chain = pitail::chain::build(&spec, &kit, &cell, stages, &name)?;
            write_cell(&chain, &kit, &out)
        }
        _ => Err(usage.into()),
    }
}

fn write_cell(cell: &pitail::cell::Cell, kit: &KitAbstracts, out: &std::path::Path) -> Result<(), String> {
    std::fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let n = &cell.name;
    pitail::gds::write(&[cell], kit, n, &out.join(format!("{n}.gds")))?;
    let place = serde_json::json!({
        "cell": n,
        "width_nm": cell.width,
        "height_nm": cell.height,
        "instances": cell.instances,
    });
    std::fs::write(out.join(format!("{n}.place.json")), serde_json::to_string_pretty(&place).unwrap() + "\n")
        .map_err(|e| e.to_string())?;
    std::fs::write(out.join(format!("{n}.lef")), pitail::lef::to_string(cell)?).map_err(|e| e.to_string())?;
    std::fs::write(out.join(format!("{n}.cell.json")), serde_json::to_string(cell).unwrap() + "\n")
        .map_err(|e| e.to_string())?;
    Ok(())
}

fn main() -> ExitCode {
    match run(std::env::args().collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("pitail: {e}");
            ExitCode::from(2)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::check_options;

    fn args(v: &[&str]) -> Vec<String> {
        std::iter::once("pitail").chain(v.iter().copied()).map(String::from).collect()
    }

    #[test]
    fn each_command_takes_its_own_options_only() {
        assert!(check_options("build", &args(&["build", "--spec", "s", "--recipe", "r", "--kit", "k", "--out", "o"])).is_ok());
        for (cmd, bad) in [("build", "--fault"), ("chain", "--swap-stage"), ("params", "--params"), ("chain", "--prim"), ("build", "-x")] {
            let e = check_options(cmd, &args(&[cmd, "--spec", "s", bad, "v"])).unwrap_err();
            assert!(e.starts_with(&format!("unknown option {bad} for `pitail {cmd}`")), "{e}");
        }
        assert!(check_options("build", &args(&["build", "--spec", "s", "--spec", "t"])).unwrap_err().contains("twice"));
        assert!(check_options("build", &args(&["build", "--spec"])).unwrap_err().contains("needs a value"));
        assert!(check_options("build", &args(&["build", "stray"])).unwrap_err().contains("unknown option stray"));
    }
}
