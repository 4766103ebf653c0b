# signoff/ — the sign-off gates

Each gate is a small script that takes what it checks as arguments, so a damaged copy (a test
input written by `tests/damage.py`) goes through the same command as the good cell. Each ends with exactly one line naming itself, `PASS <gate>: …`
(exit 0) or `FAIL <gate>: …` (exit 1), and that line is its last: every gate's main goes through
`gatelib.gate_main`, which turns whatever the check raises into `FAIL <gate>: <what could not be
read or done>` — an input missing, empty, cut short or unreadable (named with its path), a bad or
missing argument (not argparse's exit 2), an exit from inside, a time-out, a crash (its type,
message and the line of our code it came from; the traceback goes to stderr before the verdict).
Lines a gate prints before its verdict (findings, one per line; paths) are no verdict lines.
Without the kit (`PDK_ROOT` unset) each gate that needs it prints `nokit` and fails.
Make targets: `signoff/signoff.mk` (`make -f signoff/signoff.mk drc GDS=… TOP=… OUT=…`).

Inputs are read before anything runs, each by the project's own reader, and a bad one fails the
gate naming the file: a GDS that KLayout cannot read (a file cut short: "Unexpected end-of-file"),
a LEF with a MACRO without its `END`, without its closing `END LIBRARY`, or a figure that is no
number, a CDL whose `.SUBCKT` has no `.ENDS`, a Liberty that ends inside a group (the message
names the group), that writes a figure `nan` or `inf`, that lacks the cell, or whose levels do not
rise from VL to VH (`input_voltage` / `output_voltage`: vil < vih, vol < voh, vimin <= vil,
vih <= vimax, vimin < vimax, the same for vo*; OpenSTA accepts vil above vih without a word), an
ODB openroad cannot read, a SPEF with a `*D_NET` not closed by `*END`. `tests/test_garbled_inputs.py`
runs every gate script of signoff/ and signoff/block/ with its input removed and with it garbled
(each must end `FAIL <gate>:`, exit 1, no traceback), and the shared case
`tests/fixtures/c-garbled-inputs/` as its `expected.tsv` says (12–16 s here).

| gate | script | what it runs | fails on |
|---|---|---|---|
| template | `template.py --gds G --top T [--lef L]` | spec `template` (v2) against the GDS and LEF: outline (2 rows, even sites), rails on the kit's row lines (VSS, VDD, VSS), tie strips and contacts on the VSS lines, bias rail and pin stripes on the tech LEF's tracks (pitch and offset read from the tech LEF), no NWell, left/right keep-outs from the kit's reach plus rules, front-end keep-outs from the VSS edge lines, LEF SIZE/CLASS/SITE/pins/OBS and Metal3 pin windows | any of those, one grid step past (each printed as `  template/<check>: …`, all named in the one `FAIL template:` line); a GDS or LEF missing, empty or cut short |
| drc | `drc.py --gds G --top T --out DIR` | kit `run_drc.py --no_density --mp=1 --density_thr=1` (all tables + `sg13g2_maximal`); then, from the run's own output, that every rule table of the kit's deck ran: the tables are listed at run time from the kit's deck folder (each `rule_decks/<group>/*.drc` the main deck `ihp-sg13g2.drc` includes: front end, back end, pin, off-grid, angle, forbidden layers; 37 in this kit), and for each the main deck's log holds the line the table logs when it starts and the lyrdb at least one category of its rules; the main deck logged its switches at the values that check everything (FEOL, BEOL, OFFGRID, ANGLE, PIN, FORBIDDEN, RECOMMENDED, CONNECTIVITY_RULES enabled, PreCheck DRC not) and its closing line; `sg13g2_maximal` its closing line, and each of its rules is a category of the lyrdb; `run_drc.py` was given no option that drops rules (`--no_*` but `--no_density`, `--disable_extra_rules`, `--precheck_drc`, `--table`, `--*_only`). The density and antenna decks are not run (a cell is not filled; the kit runs antenna only when asked) | items in the lyrdb > `limits.drc_errors`; a deck that did not run; a rule table that did not run, or one the gate cannot check (no start line, no rule name, not included by the main deck), a switch the main deck logs that the gate does not know, a deck beside the tables it does not know (each named: `FAIL drc: tool error: N rule table(s) of the kit's deck did not run: gatpoly (feol/5_8_gatpoly.drc), ...`); a GDS missing or unreadable |
| lvs | `lvs.py --gds G --cdl C --top T --out DIR [--interface V \| --ports "..."]` | kit `run_lvs.py --run_mode=deep` | no `Congratulations! Netlists match.` in the log; a CDL port that is not a same-named layout pin cross-referenced to the same-named schematic net; the `.SUBCKT T` line's ports not the interface's, in its order (the kit's deck pairs pins by name only): `module T` of the cell's Verilog model `cells/T/T.v`, or of V, or the names given (a primitive's, an assembly's); a top with no interface declared; a CDL missing, without `.SUBCKT T` or cut before its `.ENDS` |
| pex | `pex.py --gds G --top T --out DIR [--mode RC\|CC]` | `kpex extract --2.5D` from `build/venv-kpex` (`.ci/install_kpex.sh`) | no extracted netlist / no `.SUBCKT T` / no parasitics |
| abut | `abut.py --gds G --top T --out G2 --top2 T2 [--width W] [--flip]` | 3 rows × N (≥ 3) copies, rows above/below mirrored about the shared rails, pitch from prBoundary (189/4, as the kit cells); with several `--gds`/`--top` (the drives, `make` does x1 x2 x4 with `--flip`): every ordered pair side by side in each row, the rows above/below rotated | the drc gate on (G2, T2), its check that every rule table ran included |
| xor | `xor_kit.py --gds G --top T` | XOR of Activ, GatPoly, Metal1 against each kit standard cell: at the origin, and lower-left aligned (all layers / each layer; R0, MX, MY, R180) | any kit cell equal on all three; a kit cell name inside our layout |
| abutkit | `abut_kit.py --gds G --top T --cdl C --out DIR [--shift DX]` | T (R0) and T mirrored (MY) spanning kit rows 0 (R0) and 1 (MX) between kit cells from the kit's own GDS (fill_1, decaps, inv_1, nand2_1; slgcp_1, the furthest-reaching, abutting each edge in both rows), kit rows below (MX) and above (R0) across the width, all on the 0.48 site grid; Metal2 straps join the supply rails; every signal pin labelled at the top; the gate writes the top CDL (kit CDL subckts + C) | kit DRC items > `limits.drc_errors`, or a kit run that did not check every rule table (the drc gate's check); LVS mismatch or a port not matched by name; a cell's VDD/VSS pin on another supply's net (short) or on an unnamed one (open); outline not 2 rows / not whole sites |
| lefcheck | `lef_check.py --lef L --gds G --top T [--out DIR]` | OpenROAD reads the kit tech LEF and the kit's SITE definitions, then L; pins checked against the GDS both ways; OBS | any LEFPARS/ODB error or warning, a macro missing after read, a PIN shape not within one GDS shape of its layer carrying the pin's label, a labelled GDS pin (top-level text on 8/25, 10/25, 30/25, 50/25, 67/25, 126/25, 134/25 lying on its metal) that is no LEF pin or has no PORT shape on its labelled shape, no OBS on a metal layer the GDS draws, SIZE ≠ prBoundary; a LEF missing, empty or cut short |
| block | `block/run_block.py [--work DIR] [--lef L.. --gds G.. ...] [--place P]` (`make block`) | OpenROAD-flow-scripts block of `tests/cases/block` (see `block/README.md`): the three drives in a tapered chain x1 → x2 → x4 → x4 | two masters' GDS sharing a sub-cell name; the flow not ending; route violations, DRT-0419/0073; the flow's power check; a resizer cell on a CML net; a foreign net over a cell on Metal1-3; merged-GDS kit DRC (the drc gate, its check that every rule table ran included) or LVS; OpenSTA `report_power` not giving each CML instance its Liberty static power (`sta_power`); before ORFS runs, a view missing or cut short (each LEF, Liberty, CDL, extracted netlist read by its reader, each GDS by KLayout), named in `FAIL flow:`; a step that raises fails that step (`FAIL <step>: …`, then `FAIL block: <step>`) |
| reports | `reports_check.py --datasheet D --fresh D2` / `--unmet U --fresh-unmet U2` | the committed datasheet against the one the benches give now; the committed unmet list against the one `deliverables.py` writes after every cell's gates and the datasheet | a figure more than `limits.views_rel` from the benches; in either datasheet a figure (every column after cell, corner) that is not a finite number (`nan`, `inf`, empty, `missing`, text), no figure row at all, a row with fewer or more cells than the column line (cut short), a (cell, corner) twice; the two datasheets' column lines or (cell, corner) rows differing; in either unmet list no `#` column line first, a row not of five cells, a figure row (corner not `-`) whose measured value or stated limit (`>= a`, `<= b`, `[a, b]`) is not finite numbers; the unmet lists not holding the same (item, corner, figure) rows; a file missing or empty. Each problem on a line of its own, all named in the one `FAIL reports:` line |
| readme | `readme_template.py --check [--readme R] [--datasheet D]` | the README's generated blocks (template, bench conditions, cells, datasheet) against the spec, the folders under cells/ and D | a block not what the generator writes; R or D missing, empty or cut short (a block's markers missing, D without a column line and figure rows) |
| views_sdc | `views_sdc.py --check [--sdc S]` | the SDC's period, input transition, load and derates against spec `[sta]` | a figure not the spec's, not a finite number, or not given by exactly one command; S missing or empty |
| views_sta | `views_sta.py --lib L --cell C --out DIR [--sdc S] [--view V]` | OpenSTA (`sta`) reads L: arcs, senses, delays and slews at the SDC point against the file's tables, `report_power` against its leakage | the Liberty checks above (L missing, empty, cut short, no cell C, a figure nan or inf, levels that do not rise from VL to VH, each named); S or V missing; a Warning/Error from `sta`; arcs, senses, delays or power not the file's |
| views_verilog | `views_verilog.py --cell C --check [--lib L] [--view V]` | the Verilog view's delays against L's tables at the `[sta]` point; its function in Icarus | L as for views_sta; V missing or empty; a delay parameter missing, off or not finite; a wrong output |
| views_regen | `views_regen.py --lib L (--regenerated R \| --cell C --corner K --out DIR)` | L against the view regenerated from its netlist (or against R) within the view tolerance | L or R as for views_sta (named as the committed / regenerated view); the netlist missing; a figure off |
| views_resim, views_indep | `views_resim.py` / `views_indep.py --lib L --cell C --corner K --out DIR [--netlist N]` | one arc re-simulated at one table point / every entry against independent ngspice decks | L as for views_sta (checked before any simulation); no netlist given or named in L's header, or N missing; a figure off |
| views_bits | `views_bits.py --cell C --rate R\|max --bits-dir B --out DIR [--view V]` | the Verilog view in Icarus against the bench's analog bits and the source at the stated polarity | B's bits file missing, empty or not one 0/1 a line, its `results.json` unreadable (rate `max`), V missing or without its delays; a bit count or a bit that differs |
| unmet list | `deliverables.py --figures F --datasheet D --build B --out U [--root R]` (make: `build/reports/unmet.tsv`) | spec `[deliverables]`: each cell (folder, views, datasheet rows at every corner, in the Makefile's `CELLS`, the stamps `B/signoff/<cell>/gates.ok` and `B/views/<cell>/checks.ok`), table (report with a data row, its check) and planted fault (its test method, in a TestCase, naming its gate; read with `ast`, not run); writes U: the figure rows of F, then one row per deliverable not built and a `library` row while the built cells are not within `cell_count` | nothing: a list, not a gate (exit 0, no verdict line); the reports gate compares it. F missing or empty (bench/datasheet.py always writes its column line), or anything it cannot read: `FAIL deliverables: …`, exit 1, nothing written |

The test tool `tests/damage.py --kind spacing|contact|cut|swap|lefpin|lefdrop|lefobs|lefclass|libdelay|libpower|libtable|libthresh`
writes damaged copies (see its docstring); `tests/test_signoff_damage.py` runs each through its
gate. No gate takes a switch that plants a fault: the planted faults are patches applied to a copy
of the source (`tests/faults/`, the README's "Planted faults").

`tests/test_drc_families.py` plants rule breaks into copies of `cml_buf_x1` as `make` builds it
and runs the gates on them: the handed-over front-end case `tests/fixtures/c-drc-feol/` (a
GatPoly box, an Activ box, a Cont: `FAIL drc:` naming Gat.b, Act.b, Cnt.b; the unchanged cell's
`PASS` read from `make`'s own run, its logs and lyrdb held to every table again without a second
deck run); one plant per rule family the kit's deck checks on our cells,
`tests/cases/drc_families/plants.tsv`, each one grid step past the kit's value and in a copy of
its own (front end: Act.a, Gat.a, Cnt.a, pSD.a, Sal.a, EXTB.a, Rppd.b, LU.b; back end: M1.b,
M2.b, M3.b, V1.b, V2.b, Pin.e; the geometry tables: metal1_drw_Offgrid, metal1_drw_Angle45,
forbidden.baspoly), each `FAIL drc:` naming its rule; a GatPoly (Gat.b) and a Metal2 (M2.b)
plant through `abut`, `abutkit` and the block's drc step (a copy of the block's merged GDS with
the plants at one `cml_buf_x1`, through `run_block.py`'s own drc step), each failing and naming
both; the table check on `make`'s run with its inputs removed or garbled (a table's start line,
the closing line, the main log, a switch, a table's rules in the lyrdb, `sg13g2_maximal`'s log,
the command given `--no_beol`, a kit deck folder with a table more, one without a start line, one
not included, an unknown deck), each `FAIL drc:` naming it; and the planted fault `no-feol`. Our
cells draw no NWell, nSD, Metal4, Metal5 or TopMetal: no plant there.

`kit_reach.py` prints (JSON) how far the kit's standard cells draw past their own outline, per
layer and side; `tests/test_abut_kit.py` checks spec `template.kit_reach` against it. Measured
(84 cells): past the left/right edge NWell 0.30, pSD 0.30, Metal1 0.005 (sg13g2_nor3_2's rail);
past the VSS line Activ 0.15, pSD 0.18, Cont 0.08, Metal1 0.22; past the VDD line Activ 0.15,
Cont 0.08, Metal1 0.22, NWell 0.39.

Run times seen here (one core): drc 10 s (17–35 s on a machine shared with other runs), lvs 3–4 s, pex 4–7 s, abut (9 copies) 10–14 s,
xor 1.3 s, lefcheck 0.3 s, abutkit 37–44 s (kit DRC of the 58.6 × 15.1 um assembly ~31 s, LVS
~5.5 s); `test_signoff_damage` 75 s, `test_signoff_gates` 65 s, `test_abut_kit` 95 s (four
abutkit runs, two at a time; the built cell's own run is `make`'s, kept in
build/signoff/<cell>/abutkit.txt, and read, not run again).
`test_drc_families` 7 min 47 s on a machine shared with other runs (25 kit DRC runs two at a
time, 20–44 s each; the block's merged GDS 87–95 s on one thread).
