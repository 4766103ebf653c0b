# signoff/ — the sign-off gates

Each gate is a small script that takes what it checks as arguments, so a damaged copy goes through
the same command as the good cell. Each ends with one line naming itself, `PASS <gate>: …` (exit 0)
or `FAIL <gate>: …` (exit 1). Without the kit (`PDK_ROOT` unset) each prints `nokit` and fails.
Make targets: `signoff/signoff.mk` (`make -f signoff/signoff.mk drc GDS=… TOP=… OUT=…`).

| gate | script | what it runs | fails on |
|---|---|---|---|
| drc | `drc.py --gds G --top T --out DIR` | kit `run_drc.py --no_density --mp=1 --density_thr=1` (all tables + `sg13g2_maximal`) | items in the lyrdb > `limits.drc_errors`; a deck that did not run |
| lvs | `lvs.py --gds G --cdl C --top T --out DIR` | kit `run_lvs.py --run_mode=deep` | no `Congratulations! Netlists match.` in the log; a CDL port that is not a same-named layout pin cross-referenced to the same-named schematic net |
| pex | `pex.py --gds G --top T --out DIR [--mode RC\|CC]` | `kpex extract --2.5D` from `build/venv-kpex` (`.ci/install_kpex.sh`) | no extracted netlist / no `.SUBCKT T` / no parasitics |
| abut | `abut.py --gds G --top T --out G2 --top2 T2 [--width W] [--flip]` | 3 rows × N (≥ 3) copies, rows above/below mirrored about the shared rails, pitch from prBoundary (189/4, as the kit cells) | the drc gate on (G2, T2) |
| xor | `xor_kit.py --gds G --top T` | XOR of Activ, GatPoly, Metal1 against each kit standard cell: at the origin, and lower-left aligned (all layers / each layer; R0, MX, MY, R180) | any kit cell equal on all three; a kit cell name inside our layout |
| lefcheck | `lef_check.py --lef L --gds G --top T [--out DIR]` | OpenROAD reads the kit tech LEF then L; pins checked against the GDS | any LEFPARS/ODB error or warning, a macro missing after read, a PIN shape not within one GDS shape of its layer carrying the pin's label, SIZE ≠ prBoundary |

`damage.py --kind spacing|contact|cut|swap|lefpin|libdelay` writes damaged copies (see its
docstring); `tests/test_signoff_damage.py` runs each through its gate.

Run times seen here (one core): drc 10 s, lvs 3–4 s, pex 4–7 s, abut (9 copies) 10–14 s,
xor 1.3 s, lefcheck 0.3 s; `test_signoff_damage` 75 s, `test_signoff_gates` 65 s.
