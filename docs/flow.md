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
| `bench/<bench>.spice` | bench deck template: header `* PINS:` (the order it instances the DUT in; mapped by name onto either netlist), `* CORNERS: short\|<names>`, `* MC: 1`, `* STEP: <max step> <why>` (the max step its `tran` lines take as `@STEP@`; default the flow's 5p), `* PARTS: <names>` (its simulation split into parts run in parallel, see below), `* PROBE: <bench>` (it sizes its stimulus from that bench's probe), `* PROBES: <nets>` (internal nets it reads by name, see "Probed nets"); placeholders `@KIT@ @MODEL@ @TEMP@ @VDD@ @VDDH@ @DUT@ @SC@ @STEP@ @FREQS@ @VDDHS@ @FPOWER@ @TRIN@ @CLOAD@ @RSRC@ @NMC@ @MC0@ @SEED@ @PART@ @PROBES@`, `@<NAME>@` for any other row of spec/conditions.tsv (`a:b` expands to the integers a..b), filled by flow/sim.tcl from spec/corners.tsv and spec/conditions.tsv, and the ones its stimulus script returns (`@STIM@` ...); writes `meas.txt` (key TAB value) and/or wrdata tables |
| `bench/<bench>.probe.sp` | optional probe deck: a short run (nominal model, `phase=probe`, one per corner and view in `runs/<bench>/<corner>/<view>/probe/`) that writes `probe.txt` (key TAB value): the timing a stimulus script places its pulses from |
| `bench/<bench>.stim.tcl` | the stimulus script of a template holding `@STIM@`: flow/sim.tcl sources it in the run folder; its `stim::text {probe info part}` returns a dict NAME -> text, each put in place of `@NAME@` (it may write files there, e.g. the schedule its measure script checks) |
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
| `runs/<bench>/<corner>/<view>/probe/`, `.../parts/<p>/` | the probe run and the parts of a bench (flow/sim.tcl phase=probe, part=<p>); `flow/gather.tcl` joins the parts |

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

## Benches in parts, probes, cost
- `* PARTS: a b`: each part runs as its own ngspice process (`sim.tcl part=<p>`, folder
  `runs/<bench>/<corner>/<view>/parts/<p>/`, no measure there: it ends with a file `done`);
  `flow/gather.tcl` then writes the bench's folder: `meas.txt` (every part's keys; a key two parts
  wrote is an error), `run.info` (the parts' common record: the same netlist, corner, view and
  conditions, else an error; wall_s and sim_ns summed; `parts_dirs`) and runs the measure step, which
  finds the parts' folders in `parts`.  A Monte Carlo bench in parts shares its draws out: part i of n
  runs `@NMC@` = its share of NMC, numbered from `@MC0@` + 1, from seed `@SEED@` = seed + i - 1.
- A probe (`bench/<pb>.probe.sp`) runs before the benches that read it (its own or `* PROBE: <pb>`);
  its table sizes their stimulus, never a figure.
- Each run records in `run.info` `wall_s` (its ngspice wall time: one thread, about core-seconds) and
  `sim_ns` (the simulated time summed over its transients: flow/sim.tcl adds it after every `tran`
  line of the deck).  `make` prints flow/cost.tcl's tables after the datasheets: core-minutes per
  block against the CI budget (45 minutes on 8 cores) and core-seconds per simulated ns per block,
  bench and view.
- make runs in two stages, `prep` (netlists, sign-off, probes, and the behavioural model, whose short
  runs fill the cores meanwhile) and then `results` (every run, the dearest first: flow/plan.tcl
  orders them, benches in parts or Monte Carlo, the extracted view, the slow corner; the short runs
  that wait for no probe last, filling the cores as the long ones end).  GNU make -j starts a goal whose prerequisite is
  still being made only after every later goal has started, so without the first stage the
  benches that wait for a probe would start last.
- `* VIEWS: <views> <why>` narrows a bench's CI form to those views (the 8-bit line's Monte Carlo:
  the schematic); make mc and make long run every view.  A row whose bench leaves a view out of the
  set must be in the unmet list (flow/check.tcl: "view not run in this set"), and flow/xcheck.tcl
  says so on the pair's line.

## Steps of `make` (flow/plan.tcl writes them as make rules, run with -k -j)
netlist -> layout -> drc, guardring, lvs, pex (per RC) -> sim (per bench, corner, view)
-> measure (inside sim) -> flow/mcreport.tcl, flow/xcheck.tcl, flow/check.tcl (limits, the unmet
list), flow/budget.tcl (the budget), flow/datasheet.tcl (per-block pages).

## Probed nets
A bench that reads internal nets of the extracted netlist by name (`v(xdut.xw.xo3.t2)`) declares
them in its template: `* PROBES: <names>`, each the schematic's hierarchical path joined with `.`
in the schematic's case (`T15`, `xo3.T2`, `XREF` for a port), with integer ranges `{a:b}` or
`{a:b:step}` (cartesian product when several in one word): `xo{0:31}.T{0:6} T{7:255:8} XREF`.
`zidal::probes_expand` expands a value (a malformed range is an error), `zidal::bench_probes` a
template's line (flow/common.tcl).  In the extraction those names come from layout labels, and the
ordinary LVS matches internal nets by topology only, so a label on the wrong net passes it.
`flow/lvs.tcl` therefore takes the union of the block's PROBES and proves (flow/probes.tcl) that
each names, in the flat extraction named exactly as `flow/pex.tcl` names it (same Magic flatten
and extract, capacitors dropped; device by device, nets by name, identical to
`pex/<b>.<rc>.spice.cnet`), the net LVS pairs with the schematic net of that name: the schematic
(`<b>.lvs.spice`, kit cells expanded) is flattened in Tcl with `.`-joined net names, each probe's
net becomes a port of the same (short) name on both sides, and one flat netgen comparison must
match uniquely (no symmetry resolved by pin name) with each probe port paired with itself.  A probe
on another net, absent from the layout or the schematic, or not provable (the flat comparison
failing, an unparsed pin row) is an LVS error (row so.lvs): keys `probes`, `probes_unpaired` of
`lvs/result.tsv`, counted into `errors`.  `lvs/probes.tsv` is deleted at the start of every LVS run
and written only when the pairing ran: first line exactly `probe<TAB>status`, then one line per
probe in declared order, `<probe><TAB>paired` or `<probe><TAB><why not>` (no tab or CR in it);
`probes::read_tsv` / `probes::unpaired` (flow/probes.tcl) read it strictly.  Blocks without
PROBES run as before.  Cost, measured: +1.5-2.1 s on the 8-bit line (257-262 probes, 4,182
devices; LVS about 4.6 -> 6.5 s), +0.5-0.8 s on dcdl_slice.  Planted cases (tests/t_probes.tcl,
tests/cases/probes/): the tap labels T2/T3 swapped inside line_oct of dcdl (64 probes fail), the
hop labels T15/T23 of dcdl, T1/T2 of dcdl_slice (each failing through the pairing alone, netgen's
ordinary verdict still a match), probes absent from the layout, a malformed PROBES line, netgen
reports altered, and probes.tsv missing or garbled.
