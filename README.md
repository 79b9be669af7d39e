# ZIDAL

ZIDAL is an all-digital duty-cycle corrector with output phase alignment on SkyWater
SKY130, plus its 3.3 V -> 1.8 V input level shifter, for mixed-signal test chips that
sample on both clock edges (40-160 MHz).  It ports the "Ver.2" corrector of the 65 nm
thesis (shared/reference): a DLL delay line aligns one edge pair of X and of
inverted-X-delayed (Y), then X's pulse is widened until the other pair aligns, so X's
high time becomes (A+B)/2 = T/2.  Detectors are two-step (sampled D flip-flop coarse,
sense amplifier fine); lock is a variable-SAR search (4 VSAR + 4 SAR bits of an 8-bit
line, in the chapter's modified form) followed by an up/down counter.  The architecture,
the lock algorithm and every block budget are in docs/hand-analysis.md (milestone 1).

Built so far (issue 2, the "spine"): the input level shifter `lvlshift`, a 4-tap slice
of the delay line `dcdl_slice`, and the two joined, `spine`, each through schematic,
benches, layout and every sign-off step.  Issue 6: the controller RTL (`blocks/ctrl/ctrl.v`,
synthesized to sky130_fd_sc_hd by Yosys in every run) and the corrector's calibrated
behavioural loop model, the hand-over behavioural Verilog `handover/zidal.v` (top `zidal`, its
analog parts calibrated from the project's own extracted results by `flow/behtables.tcl`;
`cd handover && iverilog -g2012 -f zidal.f` compiles it standalone); its closed-loop benches
are the view `beh` of the spec table (docs/loop-model.md).  Issue 7: the 8-bit line `dcdl`
(schematic, layout, DRC/LVS/extraction).  Issue 13: the line measured in CI at tt/ss/ff on the schematic and
the extracted view (blocks/dcdl/README.md "Benches": pulse trains placed from a probe of the line's
own timing, the chain timed by one pulse per segment placed inside the line at t = 0; its
Monte Carlo on the schematic, the extracted view's from `make mc`), the benches' probed nets paired
by LVS, and the loop model's line tables taken from the line's own results.  Everything
else the brief asks for is listed, with why, in spec/unmet.tsv (CI prints it).

## The two commands (a fresh machine of kind `chip`, `PDK_ROOT` set)

    make          # main job: netlists, layouts, DRC/guard ring/LVS/extraction, benches on the
                  # schematic and the extracted view at tt/ss/ff, spec table + independent checks,
                  # the milestone-1 budget, a datasheet page per block
    make test     # the CI form: the same, then every test; ends with "N passed, N failed"

Time, measured on this machine (8 cores, JOBS=8; the CI run of commit fb36e60, 2026-12-17, from a
clean clone with an empty HOME): `.ci/run` 42 min (2528 s), of which `make`'s simulations took 39.4
min of wall time and 290 core-minutes (the cost table `make` prints: the 8-bit line 222, the 4-tap
slice 37, the loop model 15, the spine 13, the shifter 2.3); the longest single run is the line's
code train extracted at ss (16 min).  The line costs 9.5 core-seconds per simulated ns on the
schematic and 16 extracted (7.5 ps max step; its Monte Carlo 6.3 at 15 ps), 8 runs sharing the
machine.  `make NMC=0` skips the Monte Carlo benches (listed in `build/skipped.tsv`; their rows
and independent checks then read SKIPPED).  On 2 cores expect about 2.5 hours.  A second `make`
redoes only what changed.
The behavioural loop model adds 2211 closed-loop runs (Icarus; 132 lock points, 576 harmonic
runs, 21 bad-input runs, 810 + 540 Monte Carlo runs of the design and the Ver.1 baseline, 132
counter-only runs), 15 core-minutes in the cost table above, and the controller's synthesis and unit benches about
a minute.

`make help` lists every target and every variable with its default, read from the Makefile:
`make long` (every corner of spec/corners.tsv, more VDDH and frequency points), `make mc`
(Monte Carlo, N runs, the behavioural model's too), `make check` (limits only, no simulation; needs a `make` first),
`make budget` (the milestone-1 budget from the results), `make release` (refused while
spec/unmet.tsv holds an item not recorded out of reach).  Variables and defaults:
`PDK=sky130A`, `BUILD=build`, `SET=short` (or `long`), `JOBS=` the core count, `NMC=30`,
`N=200`, `TCLSH=tclsh`.  A bad value (unknown SET, a BUILD with a space or naming a file, ...)
stops make at once with one line, before anything is written.

## What `make` writes (BUILD, default `build/`)
| path | what |
|---|---|
| `build/summary.txt` | the spec table as measured: every row, worst value per corner and view, verdict |
| `build/<block>/datasheet.md` | the block's datasheet page (worst case, condition, margin per row; Monte Carlo and independent checks; area; plots as PNG beside it) |
| `build/budget.txt` | the budget table: each binding row's parts, the block rows' shares, analysis and measured figures |
| `build/beh/report.txt` | the behavioural model's tables: duty/phase error grids, lock and relock cycles, harmonic and bad-input verdicts, Monte Carlo, baselines, the synthesized controller |
| `build/beh/<variant>/<corner>/<bench>/<point>/` | one closed-loop run: `edges.log`, the bench's `monitor.tsv`, the independent reader's `edges.tsv` |
| `build/<block>/` | `netlist/`, `layout/` (.mag, .gds), `drc/`, `guardring/`, `lvs/`, `pex/`, `runs/<bench>/<corner>/<view>/` (docs/flow.md) |

## Where things are
| path | what |
|---|---|
| `spec/spec.tsv` | the one specification table (brief rows + block rows, limits, reasons); view `beh` = the behavioural loop model |
| `spec/corners.tsv` | the one corner list, each device corner paired with its extraction RC |
| `spec/conditions.tsv` | VDDH points, frequencies, input edge, load; the brief's ranges |
| `spec/unmet.tsv` | the one unmet list, printed by every CI run: unmet rows and every unbuilt deliverable |
| `spec/deliverables.tsv` | every cell, bench, fault and hand-over view of the brief (next release too), with the test that tells it is built |
| `spec/budget.tsv` | how each block row adds into its binding row (docs/hand-analysis.md) |
| `spec/xcheck.tsv` | which independent deck re-measures which figure, and how tightly |
| `blocks/<b>/` | schematic + symbol, `layout.tcl` (Magic), `bench/` decks and measure scripts |
| `flow/` | the shared flow, one script per action, block as argument (docs/flow.md) |
| `tests/` | test runner, gate cases (`tests/cases/`), fixtures |
| `docs/hand-analysis.md` | milestone 1: architecture, lock algorithm, the budgets behind the block rows |
| `docs/loop-model.md` | issue 6: the controller's algorithm as built, the behavioural models, the closed-loop benches, their keys |
| `blocks/ctrl/` | the controller RTL and its unit benches (`tb/`, run by flow/rtltest.tcl) |
| `handover/` | the hand-over behavioural Verilog (`zidal.v`, generated tables `zidal_tables.vh`, file list `zidal.f`) |
| `beh/` | the closed-loop bench (`tb_zidal.sv`) and the Ver.1 baseline (`ver1.v`) |
| `docs/report.md` | what changed from the 65 nm thesis and why |

## Tools found on this machine
ngspice-45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, xschem 3.4.7, Tcl 8.6.16
with tcllib 2.0, GNU Make 4.4.1; kit sky130A in `$PDK_ROOT`.  Every package the flow
needed was served; `.ci/run` installs the Debian ones (tcl, make, coreutils, gawk, sed, grep, gnuplot-nox).
