# signoff/block/ — the block gate

OpenROAD-flow-scripts (`$FLOW_HOME`, platform `ihp-sg13g2`) builds `tests/cases/block` — a tapered
chain `cml_buf_x1 -> cml_buf_x2 -> cml_buf_x4 -> cml_buf_x4` (LEF blocks placed as macros: the
first three one run of abutting blocks, R0 and MY, kept alone; the last between kit cells) beside
a 4-bit counter of kit flops, `vbias` from a top pin — into `build/block/main`, and the result is
signed off. `make block` / `make test-block` (`signoff/block.mk`). The masters are one list,
`CML_MASTERS` in `tests/cases/block/masters.mk`; config.mk, the Tcl hooks, block.mk, run_block.py
and the tests derive theirs from it (views: one file per master, in that order).

The gate uses every cell of the library: each cell of make's `CELLS` that the example does not use
(a cell just added, say) becomes a stage of its own at the start of the example's chain
(`run_block.py --cells`): the ports `inp`/`inn` drive the first, the last drives the instance the
ports drove (so each sees a CML driver and a CML input as its load, inside its tables); the block's Verilog with those stages is written into `WORK/design/block.v` and given to
the flow (`VERILOG_FILES`, `CML_MASTERS` with them), each placed alone on a free VSS row line above
the example's blocks (y 56.70, 71.82, 86.94), 4 sites apart. Only a cell with a buffer's pins
(`inp inn outp outn vbias`) can be such a stage; another one stops the gate with a word to add it
to the example by hand.

| file | what |
|---|---|
| `run_block.py` | the driver: ORFS `make finish` into `--work`, then the gates below in order; `--cells` the library's cells (the extra stages above); `--lef/--gds/--lib/--cdl/--spice` one file per master; `--place` replaces the placement list; `--synth-netlist` reuses a netlist (ORFS `SYNTH_NETLIST_FILES`); any other option is refused, nothing written |
| `placed.py` | (openroad -python) every CML instance a BLOCK, LOCKED, on the site grid and a VSS row line, R0/MY; no other cell within the keep-out beside the blocks kept alone |
| `sta_power.py` | OpenSTA (`sta`) on the final netlist with the kit's typ Liberty and ours: `report_power -instances <CML cells> -format json` against each master's Liberty static power |
| `crossing.py` | (openroad -python) no foreign net's wire/via on Metal1/Via1/Metal2/Via2/Metal3 over a CML cell's box; no supply via or Metal2/3 supply shape there either |
| `timing.py`, `sta.tcl`, `spef.py` | the CML chain timed by OpenSTA (openroad, default delay calculator `dmp_ceff_elmore`, the flow's SDC and SPEF) against one ngspice run of the same routed path: the cells' extracted netlists joined by the SPEF's nets (R, ground C, coupling C between the chain's nets), the SDC's driving cell and load; per stage the delay (from the later of its two input edges) and the transitions at its output and load pins; first, every route's Elmore delay from the SPEF (`routes.tsv`), bounded into a CML input; `--reference` reuses a run's ngspice result |
| `nobuf.py` | (openroad -python) every net on a CML signal pin joins only CML pins and ports, and is dont-touch |
| `write_cdl.tcl` | `write_cdl -include_fillers -masters {kit stdcell CDL, our hand CDLs}` from the final ODB |

Gates (each prints `PASS <gate>: …` / `FAIL <gate>: …`; the first FAIL stops the run; the
last line is `PASS block: …` / `FAIL block: <gate> …`; `WORK/summary.json` holds verdicts, times
and the input files' hashes; without the kit, ORFS or openroad: `nokit`, exit 1). Each script
ends with exactly one verdict line naming itself, its last line, also on an input it cannot read
(`signoff/gatelib.py`'s gate_main; signoff/README.md): `placed.py`, `nobuf.py`, `crossing.py`
name a database missing, empty or not an OpenDB database (a file cut short: `ORD-0054`);
`sta_power.py` and `timing.py` read every input before OpenSTA runs (netlist, SDC, the kit
Liberty, ours with its levels, and for timing the flow's `6_final.odb`, a SPEF whose every
`*D_NET` is closed by `*END`, the extracted netlists to their `.ENDS`, the reference JSON); in
`run_block.py` a step that raises fails that step by name, then `FAIL block: <step>`:

| gate | fails on |
|---|---|
| flow | a view missing, empty or cut short (each LEF through the LEF reader, each Liberty through views_lib.read_lib, each CDL and extracted netlist to its `.ENDS`, each GDS through KLayout), named, before ORFS runs; a cell name defined in two of the GDS files (kit stdcells, our cells: the flow's KLayout merge makes one cell of each name, silently); ORFS `make finish` not ending |
| place | the placement script stopping the floorplan (a block off the site grid, on a VDD row line, of another orientation or class); fewer than 4 blocks placed; `placed.py`'s findings |
| route | `DRT-0419` or `DRT-0073` in any log; detailed route ending with violations or stopping (`DRT-0206`); the abut hooks not both run, or joining back a count other than they left |
| power | the floorplan's check (`pdn_post.tcl`: the followpins joined across the blocks' rails, then `check_power_grid` on VDD and VSS, before any kit cell or filler) missing or failing, or a master without a Metal1 VDD/VSS pin; the flow's final `analyze_power_grid`: `PSM-0039`/`PSM-0069`, or no `PSM-0040` for VDD and VSS |
| sta_power | a master's Liberty without static power (`cell_leakage_power` / `leakage_power`, in its `leakage_power_unit`) or with groups that disagree with it (unconditional ones must sum to `cell_leakage_power`, the per-state `when` ones average to it, as bench/liberty.py writes them); a CML instance whose `report_power` total differs from its master's Liberty static power by more than 1e-6 relative (OpenSTA's 32-bit floats); a master without an instance |
| timing | a non-finite figure (`INF`, `-INF`, `NaN`) in any of the flow's logs or reports; `timing.py`: a route into a CML input (a net of the chain, from its driver to that pin) whose Elmore delay from the SPEF (the pin's Liberty capacitance at its node, all capacitance to ground) is past 5.75 ps (spec `block_timing_elmore_ps`), named with its net, value and the limit, whatever the figures say: past it OpenSTA's default calculator does not follow the CML input's slower edge (README, "Where the agreement ends"); a net whose pin the SPEF's resistors do not join to its driver; a CML stage's delay or transition from OpenSTA off ngspice on the routed path by more than 10 % or 3 ps, whichever is larger (spec `block_timing_rel`, `block_timing_abs_ps`), or not finite and positive |
| nobuf | a non-CML cell (resizer buffer) on a CML net or vbias; a CML net not dont-touch |
| crossing | any shape found by `crossing.py` |
| drc | `signoff/drc.py` on `6_final.gds` (kit `run_drc.py --no_density`, 0 errors) |
| lvs | `signoff/lvs.py` on `6_final.gds` against kit stdcell CDL + our CDLs + the block CDL |

Must-fail cases (`tests/test_block.py`). The planted faults are patches (`tests/faults/`) applied
to a copy of the source in `build/tests/faults/<name>/src`, where the engine is compiled and the
masters built when the patch changes the engine, and the copy's driver runs the flow with the
copy's design folder: LEFs without OBS (`no-obs.patch`, the LEF writer) → `crossing` (foreign nets
routed over the cells on Metal2/Metal3); LEFs without PIN VDD (`no-vdd.patch`) → `power`
(`pdn_post.tcl` finds no VDD pin to join and stops the floorplan); cml_buf_x2's Liberty without its static power → `sta_power`
(report_power gives u_buf1 0 W; sta_power.py alone on the main run's netlist, 0.3 s); two
masters' GDS sharing a subcell name → `flow`, before ORFS runs; u_buf1 half a site off the grid,
u_buf0 with its lower edge on a VDD row line → `place` (the script names that block); no
`POST_PDN_TCL` (`no-rails.patch`, config.mk) → `power` (the final check names the VDD of u_buf2,
u_buf1, u_buf0, the run with nothing beside it; u_buf3 is fed through the fillers beside it);
cml_buf_x2's bias rail ends one track down (`bias-jog.patch`, the engine) → `lvs` (u_buf1's
`vbias` no longer meets its neighbours', and the run takes vbias by abutment); no abut hooks
(`no-abut.patch`, config.mk) → `route` (`DRT-0206` on vbias in the run of three); the driver
refuses `--damage`, `--no-rails`, `--no-abut`. Against the main
run's ngspice result, OpenSTA only: the views with thresholds as percentages of VDD (tests/cases/
liberty_vdd_form) → `timing` (the delay calculator diverges); one Liberty table of cml_buf_x2
scaled by 1.2 → `timing` (that stage alone off); the longest chain net's capacitance doubled in
the SPEF → `timing` (the stage driving it off); net n3's (u_buf2 → u_buf3) resistances doubled in the
SPEF → `timing` (its Elmore delay past the bound, named); n3's resistor into u_buf3 removed → `timing`
(the net cut, named); every route's Elmore delay of the main run against ngspice (the area above its
step response, within 1 %). A placement with a route past the bound (u_buf2 five sites left of u_buf1,
u_buf0 seven sites right of it: the route u_buf2 → u_buf3 176 ohm, 6.96 ps in the runs that set the
bound) → `timing`, naming that net; one inside it (u_buf0 52 sites right of u_buf1, longest route
5.49 ps) passes every gate up to timing.
Blocks a few sites apart in one row (`tests/test_block_gap.py`, case c-block-gap; the flow up to
floorplan, one synthesis, then about 10 s a placement): every row of the case's placement list
and one site and two sites apart on either side of a run, R0 and MY, x2 | x1, x4 | x2, x4 | x4, on
the one row line two blocks a row apart share, one site from either core edge, and 163 and 164
sites apart in a core 400 sites wide, each ends its floorplan with `check_power_grid` passed; a
planted copy of `pdn_pre.tcl` that keeps nothing from pdngen passes one site and stops two sites
in pdngen (`PDN-0179`).
Without a flow: the place gate's two checks one step past each limit, one block at a time (5 nm
off the site grid or a row line either way, a VDD row line, MX, not LOCKED, a kit cell at the
keep-out's edge and 5 nm inside it), on the main run's databases; the power and route gates'
verdicts on written logs, each term failing alone; the timing comparison one step past its limit
either way for each figure, in the relative and the absolute regime; the SPEF reader; the route
bound on a hand SPEF (tests/cases/spef/route_bound_spef.txt: Elmore delays by hand, one route 0.02 ps
inside the spec's bound and one 0.02 ps past it, output-port routes past it and not bounded), a net
cut, without a driver, or with a resistance of 0, below 0 or not a number.
Small tests take the Liberty reading (sum, per-state mean) and the comparison one step past
1e-6 either way. With per-state groups 1 % apart (stand-in), OpenSTA's report still equals
`cell_leakage_power` within 2e-8 on every instance: the two states weigh the same here.

Measured here (8 cores shared with other jobs, NUM_CORES=4), the three-master block: flow 71 s
(synthesis to final report), place/nobuf/crossing 1 s each, sta_power 0.2 s, drc 80 s (2
threads), lvs 12 s; whole gate 167 s. The must-fail runs start from the synthesized netlist: the
placement cases stop after 13 s, no-rails 66 s, bias-jog 93 s (with its LVS). The two route-bound
placements (NUM_CORES=2, gates flow to timing, on a machine loaded by other jobs): past the bound
136 s (flow 94 s, timing 39 s with its ngspice run), inside it 155 s (flow 103 s, timing 49 s); the
SPEF cases against the main run's reference about 1 s each.

## For a user's flow (what tests/cases/block ships)
The README's "In your own OpenROAD block" is the recipe; the folder holds, and config.mk names:
- `macro_place.tcl` (`MACRO_PLACEMENT_TCL`, with `MACRO_PLACE_HALO = 0 0`): the blocks on the site
  grid and VSS row lines, R0 or MY, `place_macro -exact`; `pitail_keepout`: placement blockages
  beside the blocks that must have no kit cell beside them.
- `tapcell.tcl` (`TAPCELL_TCL`): rows cut at the blocks' edges, no halo.
- `pdn_pre.tcl` (`PRE_PDN_TCL`, procs in `pdn_rails.tcl`): every gap under 78.68 um between two
  blocks' rails on a row line kept from pdngen by a Metal1 obstruction for its run (pdngen would
  draw an unfed piece of followpin there and stop with `PDN-0179`).
- `pdn_post.tcl` (`POST_PDN_TCL`): those obstructions removed, the platform's followpins joined
  across the blocks' Metal1 rails and those gaps (pdngen stops them 0.44 um short of a block),
  then `check_power_grid` on VDD and VSS.
- `abut_split.tcl` / `abut_join.tcl` (`PRE_GLOBAL_ROUTE_TCL` / `POST_DETAIL_ROUTE_TCL`, procs in
  `abut_nets.tcl`): vbias routed to the first block of each run of abutting blocks only, the
  others back on the net after detailed route.
- `make_tracks.tcl`: the tech LEF's tracks.
- `masters.mk`: `CML_MASTERS`; config.mk derives `CML_LEF`/`CML_GDS`/`CML_LIB` from it and exports
  it for the hooks.
- The cells' GDS must not share subcell names with each other or the kit's: ORFS's merge
  (6_1_merge) makes one cell of each name without a word (three masters' `nmos`/`rppd` PCell variants
  gave 817 DRC errors in the merged GDS); run_block.py checks it first.
- `keep_nets.tcl`: keep the resizer off the CML nets and vbias — `set_dont_touch` on every net on a
  CML signal pin, in a `PRE_FLOORPLAN_TCL` hook (before the first resizer step; the flag lives in
  the ODB). `DONT_BUFFER_PORTS=1` alone stops only the port buffers.
