# Pitail

Current-mode-logic (CML) cells for the IHP SG13G2 open process. A Rust engine places symbolic
device primitives on the template's grid, routes them with its own grid router (every
true/complement pair a mirror image about the cell's axis) and writes GDS (`gds21`) and LEF
(`lef21`). A thin KLayout PCell library (`Pitail`, PCell `cml_buf`) runs the engine and draws the
kit's own `SG13_dev` devices (`sg13_lv_nmos`, `rppd`) where the engine placed them.
Every cell is signed off with the kit's DRC and LVS against a hand-written CDL, extracted with
klayout-pex, and simulated in ngspice at a typical and a slow corner.

## Two commands

On a fresh machine of this kind (the kit under `$PDK_ROOT`, `$PYTHON_EXE` with KLayout's Python
module, ngspice, KLayout, OpenROAD/OpenSTA, Yosys, Icarus Verilog and Rust on PATH,
OpenROAD-flow-scripts under `$FLOW_HOME`; `.ci/run` installs the rest):

    make          # build every cell and sign it off into build/, then the block gate
    make test     # everything `make` does, then every gate's and the engine's own tests

`make` stops at the first gate that fails and says which (`FAIL <gate>: ...`). Its last lines
print `reports/unmet.tsv`, the stated figures not yet met (no release while it holds a row).

## Cells

| cell | what | files |
|---|---|---|
| `cml_buf_x1` | CML buffer, drive 1: NMOS pair w=4u ng=2, tail w=4u l=0.26u, rppd 1 x 5.32 um loads; 7.68 x 7.56 um (16 sites, 2 rows) | `cells/cml_buf_x1/` (CDL, Verilog model, params, stated datasheet), `views/` (LEF, Liberty typ/slow, Verilog view) |

Measured after extraction (`reports/datasheet.tsv`; fan-out one; PRBS7 from the spec's seed;
vbias from a diode-connected copy of the tail device fed 300 uA):

<!-- datasheet: generated from reports/datasheet.tsv by signoff/readme_template.py -->
| cell | corner | swing_v | tail_ua | delay_ps | max_rate_gbps | eye_at_max | area_um2 |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | typ | 0.3808 | 267.5 | 22.75 | 15 | 0.619 | 58.061 |
| cml_buf_x1 | slow | 0.3574 | 232.5 | 25.84 | 15 | 0.517 | 58.061 |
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
| template | v2: LEF CLASS CORE, SITE CoreSite |
| cell height | 7.56 um (2 kit rows of 3.78 um) |
| cell width | k x 0.48 um (kit CoreSite), k even: the mirror axis x = W/2 and every pin stripe lie on the tech LEF Metal2 tracks |
| Metal2 tracks (vertical) | x = 0.0 + i x 0.48 um (the tech LEF's) |
| Metal1 / Metal3 tracks (horizontal) | y = 0.0 + j x 0.42 um (the tech LEF's) |
| rails | Metal1, 0.44 um wide, edge to edge, on the kit's row lines: VSS centred on y = 0, 7.56, VDD on y = 3.78 |
| substrate ties | on each VSS line, as the kit's cells draw them: Activ and pSD strips centred on the line across the width, a contact on the line at each site centre; NMOS bulks and rppd substrate on VSS |
| tail-bias rail | Metal3 track 2 (y = 0.84 um; mirrored cell: y = 6.72 um), 0.2 um, net `vbias`, edge to edge; never a supply |
| differential pins | Metal2 stripes 0.2 um wide from y track 3 (1.26 um) to 16 (6.72 um); tracks from the axis: inp -4, inn +4, outn -5, outp +5 |
| LEF OBS | Metal1, Metal2, Metal3 over the whole cell but the pins (Metal2 stripes with a spacing gap) and a Metal3 window over each stripe on y tracks 4, 5, 6, 7, 8 (a Via2 landing and its spacing), reached from Metal4 |
| NWell | none (all-NMOS cells) |
| kit neighbours | what the kit's cells draw past their edge (measured): left/right NWell 0.3, pSD 0.3, Metal1 0.005 um; on a row line Activ 0.15, pSD 0.18, Cont 0.08, Metal1 0.22 um |
| keep-outs | left/right: each layer a rule's distance from those (Activ NW_d / pSD_d, pSD pSD_b, EXTBlock EXTB_c, Metal1 M1_b), at least 0.21 um for Metal1-3; rails, ties and the bias rail run edge to edge |
| supply | 1.2 V |
| corner typ | mos_tt / res_typ, 27 C, VDD 1.2 V, RC nominal |
| corner slow | mos_ss / res_wcs, 125 C, VDD 1.08 V, RC nominal |
<!-- end template -->

Inside a cell (template v2, two kit rows): the tie strips and VSS rails on both edges, the VDD
rail on the middle row line. Bottom row: the tail device centred on the axis, its gate contact on
the bias track so that vbias is a via stack onto the Metal3 rail, its source columns strapped
straight down onto the VSS rail. Top row: the differential pair (left: gate inp, drain outn;
right: the mirror image), its gate contacts on a track under the top VSS rail; the tail net
crosses the VDD rail on Metal2 on the axis to reach the pair's sources. The rppd loads fill the
outer columns, across the VDD rail (poly under the Metal1 rail): the bottom pad strapped up to
VDD, the top pad the output. The LEF is `CLASS CORE` with `SITE CoreSite`, so the cell sits in a
block's rows beside the kit's cells (see "In your own OpenROAD block").

## In your own OpenROAD block

The cells are LEF `CLASS CORE` with `SITE CoreSite`, two rows tall, VSS on both edges: they sit
in the rows of an OpenROAD-flow-scripts block on the `ihp-sg13g2` platform, beside the kit's
cells, and the platform's Metal1 followpins lie on their rails. `tests/cases/block/` is a working
example (`make block` builds and signs it off: four `cml_buf_x1` in a chain, plain and mirrored,
beside a 4-bit counter of kit flops, `vbias` from a top pin). What your `config.mk` needs:

| variable | value |
|---|---|
| `ADDITIONAL_LEFS` | `views/cml_buf_x1.lef` (or the build's `build/cells/<cell>/<cell>.lef`) |
| `ADDITIONAL_GDS` | `build/cells/<cell>/<cell>.gds` (`make` writes it; GDS is never committed) |
| `ADDITIONAL_TYP_LIBS` | `views/cml_buf_x1_typ.lib` (plain `ADDITIONAL_LIBS` is ignored on this platform) |
| `POST_FLOORPLAN_TCL` | a placement script like `tests/cases/block/place.tcl`: each CML cell `FIXED` on an even row (counted from the core's bottom row, whose bottom rail is VSS), on a site boundary, `R0` or `MY` |
| `PRE_FLOORPLAN_TCL` | `tests/cases/block/keep_nets.tcl`: `set_dont_touch` on every net on a CML signal pin and on `vbias`, before the first resizer step, so the resizer puts no buffer on them (`DONT_BUFFER_PORTS=1` alone stops only the port buffers) |
| `PDN_TCL`, `POST_PDN_TCL` | `tests/cases/block/pdn.tcl`, `pdn_post.tcl`: the platform's grid, with routing blockages on Metal2-Metal5 over the CML cells while pdngen runs (pdngen ignores a CORE cell's OBS and would drop Metal1-TopMetal1 via stacks onto its rails), removed after; the followpins on the cells' rails stay and feed them |
| `MAKE_TRACKS` | `tests/cases/block/make_tracks.tcl`: the tech LEF's tracks (Metal2 x pitch 0.48, Metal3 y pitch 0.42), on which the cells' pins lie; the platform's own set-up differs |

Block LVS: `write_cdl -include_fillers -masters {kit stdcell CDL, cells/<cell>/<cell>.cdl}` from
the final ODB (`signoff/block/write_cdl.tcl`), then the kit's `run_lvs.py --run_mode=deep` on the
merged GDS with both CDLs; the hand CDL serves as shipped (the cells' substrate is VSS, as in the
kit's cells). `signoff/block/crossing.py` checks that no foreign net runs over a cell on
Metal1-Metal3.

## Layout of the repository

| folder | what |
|---|---|
| `spec/` | `pitail.toml` and its loader |
| `engine/` | the Rust crate and its CLI `pitail` (devices, build, chain); `engine/tests/` with a golden LEF |
| `pcell/` | the KLayout library (`pitail_lib.py`), the kit-device wrapper (`kitdev.py`), build scripts |
| `cells/<name>/` | hand-written CDL, Verilog model, PCell parameters, stated datasheet |
| `bench/` | ngspice benches (DC, delay, PRBS7 eye and data rate), characterization, Liberty writer |
| `signoff/` | the gates: template, DRC, LVS, abutment (with itself and with kit cells), XOR, LEF, PEX, views, reports, damaged copies; `signoff/block/` the block gate |
| `views/` | committed LEF, Liberty (typ, slow), Verilog view |
| `reports/` | `datasheet.tsv`, `unmet.tsv`, `kit_compare.tsv` |
| `tests/` | `cases/` (inputs we write: `chain2/`, `block/` the OpenROAD block), `fixtures/` (files from elsewhere), the unittest files |

## Using the PCell

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r pcell/build_cell.py \
        -rd params=cells/cml_buf_x1/params.toml -rd out=build/cells/cml_buf_x1

or, in KLayout Python with a layout whose `technology_name` is `sg13g2`:

    import pitail_lib; pitail_lib.register()
    cell = layout.create_cell("cml_buf", "Pitail", {"cellname": "my_buf", "pair_w": "4u", ...})

Parameters are strings (`"4u"`, `"130n"`). A bad parameter gives an error that names it and no
partial cell; a kit device that fails or is clamped inside the kit code is caught the same way.
