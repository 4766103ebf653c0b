# Pitail

Current-mode-logic (CML) cells for the IHP SG13G2 open process. A Rust engine places symbolic
device primitives on the template's grid, routes them with its own grid router (every
true/complement pair a mirror image about the cell's axis) and writes GDS (`gds21`) and LEF
(`lef21`). A thin KLayout PCell library (`Pitail`, PCell `cml_buf`) runs the engine and draws the
kit's own `SG13_dev` devices (`sg13_lv_nmos`, `rppd`, `ptap1`) where the engine placed them.
Every cell is signed off with the kit's DRC and LVS against a hand-written CDL, extracted with
klayout-pex, and simulated in ngspice at a typical and a slow corner.

## Two commands

On a fresh machine of this kind (the kit under `$PDK_ROOT`, `$PYTHON_EXE` with KLayout's Python
module, ngspice, KLayout, OpenROAD/OpenSTA, Icarus Verilog and Rust on PATH; `.ci/run` installs
the rest):

    make          # build every cell and sign it off into build/
    make test     # everything `make` does, then every gate's and the engine's own tests

`make` stops at the first gate that fails and says which (`FAIL <gate>: ...`). Its last lines
print `reports/unmet.tsv`, the stated figures not yet met (no release while it holds a row).

## Cells

| cell | what | files |
|---|---|---|
| `cml_buf_x1` | CML buffer, drive 1: NMOS pair w=4u ng=2, tail w=4u l=0.26u, rppd 1 x 5.32 um loads | `cells/cml_buf_x1/` (CDL, Verilog model, params, stated datasheet), `views/` (LEF, Liberty typ/slow, Verilog view) |

Measured after extraction (`reports/datasheet.tsv`; fan-out one; PRBS7 from the spec's seed;
vbias from a diode-connected copy of the tail device fed 300 uA):

<!-- datasheet: generated from reports/datasheet.tsv by signoff/readme_template.py -->
| cell | corner | swing_v | tail_ua | delay_ps | max_rate_gbps | eye_at_max | area_um2 |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | typ | 0.3773 | 264.8 | 22.40 | 15 | 0.628 | 54.432 |
| cml_buf_x1 | slow | 0.3574 | 231.9 | 25.46 | 15 | 0.529 | 54.432 |
<!-- end datasheet -->

Comparison with the kit's own buffers: `reports/kit_compare.tsv`.

## The template

One file, `spec/pitail.toml`, holds the template in numbers, the supply, the corners and every
gate's limits; everything else reads it (Rust through `engine/src/spec.rs`, Python through
`spec/pitail_spec.py`). Design-rule values are never typed: the engine and the gates read them by
the kit's rule names (`M1_b`, `Cnt_f`, ...) from the kit's tech JSON, and the kit devices'
geometry by measuring the kit PCells (`pcell/measure.py`; a committed copy for tests without the
kit is `tests/fixtures/kit_abstracts.json`).

<!-- template: generated from spec/pitail.toml by signoff/readme_template.py -->
| item | value |
|---|---|
| cell height | 7.56 um (2 kit rows of 3.78 um) |
| cell width | k x 0.48 um (kit CoreSite), k odd: the mirror axis x = W/2 is a Metal2 track |
| Metal2 tracks (vertical) | x = 0.24 + i x 0.48 um |
| Metal1 / Metal3 tracks (horizontal) | y = 0.0 + j x 0.42 um |
| rails | Metal1, 0.44 um wide, VSS centred on y = 0.0, VDD on y = 7.56, edge to edge |
| tail-bias rail | Metal3 track 2 (y = 0.84 um), 0.2 um, net `vbias`, edge to edge, once per 7.56 um; never a supply |
| differential pins | Metal2 stripes 0.2 um wide from y track 3 (1.26 um) to 16 (6.72 um); tracks from the axis: inp -3, inn +3, outn -4, outp +4 |
| NWell | none (all-NMOS cells) |
| pSD | at least 0.21 um from the left and right boundary |
| other shapes | at least 0.21 um from the left and right boundary (rails and bias rail excepted) |
| taps | ptap1 0.78 x 0.78 um at (axis -1.5, +0.72 um, VSS rail), Metal1 onto the rail |
| supply | 1.2 V |
| corner typ | mos_tt / res_typ, 27 C, VDD 1.2 V, RC nominal |
| corner slow | mos_ss / res_wcs, 125 C, VDD 1.08 V, RC nominal |
<!-- end template -->

Inside a cell, bottom to top: the VSS rail and the taps; the tail device centred on the axis,
its gate contact on the bias track so that vbias is a via stack onto the Metal3 rail; the
differential pair (left: gate inp, drain outn; right: the mirror image) with its sources
strapped on a Metal1 bar; the rppd loads in the outer columns, their top pads on the VDD rail.

## Layout of the repository

| folder | what |
|---|---|
| `spec/` | `pitail.toml` and its loader |
| `engine/` | the Rust crate and its CLI `pitail` (devices, build, chain); `engine/tests/` with a golden LEF |
| `pcell/` | the KLayout library (`pitail_lib.py`), the kit-device wrapper (`kitdev.py`), build scripts |
| `cells/<name>/` | hand-written CDL, Verilog model, PCell parameters, stated datasheet |
| `bench/` | ngspice benches (DC, delay, PRBS7 eye and data rate), characterization, Liberty writer |
| `signoff/` | the gates: template, DRC, LVS, abutment, XOR, LEF, PEX, views, reports, damaged copies |
| `views/` | committed LEF, Liberty (typ, slow), Verilog view |
| `reports/` | `datasheet.tsv`, `unmet.tsv`, `kit_compare.tsv` |
| `tests/` | `cases/` (inputs we write), `fixtures/` (files from elsewhere), the unittest files |

## Using the PCell

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r pcell/build_cell.py \
        -rd params=cells/cml_buf_x1/params.toml -rd out=build/cells/cml_buf_x1

or, in KLayout Python with a layout whose `technology_name` is `sg13g2`:

    import pitail_lib; pitail_lib.register()
    cell = layout.create_cell("cml_buf", "Pitail", {"cellname": "my_buf", "pair_w": "4u", ...})

Parameters are strings (`"4u"`, `"130n"`). A bad parameter gives an error that names it and no
partial cell; a kit device that fails or is clamped inside the kit code is caught the same way.
