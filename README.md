# Pitail

Current-mode-logic (CML) cells for the IHP SG13G2 open process, after the impedance-unmatched
CML driver of Kuboki, Tsuchiya and Onodera, "A 10Gbps/channel On-Chip Signaling Circuit with an
Impedance-Unmatched CML Driver in 90nm CMOS Technology" (Sec. II: the tail current from the swing
over R_D, the pair's width from the square law, the output pole; Table I: the figures to compare
with). A Rust engine places symbolic
device primitives on the template's grid, routes them with its own grid router (every
true/complement pair a mirror image about the cell's axis) and writes GDS (`gds21`) and LEF
(`lef21`). A cell is data: a recipe (`cells/<name>/recipe.toml`) of four primitives (a
differential pair, an rppd load pair, a tail source, a tie strip), which one generic builder
places on the template and routes. A thin KLayout PCell library (`Pitail`: one PCell per recipe
and one per primitive) runs the engine and draws the kit's own `SG13_dev` devices
(`sg13_lv_nmos`, `rppd`) where the engine placed them.
Every cell is signed off with the kit's DRC and LVS against a hand-written CDL (whose `.SUBCKT`
line must also list the ports in the order of the cell's Verilog model, its interface wherever it
is instantiated by position), extracted with
klayout-pex, and simulated in ngspice at a typical and a slow corner.

## Two commands

On a fresh machine of this kind (the kit under `$PDK_ROOT`, `$PYTHON_EXE` with KLayout's Python
module, ngspice, KLayout, OpenROAD/OpenSTA, Yosys, Icarus Verilog and Rust on PATH,
OpenROAD-flow-scripts under `$FLOW_HOME`; `.ci/run` installs the rest):

    make          # build every cell and sign it off into build/, then the block gate
    make test     # everything `make` does, then every gate's and the engine's own tests

`make` stops at the first gate that fails and says which (`FAIL <gate>: ...`). Its last lines
print `reports/unmet.tsv`, everything not done yet (no release while it holds a row).

## The unmet list

`reports/unmet.tsv` holds every stated datasheet figure not met and every deliverable of the
specification not built yet: it is empty only when all is built and met. The deliverables are
listed in `spec/pitail.toml` `[deliverables]`, each with what shows it built:

- cells (the three buffers, the latch, the bias reference, the terminator, XOR, multiplexer,
  divide-by-2, the two converters): the folder with its four files, the LEF and a Liberty view at
  every corner, its datasheet rows at every corner, make's stamps of its gates and view checks,
  and the block gate's last run passed with the cell in it;
- tables (`reports/<name>.tsv`): the report with a data row, and its check;
- planted faults (deliberate test bugs, patches a test applies to a copy of the source) and damaged
  copies (test inputs written by `tests/damage.py`): a test method in a TestCase that names the
  gate catching it;
- the library: 10 to 20 built cells.

One line per row, the column names on a `#` line (`item corner figure stated measured`): a figure
row is `cell corner figure stated measured`; a deliverable row `name - built stated missing`
(`cml_latch - built cell: ... no cells/cml_latch/; ...`); the count row
`library - cells [10, 20] 3` while the count lies outside. `make` writes the list to
`build/reports/unmet.tsv` after every cell's gates and the datasheet (`bench/datasheet.py` the
figures, `signoff/deliverables.py` the deliverables), and the reports gate fails when its rows are
not the committed list's; `make reports` rewrites the committed list, `make unmet` prints it.

## Cells

<!-- cells: generated from cells/*/recipe.toml and views/*.lef by signoff/readme_template.py -->
| cell | what | instances (primitive: sizes) | size | files |
|---|---|---|---|---|
| `cml_buf_x1` | CML buffer, drive 1: NMOS pair on a tail source, rppd loads to VDD | `tail` tail: w=4u l=0.26u ng=2; `pair` diff_pair: w=4u l=0.13u ng=2; `load` load_pair: w=1u l=5.32u | 7.68 x 7.56 um (16 sites) | `cells/cml_buf_x1/`, `views/cml_buf_x1*` |
| `cml_buf_x2` | CML buffer, drive 2: NMOS pair on a tail source, rppd loads to VDD | `tail` tail: w=8u l=0.26u ng=4; `pair` diff_pair: w=8u l=0.13u ng=4; `load` load_pair: w=2u l=5.32u | 12.48 x 7.56 um (26 sites) | `cells/cml_buf_x2/`, `views/cml_buf_x2*` |
| `cml_buf_x4` | CML buffer, drive 4: NMOS pair on a tail source, rppd loads to VDD | `tail` tail: w=16u l=0.26u ng=8; `pair` diff_pair: w=16u l=0.13u ng=8; `load` load_pair: w=4u l=5.32u | 20.16 x 7.56 um (42 sites) | `cells/cml_buf_x4/`, `views/cml_buf_x4*` |
<!-- end cells -->

The drives share one bias: each tail is drive x the unit tail (x1's: same l and finger width,
drive x the fingers).
<!-- bias: generated from reports/datasheet.tsv and spec/pitail.toml by signoff/readme_template.py -->
One `vbias` on the abutted rail sets each tail to drive x cml_buf_x1's tail current, not to drive x the 300 uA that makes vbias: cml_buf_x1 carries 267.0 uA at typ (0.89 of it), 230.1 uA at slow (0.77 of it); the other drives carry, over cml_buf_x1's: cml_buf_x2 (drive 2) 1.99 x at typ, 1.99 x at slow; cml_buf_x4 (drive 4) 3.97 x at typ, 3.95 x at slow.
<!-- end bias -->
The reference that makes vbias (the benches': a diode-connected copy of x1's tail device fed
300 uA, spec `[bias]`) has its drain at vbias; a tail's drain is its pair's common source, about
one gate-source voltage below the inputs' common mode and so well below vbias, and the slow
corner's lower supply (1.08 V) pulls it lower still. At the same gate voltage the tail therefore
carries less than the reference, and less at slow than at typ. Scale the reference current if a
cell needs another tail current. The Liberty
views carry each cell's `area` and its static power (`cell_leakage_power`, and `leakage_power`
per input state: VDD x the cell's supply current), which OpenSTA's `report_power` reports.

Measured after extraction (`reports/datasheet.tsv`), where a user uses the cell: in a row of
copies of itself, each driven by one copy (fan-in one) and loading it with its own inputs
(fan-out one), fed by an ideal differential source (`bench/run_bench.py`; the numbers are
`spec/pitail.toml` `[bench]`'s). Along a row the eye closes copy by copy (each copy adds its
pattern-dependent jitter to what it receives). At low rates the loss dies out within the first
copies; at higher ones it goes on down the row, faster once the eye has lost some of its opening,
until bits are lost (every PRBS run's copy eyes are in its `results.json`). So the stated max
rate is the one at which a row of 24 copies has all but stopped losing eye (below), stated for a
row of that length: well below what one copy after an ideal source, or a short row, reaches. A
longer row closes further, slowly: `tests/test_row_length.py` runs the unit cell at typ at its
stated rate through a row of 48, which must carry every bit with its eye at the spec's fraction
or more, and prints what the eye lost a copy past the 24th.

Each PRBS run starts from the row's DC operating point, so its first bits do not have the
history that the period after them is given: the 16 lead-in bits are that history and no eye
or copy's bit is judged on them (the function check, one copy at 5 Gb/s, decodes them too).
`tests/test_eye_independent.py` checks the eye figures apart from the benches' code: it reads
every copy's eye again from each bench's own waveforms (its own PRBS, reader and sampling), and
it simulates each cell at typ, and x1 at slow, at the stated rate in a deck of its own written
from the conditions below. In its runs here (the commit that added it, 8 cores shared with
other runs) the two agreed within 0.0003 of the swing on every copy's eye and within 0.00002 on
eye_loss (x1 typ at 6 Gb/s: 0.935 and 0.0003 a copy; x4 typ at 5.5: 0.963 and 0.0002); the
test's limits (0.003 on the eye, 30 % on the loss) reject either figure doubled or halved.

<!-- bench: generated from spec/pitail.toml by signoff/readme_template.py -->
- swing, tail current and power: DC, at the copy of a row of 10 (fed rail to rail) from which the static swing changes by less than 0.2 % a copy; power: VDD x that copy's supply current, static;
- delay (the worse edge) and fo4 (the same copy into four copies of itself): the third copy of a row of 5, from its input's differential crossing to its output's; the source swings between the settled levels with 20 ps 20-80 % linear edges, one bit each at 5 Gb/s (`delay_source_edge` in each `results.json`: the same with the source's edge doubled); delay_vs_unit: the delay over the unit cell's at the same corner;
- max rate: PRBS7 from the spec's seed (127 bits after their own last 16) through a row of 24 copies (two more load the last). Every copy's eye and bits are judged over the 127 bits; the 16 before them are their history and are not judged (the function check decodes the first copy's bits at the lowest rate, those too). A copy's eye is its smallest opening over those bits at its best sampling phase, as a fraction of the static swing, with every one of them decoded right. Along a row the eye closes copy by copy (each copy adds its pattern-dependent jitter to what it receives): at low rates the loss dies out within the first copies, at higher ones it goes on, faster and faster further down the row. A rate passes when every copy's eye is 0.5 or more (eye_at_max: the smallest) and over the row's last 8 copies the eye loses 0.0005 of the swing a copy or less (eye_loss): the loss has all but stopped. The rate is stated for a row of 24: a longer row closes further, slowly (`tests/test_row_length.py` runs the unit cell at typ at its rate through a row of 48: every bit right, every eye 0.5 or more). The rate is bisected: 3 Gb/s first, then 4 halvings of [3, 11] Gb/s, 0.5 Gb/s apart (and 5 Gb/s, the function check);
- vbias from a diode-connected copy of cml_buf_x1's tail device fed 300 uA, not counted in the power.
<!-- end bench -->

<!-- datasheet: generated from reports/datasheet.tsv by signoff/readme_template.py -->
| cell | corner | swing_v | tail_ua | power_uw | delay_ps | fo4_delay_ps | delay_vs_unit | max_rate_gbps | eye_at_max | eye_loss | area_um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | typ | 0.3783 | 267.0 | 320.4 | 23.15 | 56.11 | 1.000 | 6 | 0.935 | 0.0003 | 58.061 |
| cml_buf_x1 | slow | 0.3432 | 230.1 | 248.5 | 26.50 | 62.92 | 1.000 | 4.5 | 0.923 | 0.0003 | 58.061 |
| cml_buf_x2 | typ | 0.3811 | 532.4 | 638.8 | 21.99 | 52.90 | 0.950 | 6 | 0.941 | 0.0005 | 94.349 |
| cml_buf_x2 | slow | 0.3437 | 458.1 | 494.7 | 24.94 | 58.78 | 0.941 | 4.5 | 0.932 | 0.0004 | 94.349 |
| cml_buf_x4 | typ | 0.3898 | 1059.5 | 1271.4 | 22.50 | 52.64 | 0.972 | 5.5 | 0.963 | 0.0002 | 152.410 |
| cml_buf_x4 | slow | 0.3525 | 909.0 | 981.7 | 25.36 | 58.49 | 0.957 | 4.5 | 0.941 | 0.0004 | 152.410 |
<!-- end datasheet -->

Comparison with the kit's own buffers: `reports/kit_compare.tsv`.

## The template

One file, `spec/pitail.toml`, holds the template in numbers, the supply, the corners, every
gate's limits and the deliverables; everything else reads it (Rust through `engine/src/spec.rs`,
Python through `spec/pitail_spec.py`). Design-rule values are never typed: the engine and the
gates read them by the kit's rule names (`M1_b`, `Cnt_f`, ...) from the kit's tech JSON, and the
kit devices' geometry by measuring the kit PCells (`pcell/measure.py`; a committed copy for tests
without the kit is `tests/fixtures/kit_abstracts.json`).

<!-- template: generated from spec/pitail.toml by signoff/readme_template.py -->
| item | value |
|---|---|
| template | v2: LEF CLASS BLOCK (no SITE): placed as a macro on the kit's CoreSite grid, its lower edge on a VSS row line |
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

## Primitives and recipes

The engine (`engine/src/prim.rs`, `builder.rs`) knows four primitives; each is also a PCell of the
library, drawn alone on the template (rails, tie strips, bias rail), its nets named by you:

| primitive | kit devices and local wiring | sizes (ranges: `spec/pitail.toml` `[primitives]`, or `pitail params`) | nets |
|---|---|---|---|
| `diff_pair` | two `sg13_lv_nmos`, mirror images about the axis; fingers joined by a poly bar above, one gate contact each | `w` (each device, all fingers), `l`, `ng` (even), `w/ng` on the 5 nm grid | `g1 g2 d1 d2 s` |
| `load_pair` | two `rppd`, mirror images, across the VDD rail: lower ends strapped to it | `w`, `l` | `a1 a2` (and `b` = VDD) |
| `tail` | one `sg13_lv_nmos` centred on the axis, gate contacted on the bias track, sources strapped to VSS | `w`, `l`, `ng` (even), `w/ng` on the grid | `d` (gate vbias, source VSS) |
| `tap_strip` | the tie strip on each VSS line (Activ, pSD, a contact per site, as the kit's cells draw theirs; the bulk is VSS) | `sites` (even: a cell is an even count of sites wide, spec `[template]` `site_count_even`) | (VSS) |

A set outside a range, off the grid, without a unit or not a string is refused before anything is
measured or drawn; inside the ranges a set the two-row template cannot hold is refused too. A
refusal that a nearer set fixes ends with that set, every parameter it changes
(`pair_w = "17.305u"` with `pair_ng = "4"`: `... take pair_w = "17.3u", pair_ng = "10"`: the
nearest width on the 20 nm finger grid of 4 fingers would have 4.325 um fingers); the PCells offer
the nearest set that also builds (`pitail fit` ranks them, the library builds them in turn), and
where nothing in range fits the refusal says so and names the limit. The ranges of `w` and `ng`
(`w/ng` in 0.6u..2.2u, spec `[primitives]` `finger_w`) lie within what each row holds. A primitive
alone is DRC clean at its defaults and limits and matches its hand CDL (`tests/cases/prims/`) in
the kit LVS (`make prims`); the kit LVS finds no device in a `tap_strip`, so that one is checked by
DRC alone and in abutment.

Routing a set. Many narrow fingers make short source and drain columns that their neighbours fence
in on Metal1: such a column is reached from Metal2 only, through a Via1 on it. The builder places
the pin stripes clear of the devices' Activ and routes the plain way first (every default cell is
drawn so); where the router then finds no path it tries other ways in turn (`WAYS` in
`engine/src/builder.rs`): the stripes also a Metal2 space clear of each column's Via1 landing,
each move measured against the net's own metal and cuts, the Metal2 over each net's Metal1
terminals kept for that net, notches filled or torn up. Every route is judged as a whole against
its own net: two parts of its metal nearer than the spacing with the gap not filled by its own
metal are joined by a fill (at least a wire wide, clear of every other net) or torn up, and two
of its cuts on one via layer nearer than the via spacing are torn up (two overlapping cuts read
as one cut of the wrong size: `V2.a`). A set that no way routes is refused like any set the
template cannot hold, naming the sizes of the instances on the net that found no path, and ends
with other sizes, another finger count first (`tail_w = "4u", ..., pair_ng = "10": the two-row
template cannot hold this set: the router finds no way for net tail ...: take pair_ng = "8"`); the
PCells offer the first of those that builds. Before anything is written the engine checks every
Via1 and Via2 cut of the whole cell (the kit's devices, its own shapes and the routes) against the
kit's `V1_a`, `V1_b`, `Vn_a` and `Vn_b`, read by name from the kit's tech JSON: a cut of the wrong
size or two cuts too near is the engine's fault, said so (`check: ...`), and nothing is written.

Inside a cell (template v2, two kit rows): the tie strips and VSS rails on both edges, the VDD
rail on the middle row line. Bottom row: the tail device centred on the axis, its gate contact on
the bias track so that vbias is a via stack onto the Metal3 rail, its source columns strapped
straight down onto the VSS rail. Top row: the differential pair (left: gate inp, drain outn;
right: the mirror image), its gate contacts on a track under the top VSS rail; the tail net
crosses the VDD rail on Metal2 on the axis to reach the pair's sources. The rppd loads fill the
outer columns, across the VDD rail (poly under the Metal1 rail): the bottom pad strapped up to
VDD, the top pad the output. The LEF is `CLASS BLOCK`: a block flow places the cell as a macro on
the kit's row grid, beside the kit's cells (see "In your own OpenROAD block").

### Adding a cell

A cell is a folder `cells/<name>/` (the folder's name is the cell's) with four files; copying a
neighbour's folder and renaming is the quickest start (`cml_buf_x2` and `cml_buf_x4` are x1's
folder with the sizes scaled):
- `recipe.toml`: `name`, `description` (the README's table of cells shows it), the instances
  (`[inst.<name>]` with `prim`, `params` = its sizes, `nets` = its roles' nets), `levels` bottom
  to top (a `tail` or `diff_pair` level takes one kit row, the tail the bottom one; a `load_pair`
  level stands outside everything before it), `symmetric` (nets that are their own mirror image,
  routed first), `partners` (true/complement pairs: the left net routed, the right one its mirror
  image) and `pins` (Metal2 stripes on the spec's tracks, all moved outward by one common count of
  tracks where a wider pair reaches past them, as in x2 and x4); `cells/cml_buf_x1/recipe.toml` is
  28 lines. The cell's PCell takes `<instance>_<size>` parameters, the recipe's values their
  defaults;
- `<name>.cdl`, the hand-written netlist LVS compares with (`.SUBCKT <name>` with the pins);
- `<name>.v`, the Verilog model (`module <name>`);
- `datasheet.toml`, the stated figures at every corner (below: first limits).

Then one command takes it to a signed-off cell:

    make new CELL=<name>

It checks that the four files are there, builds the cell, writes its views that are missing
(`views/<name>.lef` as the build wrote it; after its gates and its extraction, the Liberty at
every corner from one characterization, which the views_regen gate then compares with; the
Verilog view), signs it off as every cell (DRC, LVS, abutment, XOR, LEF, extraction, benches at
every corner, view checks), runs the block gate with the cell in it (a cell the block example
does not use goes, as a stage of its own, at the start of its chain: `signoff/block/run_block.py`),
writes its datasheet rows into `reports/datasheet.tsv`, the unmet list and the README's tables
(this table of cells is generated from the folders), and the comparison with the kit's buffers
when the cell is one of the `cml_buf_` ones; then everything `make` does. An x1-sized buffer took
6 minutes here on 8 cores after a `make` (`tests/test_new_cell.py` runs this path on a stand-in
folder: x1 with its pair in four fingers).
Then review and commit the folder, `views/<name>*`, `reports/` and `README.md`.

`CELLS` is every folder under `cells/` with a recipe (`make CELLS="a b"` for fewer). A view that is
missing stops `make` with the command that writes it (`FAIL views: views/<name>.lef is missing:
make new CELL=<name> writes the views of a new cell from its build`); `make CELLS=<name> views`
rewrites a cell's views from its build after a change of its layout or benches.

**First limits.** Before its first measurement a cell's limits are a guess: state what the cell
is for (a neighbour's limits scaled by drive, say), run `make new`, and read the cell's rows in
`reports/datasheet.tsv` and any row of it in `reports/unmet.tsv`. Then state the limits from that
first measurement, with the margins written in `datasheet.toml`'s comment, as x2 and x4 did: the
swing range the library's (x1's), the tail current range drive x x1's, delays at least 25 % over
the measured value rounded up to 5 ps, the area the measured one rounded up (a longer device that
widens the cell by two sites shows here), the power the corner's VDD x the stated tail maximum, and
what was measured when they were set (`cells/cml_buf_x2/datasheet.toml`). Then `make reports`
rewrites the datasheet rows and the unmet list; a figure that misses its limit stays a row of the
unmet list until it is met.

## In your own OpenROAD block

The cells are LEF blocks (`CLASS BLOCK`, no `SITE`), two kit rows tall, VSS on both edges and VDD
on the middle row line: you place each one where the link needs it, as a macro; the placers never
move it, the rows are cut around it and no filler goes inside it. `tests/cases/block/` is a
working example and the recipe below (`make block` builds and signs it off: a tapered chain
`cml_buf_x1` -> `cml_buf_x2` -> `cml_buf_x4` -> `cml_buf_x4`, the first three as one run of
abutting blocks, plain and mirrored, with no kit cell beside it, the last alone between kit cells,
beside a 4-bit counter of kit flops, `vbias` from a top pin). Copy the folder and give it
your design (`VERILOG_FILES`, `SDC_FILE` with its `current_design`, `DESIGN_NAME`,
`DESIGN_NICKNAME`, your ports in `io.tcl`, your blocks in `macro_place.tcl`: `pitail_place` and
`pitail_keepout` name your instances), then:

| in `config.mk` | value |
|---|---|
| `PITAIL_ROOT` | this repository: the example finds it three folders up; set it when the folder lives elsewhere |
| `CML_MASTERS` | the masters you instantiate, e.g. `cml_buf_x1 cml_buf_x2 cml_buf_x4` (`masters.mk`), and `export CML_MASTERS`: the hooks below read it from the environment |
| `ADDITIONAL_LEFS` | `views/<cell>.lef` for each master (or the build's `build/cells/<cell>/<cell>.lef`) |
| `ADDITIONAL_GDS` | `build/cells/<cell>/<cell>.gds` (`make` writes it; GDS is never committed; each cell's sub-cells carry its name, so the drives merge without clashes) |
| `ADDITIONAL_TYP_LIBS` | `views/<cell>_typ.lib` (plain `ADDITIONAL_LIBS` is ignored on this platform) |
| `MACRO_PLACEMENT_TCL` | `macro_place.tcl`: your list `{instance x y orientation}` (lower-left corner in um). It refuses, naming the block, a corner off the site grid (x = core x + k x 0.48) or on a VDD row line (a row line whose rail is VSS is the bottom of an `R0` row: the core's bottom line and every 7.56 um above it), an orientation other than `R0` or `MY`, a master that is not a block of whole sites by two rows; then `place_macro -exact` locks each block there. Blocks side by side at the same y abut: their rails and their `vbias` rails meet. Blocks may also stand any whole number of sites apart on a row line, powered, with their routes within the timing bound (below: *Blocks a few sites apart*, *Timing*) |
| `MACRO_PLACE_HALO` | `0 0`: the halo around a block. The default (40 um) does not fit the blocks into a small core (`MPL-0006`) |
| `TAPCELL_TCL` | `tapcell.tcl`: `cut_rows -halo_width_x 0 -halo_width_y 0`. The platform's own step cuts with a 2 um halo whatever `MACRO_PLACE_HALO` says. With no halo, kit cells stand right beside a block; the cells' DRC alone, in an array and between kit cells (`abutkit`), and the block's DRC show that this is clean |
| `PRE_PDN_TCL` | `pdn_pre.tcl` (procs in `pdn_rails.tcl`): keeps the gaps between blocks on a row line from pdngen (below: *Blocks a few sites apart*) |
| `POST_PDN_TCL` | `pdn_post.tcl`: the power (below), then `check_power_grid` on VDD and VSS |
| `PRE_GLOBAL_ROUTE_TCL`, `POST_DETAIL_ROUTE_TCL` | `abut_split.tcl`, `abut_join.tcl` (procs in `abut_nets.tcl`): in every run of abutting blocks the routers connect `vbias` to the first block only; the others take it from its rail by abutment, and go back on the net right after detailed route. Without them a run of three (`cml_buf_x4` \| `cml_buf_x2` \| `cml_buf_x1`) stopped detailed route with `DRT-0206 checkConnectivity error` (`vbias 2 pin not visited`): the router wired two blocks of the run together and did not count the abutment to the third. LVS then checks that the rails really meet |
| `PRE_FLOORPLAN_TCL` | `keep_nets.tcl`: `set_dont_touch` on every net on a CML signal pin and on `vbias`, before the first resizer step, so the resizer puts no buffer on them (`DONT_BUFFER_PORTS=1` alone stops only the port buffers; without it global placement's repair stops with `RSZ-1008`) |
| `MAKE_TRACKS` | `make_tracks.tcl`: the tech LEF's tracks (Metal2 x pitch 0.48, Metal3 y pitch 0.42), on which the cells' pins lie; the platform's own set-up differs (`DRT-0419`) |
| `PDN_TCL` | none: the platform's grid (Metal1 followpins, TopMetal1 / TopMetal2 straps and ring) |
| `DIE_AREA`, `CORE_AREA` | the core's origin on both track grids and on the row grid (the example's: x 17.28 = 36 x 0.48, y 18.9 = 5 x 3.78 = 45 x 0.42), so that a block on the site grid has its pins on the tracks; a core of about 90 um or more, so that the platform's straps fit |
| `IO_CONSTRAINTS`, `PLACE_DENSITY`, `USE_FILL` | the example's own choices: `io.tcl` puts its CML ports and `vbias` (by name: put yours there) on the left edge; 0.55; 0 (no metal fill: the block's DRC runs without density) |

Then, from anywhere, with `FLOW_HOME` the flow folder of OpenROAD-flow-scripts (here
`/opt/orfs/flow`) and an absolute path to your `config.mk`:

    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/config.mk WORK_HOME=$PWD/work finish

**How a block gets its power.** Its supply pins are its Metal1 rails on the row lines, as the kit
cells' are, so blocks side by side, and a block and a kit cell, join rails by abutment. The
platform's pdngen treats a block as an obstruction: it drops no via stack onto it (the cell's
signal metal lies under its `OBS` on Metal1-Metal3), and it stops every Metal1 followpin 0.44 um
short of it. A macro grid cannot help: pdngen refuses Metal1 pins under the block's own `OBS`
(`PDN-0006 ... blocked by obstructions on Metal2, Metal3`). Power pins on a higher layer would need
straps over every block, and the platform's TopMetal1 straps are 75.6 um apart. So `pdn_post.tcl`
runs right after pdngen. On every row line that a block's rail lies on, it draws a Metal1 special
wire of the rail's width from the followpin end on the left, along the rails of the blocks that
abut there or stand in a gap that `pdn_pre.tcl` kept from pdngen (below), to the followpin end on
the right. The rails then are followpins like the kit cells' own: fed from every strap and the ring
that the row line reaches, before any kit cell or filler is placed. `check_power_grid` then passes
on VDD and VSS at the floorplan, and the final check does too. Without the hook, the example's
block with kit cells and fillers beside it is fed through them only after the final report's
`global_connect`, and the run with nothing beside it never: `PSM-0039 Unconnected instance
u_buf2/VDD` (and u_buf1, u_buf0).

**Blocks a few sites apart.** Two blocks on one row line may stand any whole number of sites apart
(a row line: two blocks at the same y share three, a block and one a row above it share one) and
be powered; the routes a gap lengthens must still stay within the timing bound (end of this
paragraph, and *Timing*). Since
pdngen stops each followpin 0.44 um short of a block, it draws nothing in a gap of one site (0.48
um) and, from two sites (0.96 um) on, a piece of followpin between the two blocks that reaches
neither the ring nor another followpin: only a TopMetal1 strap of its net crossing it can feed it
(the platform connects Metal1 to TopMetal1 alone). Where none does, pdngen's channel repair has to
fit a TopMetal1 strap of each missing net into the piece (those seen here: 1.64 to 2.2 um wide,
running from the piece to the next followpins of its net above and below), and where they do not
fit it stops the floorplan before any `POST_PDN_TCL`: `[WARNING PDN-0178] Remaining channel
(61.8400, 22.4600) - (62.0000, 38.0200) on Metal1 for nets: VDD, VSS`, `[ERROR PDN-0179] Unable to
repair all channels.` Whether they fit depends on where the platform's straps fall, not on the gap
alone. With pdngen alone, in the example's core: with no strap within 13 um of the gap, 2 to 16
sites apart (every second one tried) failed and 18 passed; with a VDD strap 6.1 um from the gap's
left end (across the piece from 14 sites on, VSS then left to repair), 2 to 31 sites failed and 32
passed; in a core 400 sites wide, over 81 positions of the pair two sites apart (together more than
one strap pitch), 24 sites failed at 13, 32 sites at one, 40, 48 and 64 sites at none. A piece at
least one strap pitch plus one strap width long (75.6 um plus 2.2 um) always has a strap of each
net across it whole, which pdngen feeds by its own vias: a gap of at least 75.6 um plus 2.2 um plus
2 x 0.44 um, 78.68 um. So `pdn_pre.tcl` (`PRE_PDN_TCL`) puts a Metal1 obstruction of the rail's
height into every gap under 78.68 um (up to 163 sites) between two blocks' rails on a row line, for
pdngen's run only: pdngen draws no followpin there and finds no channel; `pdn_post.tcl` removes the
obstructions first and draws the rail through the gap. A gap of 164 sites or more is left to
pdngen. Every gap is then powered (`check_power_grid` passes on VDD and VSS at the floorplan). Kit
cells and fillers may stand in a gap: their rails lie on the drawn rail, which has no via of its
own inside the gap (the nearest are beyond the blocks, where the row line meets a strap or the
ring). A block near the core's edge needs nothing: the followpin piece between it and the edge runs
on to the ring. `tests/test_block_gap.py` runs this through the flow to the floorplan (placements
one and two sites apart on either side of a run, R0 and MY, between x1, x2 and x4, on a shared row
line, at the core's edges, 163 and 164 sites apart in a core 400 sites wide); with two such gaps, 2
sites and 20 sites, fillers standing in the wider one, the block gate's flow, place, route, power
(the final check too), sta_power, nobuf, crossing, DRC and LVS passed; timing is not among them.
The power rule is not a timing rule: a gap moves blocks apart and the router then takes longer
routes between them, and the timing the views give holds only on routes within the bound of
*Timing* (below). Run through the gates up to timing (the runs listed there), u_buf2 20 sites left
of u_buf1 with u_buf0 2 sites right of it failed timing: the route from u_buf2 to u_buf3 (net n3)
had 8.99 ps of Elmore delay, past the bound (and its falling transition at u_buf3 was off too:
OpenSTA 80.62 ps, ngspice 90.31 ps); so did gaps of 5 and 7 sites (6.96 ps on the same net) and
u_buf2 4 sites left of u_buf1 (6.99 ps), while u_buf2 2 sites left of it, u_buf0 3 or 52 sites
right of it passed. `tests/test_block.py` runs one placement past the bound (it fails timing,
naming the net) and one inside it (it passes). The hooks know only the CML masters: a gap between a
CML block and another macro is the user's to keep clear of pdngen.

**A block with no kit cell beside it** (a quiet receiver, say) needs nothing more: it is fed
through its rails by `pdn_post.tcl`. The example keeps kit cells and fillers off the sides of its
run of three with placement blockages (`pitail_keepout` in `macro_place.tcl`: `create_blockage`
4 sites wide left and right), so that run's power comes from the grid alone.

**Timing.** Time the block with OpenSTA's default delay calculator (`dmp_ceff_elmore`, what the
flow and `openroad` use), the flow's SPEF (`6_final.spef`) and the views as shipped: the block
gate's `timing` step shows that each CML stage's delay and transitions then agree with ngspice on
the same routed path within 10 % or 3 ps (spec `block_timing_rel`, `block_timing_abs_ps`) where
every route into a CML input has an Elmore delay of at most 5.75 ps (spec `block_timing_elmore_ps`;
below: *Where the agreement ends*); past that the gate fails, naming the route. What
the views mean: their thresholds are percentages of the CML swing (50 %; 20-80 % for
transitions), not of VDD, between the levels each file declares (`input_voltage` /
`output_voltage`, VL to VH); their tables were measured the way a chain uses a cell (inputs with
the cell's own edge, the load a CML input of the index's capacitance). What the SDC needs for the
CML ports (`tests/cases/block/block.sdc`):

| SDC | why |
|---|---|
| `create_clock -name link_ui -period 0.1` (virtual), `set_input_delay` / `set_output_delay` on `inp inn` / `outp outn`, `set_multicycle_path` for the chain's latency | the CML data on the link's unit interval; a chain of four stages takes more than one |
| `set_driving_cell -lib_cell cml_buf_x1 -from_pin inp -pin outp` on `inp`, `-pin outn` on `inn`, with `-input_transition_rise/_fall` (20-80 % of the swing) | a CML driver, so the ports' nets count. OpenSTA puts only the load-dependent part of a driving cell's delay into the port's arrival (its input delay is taken to hold the rest), which skews `inp` against `inn` by the driver's own rise/fall difference |
| `set_load` on `outp outn` | what the outputs drive |
| nothing on `vbias` | a bias level: the Liberty gives it no arc (`keep_nets.tcl` keeps the resizer off it and the CML nets) |

How to read the figures: OpenSTA times a stage from the later of its two input edges (a pin's
arrival is the latest over the arcs from `inp` and `inn`), while the circuit switches at their
mean, the differential zero crossing; skew between `inp` and `inn` counts in full in OpenSTA and
half in the circuit. Without a crosstalk analysis OpenSTA takes coupling capacitance to ground;
between the chain's own nets (a pair routed side by side, a stage's input beside its output) it
speeds or slows an edge by the way the neighbour switches: in the example, counted as it is, it
moved the input ports' fall transitions by 13 %. The gate's ngspice reference grounds it as
OpenSTA does; keep the pair's wires apart where that matters.

**Where the agreement ends.** OpenSTA's default calculator carries a driver's transition to the
load pin nearly unchanged: it takes the driver's ramp through the route's pole, and in the runs
below it added at most 0.04 ps per ps of the route's Elmore delay. A CML input behind a route slows
its own edge far more than a plain capacitance does: the gate's ngspice reference shows the load
pin's 20-80 % time growing 0.66-0.78 ps per ps of Elmore delay on a falling edge into a
`cml_buf_x4` input (0.23-0.47 on a rising one), against 0.09-0.14 into an output port's capacitance
(the SDC's 50 fF). That comes on top of the views' own error at the driver pin (up to 4.6 ps at
`cml_buf_x4`'s outputs in these runs), so the falling transition at u_buf3's input is the first
figure to leave its limit. A transition-degradation table in the views cannot mend this: the
default calculator does not read one (a library-level `rise_transition_degradation` /
`fall_transition_degradation` table added to each view, 20 ps and more at any connect delay, left
every OpenSTA figure of the example's run unchanged). So the gate bounds the routes. From the SPEF
it computes, for every net of the chain, the Elmore delay from the driver to each load pin (the
net's resistors; all its capacitance to ground, coupling capacitance too, as OpenSTA takes it; the
pin's Liberty capacitance at its node) and fails every route into a CML input past
`block_timing_elmore_ps`, whatever the figures say, naming the net, the quantity and the limit:
`FAIL timing: net n3 (u_buf2/outn -> u_buf3/inn) Elmore delay 6.96 ps past the spec's
block_timing_elmore_ps 5.75 ps (route 176 ohm, pin 38.3 fF)`. A net whose pin the SPEF's resistors
do not reach fails too, named. `WORK/timing/routes.tsv` lists every route. A route into an output
port loads the SDC's capacitance, a linear load: its transition grew 0.4-1.2 ps at 4.7-8.0 ps of
Elmore delay and OpenSTA's stayed within 0.45 of its limit; such a route is compared, not bounded.
The Elmore delays are the first moments of the nets: on the example's run each equals the area
above its load's step response in ngspice within 0.03 %. 5.75 ps is about 145 ohm of route into a
`cml_buf_x4` input (38.3 fF); the example's own routes reached 5.40 ps (135 ohm) in its run below.
Keep a stage's load beside it: the router's detours around the blocks (150-220 ohm in these runs)
are past the bound.

The runs that set the bound: the block gate (`run_block.py --place ... --cores 1`, gates flow to
timing) on 16 placements of the example, every corner on the site grid and a VSS row line; for
each the longest route into a CML input, the worst figure as a fraction of its limit and the
gate's verdict. Every route up to 5.75 ps agreed (the worst figure 0.93 of its limit); the
shortest route whose figures failed had 6.96 ps; past the bound some placements' figures still
agreed (0.85-0.99 of the limit), which the gate does not take as shown.

| placement (the example's, with) | longest route into a CML input | worst figure / limit | timing |
|---|---|---|---|
| nothing moved | n2 5.40 ps (135 ohm) | 0.90 | PASS |
| u_buf2 at 27.84 (2 sites left of u_buf1) | n2 5.42 ps | 0.84 | PASS |
| u_buf0 at 62.88 (3 sites right of u_buf1) | n2 5.41 ps | 0.85 | PASS |
| u_buf0 at 86.40 (52 sites right of u_buf1) | n2 5.49 ps | 0.83 | PASS |
| u_buf3 at (36.48, 41.58) | p3 6.70 ps (171 ohm) | 0.92 | FAIL, route |
| u_buf3 at (44.16, 41.58) | p3 8.51 ps (214 ohm) | 0.93 | FAIL, route |
| u_buf3 at (51.36, 41.58) | p3 7.60 ps (182 ohm) | 0.93 | FAIL, route |
| u_buf3 at (53.76, 41.58) | p3 7.61 ps (184 ohm) | 0.98 | FAIL, route |
| u_buf3 at (48.96, 49.14) | n3 7.51 ps (184 ohm) | 1.05 | FAIL, route and figure |
| u_buf3 at (71.04, 34.02) | p3 8.12 ps (188 ohm) | 0.96 | FAIL, route |
| u_buf3 at (80.16, 49.14) | p3 8.09 ps (193 ohm) | 0.85 | FAIL, route |
| u_buf2 at 26.88 (4 sites left of u_buf1) | n3 6.99 ps (176 ohm) | 1.05 | FAIL, route and figure |
| u_buf2 at 26.40, u_buf0 at 64.80 (gaps of 5 and 7 sites) | n3 6.96 ps (176 ohm) | 1.06 | FAIL, route and figure |
| the same, u_buf3 at (74.40, 34.02) | p3 8.33 ps (190 ohm) | 1.03 | FAIL, route and figure |
| the same, u_buf3 at (20.16, 56.70) | n3 6.97 ps (176 ohm) | 0.99 | FAIL, route |
| u_buf2 at 19.20, u_buf0 at 62.40 (gaps of 20 and 2 sites) | n3 8.99 ps (220 ohm) | 1.07 | FAIL, route and figure |

A moved block keeps its orientation (u_buf2 MY; u_buf0 and u_buf3 R0). The figure off is
always the falling transition at u_buf3's input (OpenSTA 77.0-80.6 ps, ngspice 86.0-90.3 ps).

**Block LVS.** The kit's `run_lvs.py` takes one netlist: write the block's with `write_cdl
-include_fillers -masters {kit stdcell CDL, cells/<cell>/<cell>.cdl ...}` from the final ODB
(`signoff/block/write_cdl.tcl`; without `-include_fillers` every decap is missing), join the kit's
stdcell CDL, the cells' hand CDLs and that netlist into one file, and run `run_lvs.py
--run_mode=deep` on the merged GDS with it (`signoff/block/run_block.py` does all of this). The
hand CDL serves as shipped (the cells' substrate is VSS, as in the kit's cells).
`signoff/block/crossing.py` checks that no foreign net runs over a cell on Metal1-Metal3.

## Layout of the repository

| folder | what |
|---|---|
| `spec/` | `pitail.toml` and its loader |
| `engine/` | the Rust crate and its CLI `pitail` (params, devices, build, chain): primitives, recipes, the builder, the router; `engine/tests/` with a golden LEF |
| `pcell/` | the KLayout library (`pitail_lib.py`), the kit-device wrapper (`kitdev.py`), build scripts |
| `cells/<name>/` | recipe, hand-written CDL, Verilog model, stated datasheet |
| `bench/` | ngspice benches (DC, delay, PRBS7 eye and data rate), characterization, Liberty writer |
| `signoff/` | the gates: template, DRC, LVS, abutment (with itself and with kit cells), XOR, LEF, PEX, views, reports; `signoff/block/` the block gate |
| `views/` | committed LEF, Liberty (typ, slow), Verilog view |
| `reports/` | `datasheet.tsv`, `unmet.tsv`, `kit_compare.tsv` |
| `tests/` | `cases/` (inputs we write: `chain2/`, `block/` the OpenROAD block, `drc_families/` one rule break per family of the kit's DRC deck), `fixtures/` (files from elsewhere, among them the cases handed over to be run, `c-*/`, which `.ci/run` checks are the handed-over ones), `faults/` (the planted faults, below) and `patched.py` (applies one to a copy), `damage.py` (writes damaged copies of a GDS, LEF or Liberty for the gates' tests), the unittest files |

### Planted faults

No command of the product plants a fault: `pitail` refuses an option its command does not take
(`pitail build --fault ...` ends with `unknown option --fault`), `build_cell.py` and
`build_chain.py` a `-rd` name they do not take (`unknown key fault`), and `run_block.py` and
`run_bench.py` an unknown option; nothing is written then. The bench reads a cell's polarity from
its `datasheet.toml` only. A fault the gates must catch is a deliberate test bug kept as a patch,
`tests/faults/<name>.patch`, a unified diff against the committed source whose first lines say
that it is one, what it breaks and which gate (in which test) catches it; each change it makes
carries the comment `DELIBERATE TEST BUG`. `tests/patched.py` holds the one list of them and
applies a patch to a copy of the tracked files in `build/tests/faults/<name>/src` (`git apply`),
where the engine is compiled (the main tree's `engine/target` copied in, so only the crate is
rebuilt) and the cells built; the tests put the result through the same gates as the product's own
build. An unpatched copy made the same way is the control: its cml_buf_x1 is byte for byte the one
`make` builds, and passes. `tests/test_fault_patches.py` checks, without the kit, that every patch still
applies to the current source:

| patch | what it breaks | caught by |
|---|---|---|
| `cut-tail` | the engine leaves the tail's drain net unrouted | `lvs` |
| `bias-off-track` | the bias rail one Metal3 track up | `template` |
| `cross-outputs` | the output pins' names exchanged (an inverting cell) | `lvs`, `bench/function` |
| `chain-swap` | a chain's stage 2 inputs crossed | `lvs` |
| `old-rails` | VDD on the top edge (template v1) | `abutkit` |
| `no-vdd`, `no-obs` | the LEF writer drops PIN VDD, or OBS | the block's `power`/`lvs`, `crossing` |
| `bias-jog` | cml_buf_x2's bias rail ends one track down | the block's `lvs` |
| `no-rails`, `no-abut` | the block's config.mk without `PRE_PDN_TCL` and `POST_PDN_TCL`, or the abut hooks | the block's `power`, `route` |
| `gaps-to-pdngen` | `pdn_pre.tcl` keeps no gap between two blocks' rails from pdngen | pdngen at the floorplan (PDN-0179) |
| `other-polarity`, `unknown-polarity` | cml_buf_x1's datasheet states "inverting", or a word no bench knows | `bench/function`, the bench's error |
| `no-feol` | the drc gate hands the kit's `run_drc.py` `--no_feol`: its front-end rule tables are dropped | `drc`: its check that every rule table ran (and the front-end plants of `tests/fixtures/c-drc-feol/` are then not named) |

## Using the PCell

Install: put this repository's `pcell/` folder on `KLAYOUT_PATH` after the kit's klayout folder,
and build the engine once (`make engine`, or `cargo build --release --locked` in `engine/`):

    export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:/path/to/pitail/pcell
    klayout -e

KLayout then runs `pcell/pymacros/pitail.lym` at start-up, which registers the library `Pitail`
for the technology `sg13g2`: in a layout of that technology its library browser lists the PCells
`cml_buf_x1` (one per `cells/*/recipe.toml`) and the primitives `diff_pair`, `load_pair`,
`tail`, `tap_strip`. Each parameter's range shows beside it (`pair_w: ... (1.2u..32u;
pair_w/pair_ng in 0.6u..2.2u)`: a MOS's width over its fingers has its own range, shown beside
both).

`-e` opens KLayout in editor mode. Plain `klayout` opens in viewer mode, where a placed PCell's
parameters cannot be changed ("Function permitted on editable layouts only"); to make editor mode
the default, tick "Edit mode" on the "Application" tab of File > Setup.

A placed Pitail cell shows as an empty box at first: KLayout draws the cell you look at and only
a box for each cell placed in it, and a Pitail cell's wiring and devices lie one and two levels
down. Display > Full
Hierarchy (the `*` key) shows every level; to have that for every cell you open, tick "Select all
hierarchy levels" on the "Navigation" > "New Cell" page of File > Setup.

Build a cell's GDS and LEF from the command line (`cell` any recipe cell or primitive; add
`-rd params=my.toml`, a TOML of string overrides, for other than the defaults):

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r pcell/build_cell.py -rd cell=cml_buf_x1 -rd out=build/cells/cml_buf_x1

It writes `<cell>.gds` (no timestamps: the same parameters give the same bytes), `<cell>.lef`,
`<cell>.cell.json` and `kit_abstracts.json` into `out`, or, on a refused parameter, nothing at all
and exit 1 with the reason; so does a `-rd` name other than `cell`, `out` and `params` (`unknown
key ...`). The kit's library loader writes fixed-name files into the temp folder
(`<module>_pre.py`, and Python's byte code beside them) and deletes them, so KLayout processes
sharing one can break each other's kit (reported as "the kit's device library SG13_dev failed to
load"; no kit on `KLAYOUT_PATH` is reported as `nokit`). With no `TMPDIR` of your own (or the
system's `/tmp`), each KLayout takes a folder of its own under `/tmp`, removed at exit: with
`pcell/` on `KLAYOUT_PATH` before the kit's loader runs (`pcell/pymacros/pitail_tmp.lym`), and
`build_cell.py` in any case, which loads the kit again there when its load at start met another
process's files. Builds started together then do not collide.

Or, in KLayout Python (with `pcell/` on `KLAYOUT_PATH`, or after `import pitail_lib;
pitail_lib.register()` with `pcell/` on `sys.path`), in a layout whose `technology_name` is `sg13g2`:

    cell = layout.create_cell("cml_buf_x1", "Pitail", {"pair_w": "4u", "load_l": "5.32u"})

Parameters are strings with their unit (`"4u"`, `"130n"`, `"2"`: `u` for micrometres, `n` for
nanometres); `cml_buf_x1` takes `pair_w pair_l pair_ng tail_w tail_l tail_ng load_w load_l`, a
primitive its sizes and its nets (`pitail params --spec spec/pitail.toml --prim diff_pair` lists
them, with each range, `even` and the finger-width range). A value is taken as written: one padded
with spaces or holding a line break is refused saying so, not trimmed, and another unit (`"4um"`,
`"4U"`) is refused naming the two a length takes. A bad parameter (out of range, off the 5 nm grid,
a finger off the grid, no unit, not a string) gives an error that names it and an empty cell (a
value echoed in an error is cut to its first 24 characters and its length); a kit device that
fails or is clamped inside the kit code is caught the same way.
Each kit device is measured once per KLayout session, so changing a parameter redraws at once
(`make speed` writes the figures to `reports/speed.tsv`).
