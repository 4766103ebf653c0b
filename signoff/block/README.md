# signoff/block/ — the block gate

OpenROAD-flow-scripts (`$FLOW_HOME`, platform `ihp-sg13g2`) builds `tests/cases/block` — four
`cml_buf_x1` in a chain (R0 | MY pairs on even rows) beside a 4-bit counter of kit flops, `vbias`
from a top pin — into `build/block/main`, and the result is signed off. `make block` /
`make test-block` (`signoff/block.mk`).

| file | what |
|---|---|
| `run_block.py` | the driver: ORFS `make finish` into `--work`, then the gates below in order; `--damage no-vdd\|no-obs` builds with a damaged LEF; `--synth-netlist` reuses a netlist (ORFS `SYNTH_NETLIST_FILES`) |
| `crossing.py` | (openroad -python) no foreign net's wire/via on Metal1/Via1/Metal2/Via2/Metal3 over a CML cell's box; no supply via or Metal2/3 supply shape there either |
| `nobuf.py` | (openroad -python) every net on a CML signal pin joins only CML pins and ports, and is dont-touch |
| `write_cdl.tcl` | `write_cdl -include_fillers -masters {kit stdcell CDL, our hand CDL}` from the final ODB |
| `lef_variant.py` | the damaged LEFs: `no-vdd` (PIN VDD removed), `no-obs` (OBS removed) |

Gates (each prints `PASS <gate>: …` / `FAIL <gate>: …`; the first FAIL stops the run; the
last line is `PASS block: …` / `FAIL block: <gate> …`; `WORK/summary.json` holds verdicts, times
and the input files' hashes; without the kit, ORFS or openroad: `nokit`, exit 1):

| gate | fails on |
|---|---|
| flow | ORFS `make finish` not ending; fewer than 4 CML cells placed; the PDN keep-outs not removed |
| route | `DRT-0419` or `DRT-0073` in any log; detailed route ending with violations |
| power | the flow's final `analyze_power_grid`: `PSM-0039`/`PSM-0069`, or no `PSM-0040` for VDD and VSS |
| nobuf | a non-CML cell (resizer buffer) on a CML net or vbias; a CML net not dont-touch |
| crossing | any shape found by `crossing.py` |
| drc | `signoff/drc.py` on `6_final.gds` (kit `run_drc.py --no_density`, 0 errors) |
| lvs | `signoff/lvs.py` on `6_final.gds` against kit stdcell CDL + our CDL + the block CDL |

Must-fail cases (`tests/test_block.py`): LEF without OBS → `crossing` (foreign nets routed over
the cells on Metal2/Metal3); LEF without PIN VDD → `lvs` (write_cdl leaves the cells' VDD
unconnected; the power check does not see a cell that has no VDD pin).

Measured here (8 cores, NUM_CORES=4): flow 45–57 s, nobuf/crossing 1 s each, drc 50–61 s
(2 threads), lvs 8–9 s; whole gate 104–129 s; `test_block.py` (gate run + both damaged runs)
260 s.

## For a user's flow (what tests/cases/block ships)
- `place.tcl`: CML cells FIXED on even rows (VSS below), site-aligned, R0 or MY.
- `pdn.tcl` + `pdn_post.tcl`: the platform grid, with routing blockages on Metal2..Metal5 over the
  CML cells while pdngen runs (pdngen ignores the OBS of CORE cells and would drop
  Metal1→TopMetal1 via stacks on our rails); removed right after.
- `make_tracks.tcl`: the tech LEF's tracks.
- `keep_nets.tcl`: keep the resizer off the CML nets and vbias — `set_dont_touch` on every net on a
  CML signal pin, in a `PRE_FLOORPLAN_TCL` hook (before the first resizer step; the flag lives in
  the ODB). `DONT_BUFFER_PORTS=1` alone stops only the port buffers.
