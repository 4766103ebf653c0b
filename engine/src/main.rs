//! `pitail` — the engine's command line.
//!
//!   pitail devices --spec S --params P              kit devices to measure (JSON on stdout)
//!   pitail build --spec S --params P --kit K --out DIR [--fault cut-tail|bias-off-track|old-rails]
//!       writes DIR/<cell>.gds (engine shapes), DIR/<cell>.place.json (kit devices to
//!       instantiate), DIR/<cell>.lef, DIR/<cell>.cell.json (everything, for the checks)
//!   pitail chain --spec S --params P --kit K --stages N --out DIR [--swap-stage K]

use pitail::cml_buf::{self, Fault, Params};
use pitail::kit::KitAbstracts;
use pitail::spec::Spec;
use std::path::PathBuf;
use std::process::ExitCode;

fn arg(args: &[String], name: &str) -> Option<String> {
    args.iter().position(|a| a == name).and_then(|i| args.get(i + 1).cloned())
}

fn need(args: &[String], name: &str) -> Result<String, String> {
    arg(args, name).ok_or_else(|| format!("missing {name}"))
}

fn run(args: Vec<String>) -> Result<(), String> {
    let cmd = args.get(1).cloned().unwrap_or_default();
    let spec = Spec::load(&PathBuf::from(need(&args, "--spec")?))?;
    let params = Params::load(&PathBuf::from(need(&args, "--params")?))?;
    match cmd.as_str() {
        "devices" => {
            let reqs = params.device_requests(&spec);
            println!("{}", serde_json::to_string_pretty(&reqs).unwrap());
            Ok(())
        }
        "build" => {
            let kit = KitAbstracts::load(&PathBuf::from(need(&args, "--kit")?))?;
            let out = PathBuf::from(need(&args, "--out")?);
            let fault = match arg(&args, "--fault").as_deref() {
                None | Some("none") => Fault::None,
                Some("cut-tail") => Fault::CutTail,
                Some("bias-off-track") => Fault::BiasOffTrack,
                Some("old-rails") => Fault::OldRails,
                Some(f) => return Err(format!("unknown fault {f}")),
            };
            let cell = cml_buf::build(&spec, &kit, &params, fault)?;
            write_cell(&cell, &kit, &out)
        }
        "chain" => {
            let kit = KitAbstracts::load(&PathBuf::from(need(&args, "--kit")?))?;
            let out = PathBuf::from(need(&args, "--out")?);
            let stages: usize = need(&args, "--stages")?.parse().map_err(|_| "--stages: a number")?;
            let swap: Option<usize> = arg(&args, "--swap-stage").map(|s| s.parse().unwrap_or(0));
            let name = arg(&args, "--name").unwrap_or_else(|| format!("{}_chain{}", params.cell, stages));
            let cell = cml_buf::build(&spec, &kit, &params, Fault::None)?;
            let chain = pitail::chain::build(&spec, &kit, &cell, stages, swap, &name)?;
            std::fs::create_dir_all(&out).map_err(|e| e.to_string())?;
            write_cell(&chain, &kit, &out)
        }
        _ => Err("usage: pitail devices|build|chain --spec S --params P [--kit K --out DIR]".into()),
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
