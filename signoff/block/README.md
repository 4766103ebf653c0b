# signoff/block/ — the block gate

OpenROAD-flow-scripts (`$FLOW_HOME`, platform `ihp-sg13g2`) builds `tests/cases/block` — a tapered
chain `cml_buf_x1 -> cml_buf_x2 -> cml_buf_x4 -> cml_buf_x4` (R0 | MY pairs on even rows) beside a
4-bit counter of kit flops, `vbias` from a top pin — into `build/block/main`, and the result is
signed off. `make block` / `make test-block` (`signoff/block.mk`). The masters are one list,
`CML_MASTERS` in `tests/cases/block/masters.mk`; config.mk, the Tcl hooks, block.mk, run_block.py
and the tests derive theirs from it (views: one file per master, in that order).

| file | what |
|---|---|
| `run_block.py` | the driver: ORFS `make finish` into `--work`, then the gates below in order; `--lef/--gds/--lib/--cdl` one file per master; `--damage no-vdd\|no-obs` builds with every master's LEF damaged; `--synth-netlist` reuses a netlist (ORFS `SYNTH_NETLIST_FILES`) |
| `sta_power.py` | OpenSTA (`sta`) on the final netlist with the kit's typ Liberty and ours: `report_power -instances <CML cells> -format json` against each master's Liberty static power |
| `crossing.py` | (openroad -python) no foreign net's wire/via on Metal1/Via1/Metal2/Via2/Metal3 over a CML cell's box; no supply via or Metal2/3 supply shape there either |
| `nobuf.py` | (openroad -python) every net on a CML signal pin joins only CML pins and ports, and is dont-touch |
| `write_cdl.tcl` | `write_cdl -include_fillers -masters {kit stdcell CDL, our hand CDLs}` from the final ODB |
| `lef_variant.py` | the damaged LEFs: `no-vdd` (PIN VDD removed), `no-obs` (OBS removed) |

Gates (each prints `PASS <gate>: …` / `FAIL <gate>: …`; the first FAIL stops the run; the
last line is `PASS block: …` / `FAIL block: <gate> …`; `WORK/summary.json` holds verdicts, times
and the input files' hashes; without the kit, ORFS or openroad: `nokit`, exit 1):

| gate | fails on |
|---|---|
| flow | a cell name defined in two of the GDS files (kit stdcells, our cells: the flow's KLayout merge makes one cell of each name, silently); ORFS `make finish` not ending; fewer than 4 CML cells placed; the PDN keep-outs not removed |
| route | `DRT-0419` or `DRT-0073` in any log; detailed route ending with violations |
| power | the flow's final `analyze_power_grid`: `PSM-0039`/`PSM-0069`, or no `PSM-0040` for VDD and VSS |
| sta_power | a master's Liberty without static power (`cell_leakage_power` / `leakage_power`, in its `leakage_power_unit`) or with groups that disagree with it (unconditional ones must sum to `cell_leakage_power`, the per-state `when` ones average to it, as bench/liberty.py writes them); a CML instance whose `report_power` total differs from its master's Liberty static power by more than 1e-6 relative (OpenSTA's 32-bit floats); a master without an instance |
| nobuf | a non-CML cell (resizer buffer) on a CML net or vbias; a CML net not dont-touch |
| crossing | any shape found by `crossing.py` |
| drc | `signoff/drc.py` on `6_final.gds` (kit `run_drc.py --no_density`, 0 errors) |
| lvs | `signoff/lvs.py` on `6_final.gds` against kit stdcell CDL + our CDLs + the block CDL |

Must-fail cases (`tests/test_block.py`): LEFs without OBS → `crossing` (foreign nets routed over
the cells on Metal2/Metal3); LEFs without PIN VDD → `lvs` (write_cdl leaves the cells' VDD
unconnected; the power check does not see a cell that has no VDD pin); cml_buf_x2's Liberty
without its static power → `sta_power` (report_power gives u_buf1 0 W; sta_power.py alone on the
main run's netlist, 0.3 s); two masters' GDS sharing a subcell name → `flow`, before ORFS runs.
Small tests take the Liberty reading (sum, per-state mean) and the comparison one step past
1e-6 either way. With per-state groups 1 % apart (stand-in), OpenSTA's report still equals
`cell_leakage_power` within 2e-8 on every instance: the two states weigh the same here.

Measured here (8 cores shared with other jobs, NUM_CORES=4), the three-master block: flow
42–116 s (global + detailed route 6–9 s of it), sta_power 0.2 s, GDS name check 0.1 s,
nobuf/crossing 1 s each, drc 33–52 s (2 threads), lvs 5–8 s; whole gate 83–177 s; `test_block.py`
(gate run + both damaged runs + the sta_power and GDS cases) 161–266 s.

## For a user's flow (what tests/cases/block ships)
- `place.tcl`: CML cells FIXED on even rows (VSS below), site-aligned, R0 or MY.
- `pdn.tcl` + `pdn_post.tcl`: the platform grid, with routing blockages on Metal2..Metal5 over the
  CML cells while pdngen runs (pdngen ignores the OBS of CORE cells and would drop
  Metal1→TopMetal1 via stacks on our rails); removed right after.
- `make_tracks.tcl`: the tech LEF's tracks.
- `masters.mk`: `CML_MASTERS`; config.mk derives `CML_LEF`/`CML_GDS`/`CML_LIB` from it and exports
  it for the hooks below.
- The cells' GDS must not share subcell names with each other or the kit's: ORFS's merge
  (6_1_merge) makes one cell of each name without a word (three masters' `nmos`/`rppd` PCell variants
  gave 817 DRC errors in the merged GDS); run_block.py checks it first.
- `keep_nets.tcl`: keep the resizer off the CML nets and vbias — `set_dont_touch` on every net on a
  CML signal pin, in a `PRE_FLOORPLAN_TCL` hook (before the first resizer step; the flag lives in
  the ODB). `DONT_BUFFER_PORTS=1` alone stops only the port buffers.
