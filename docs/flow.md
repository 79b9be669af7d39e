# ZIDAL flow contract (how blocks plug into the one shared flow)

Everything is driven by `make` at the project root; every flow action is one
script in `flow/`, written once, with the block as argument.  Nothing in
`flow/` names a particular block; nothing in `blocks/<b>/` re-implements a
flow step.

## Environment
- `PDK_ROOT` must be set and `$PDK_ROOT/$PDK` must exist (`PDK` defaults to
  `sky130A`).  `flow/common.tcl` (`zidal::pdk_check`) stops with a message that
  names the kit otherwise.
- Magic: `magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc`.
- xschem: the project `xschemrc` (root) sources the kit's xschemrc and appends
  `blocks/` to `XSCHEM_LIBRARY_PATH`, so a block symbol is referenced as
  `lvlshift/lvlshift.sym`; kit cells as `sky130_fd_pr/nfet_01v8.sym`,
  `sky130_stdcells/mux4_1.sym`.
- ngspice: `.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice <section>`,
  combined/spinit copied as `.spiceinit` (+ `set num_threads=1`) into the run
  folder, `.options klu`; every `tran` line takes its max step from the flow (`@STEP@`,
  sim.tcl refuses a deck that does not); the kit line is replaced at run time by the section
  trimmed to the devices the deck uses (flow/trimlib.tcl, written into the run folder).  Each run
  records in `run.info` the R/C/M/X counts and checksum of the netlist it included, and the
  checker fails a run whose netlist is not its view's (the extraction's or the schematic's record).

## Block folder `blocks/<b>/`
| file | what |
|---|---|
| `<b>.sch`, `<b>.sym` | xschem schematic + symbol; the symbol's pin order is the canonical pin order |
| `layout.tcl` | Magic Tcl, sourced by `flow/layout.tcl` inside Magic with the new cell `<b>` already loaded and edit-able; it paints/instances everything, puts labels+ports on every pin; never saves/writes itself. The shared helpers of `flow/maglib.tcl` (`ml::*`: rectangles, via stacks, pins, hd rows, tap cells, rail straps; each documented in its header) are loaded first |
| `bench/<bench>.spice` | bench deck template: header `* PINS:` (the order it instances the DUT in; mapped by name onto either netlist), `* CORNERS: short\|<names>`, `* MC: 1`, `* DEFER: <why>` (a bench of hours: run only with `make FULL=1` or `make long`; its rows stay in the unmet list); placeholders `@KIT@ @MODEL@ @TEMP@ @VDD@ @VDDH@ @DUT@ @SC@ @STEP@ @FREQS@ @VDDHS@ @FPOWER@ @TRIN@ @CLOAD@ @RSRC@ @NMC@ @SEED@`, and `@<NAME>@` for any other row of spec/conditions.tsv (`a:b` expands to the integers a..b), filled by flow/sim.tcl from spec/corners.tsv and spec/conditions.tsv; writes `meas.txt` (key TAB value) and/or wrdata tables |
| `bench/<bench>.measure.tcl` | optional measure step (flow/measure.tcl sources it with `m` = meas.txt and the `wave::` procs; it calls `result key value`) |
| `uses` | the blocks whose layouts this one instances (Magic's search path is exactly these) |
| other `*.sch/*.sym` | sub-cells of the block (e.g. `dcdl_tap`) |

Layout parameters: a layout script reads optional Tcl variables with defaults
(`if {![info exists ::P(hv_gap)]} {set ::P(hv_gap) 2.5}`); fault copies and
just-past cases override them through `::P`.  Fault sites that need a
geometric edit are published by the layout as cell properties
(`property fault_tap_open "x1 y1 x2 y2 layer"`, in microns).

## Build folder `build/<b>/` (ignored by git)
| path | written by |
|---|---|
| `netlist/<b>.spice` | `flow/netlist.tcl` — xschem, `lvs_netlist 1`, top as .subckt |
| `layout/<b>.mag`, `layout/<b>.gds` | `flow/layout.tcl` |
| `drc/magic.rpt`, `drc/klayout.lyrdb`, `drc/result.tsv` | `flow/drc.tcl` |
| `guardring/result.tsv` | `flow/guardring.tcl` (KLayout Python inside) |
| `lvs/…`, `lvs/result.tsv` | `flow/lvs.tcl` (netgen, then the supply check `flow/supplies.py`: each supply pin one piece of metal, not joined through substrate or well) |
| `pex/<b>.<rc>.spice`, `pex/<rc>/result.tsv` | `flow/pex.tcl` (one per RC corner used by spec/corners.tsv; R from extresist, C from the plain extraction) |
| `runs/<bench>/<corner>/<view>/` | `flow/sim.tcl` (one folder per ngspice run: deck, dut wrapper, .spiceinit, run.info, result.tsv) |
| `build/summary.txt`, `build/flow.mk` | the generated spec table; the generated make rules (flow/plan.tcl) |
| `build/budget.txt` | `flow/budget.tcl` — the milestone-1 budget: model figures from the results, each binding row's parts and their sum |
| `build/<b>/datasheet.md`, `build/<b>/*.png` (+ `.gp`, `.dat`) | `flow/datasheet.tcl` — the block's generated datasheet page and its plots (gnuplot, `flow/plot.tcl`) |
| `build/skipped.tsv` | `flow/plan.tcl` with `NMC=0`: the Monte Carlo benches skipped on purpose |

Every script: `tclsh flow/<step>.tcl <blockdir> <builddir> ?key=value ...?`,
prints `OK <step> <block> ...` or `FAIL <step> <block>: why`, exits 1 on FAIL,
and never trusts a tool's exit code alone (counts come from the reports).

## Sources of truth
- `spec/spec.tsv` – the one specification table (limits, brief figure, kind, bench).
- `spec/corners.tsv` – the one corner list (model section, temperature, VDD,
  VDDH, extraction RC style, short/long set).
- `spec/unmet.tsv` – the one unmet list.
- `spec/conditions.tsv` – bench conditions (VDDH points, frequencies, edges, load, source
  resistance) and the brief's ranges a bench refuses to leave.
- `spec/xcheck.tsv` – which independent deck re-measures which figure, how tightly.
- `spec/deliverables.tsv` – every cell, bench, fault, hand-over view and next-release item of the
  brief, with the test that tells it is built; `spec/unmet.tsv` must list exactly the unbuilt ones.
- `spec/budget.tsv` – each binding row's parts: the block rows that hold them and the equation
  that turns their limits into the row's unit (docs/hand-analysis.md).

## Steps of `make` (flow/plan.tcl writes them as make rules, run with -k -j)
netlist -> layout -> drc, guardring, lvs, pex (per RC) -> sim (per bench, corner, view)
-> measure (inside sim) -> flow/mcreport.tcl, flow/xcheck.tcl, flow/check.tcl (limits, the unmet
list), flow/budget.tcl (the budget), flow/datasheet.tcl (per-block pages).
