# ZIDAL

ZIDAL is an all-digital duty-cycle corrector with output phase alignment on SkyWater
SKY130, plus its 3.3 V -> 1.8 V input level shifter, for mixed-signal test chips that
sample on both clock edges (40-160 MHz).  It ports the "Ver.2" corrector of the 65 nm
thesis (shared/reference): a DLL delay line aligns the rising edges of X and of
inverted-X-delayed (Y), then X's pulse is widened until the falling edges align, so X's
high time becomes (A+B)/2 = T/2.  Detectors are two-step (sampled D flip-flop coarse,
sense amplifier fine); lock is a variable-SAR search (4 VSAR + 4 SAR bits of an 8-bit
line) followed by an up/down counter.

Built so far (issue 2, the "spine"): the input level shifter `lvlshift`, a 4-tap slice
of the delay line `dcdl_slice`, and the two joined, `spine`, each through schematic,
benches, layout and every sign-off step.

## The two commands (a fresh machine of kind `chip`, `PDK_ROOT` set)

    make          # main job: netlists, layouts, DRC/guard ring/LVS/extraction, benches on the
                  # schematic and the extracted view at tt/ss/ff, spec table + independent checks
    make test     # the CI form: the same, then every test; ends with "N passed, N failed"

`make help` lists the rest: `make long` (every corner of spec/corners.tsv, more VDDH
and frequency points), `make mc N=200` (Monte Carlo), `make check` (limits only, no
simulation), `make release` (refused while spec/unmet.tsv holds a row).
Variables: `PDK` (default sky130A), `BUILD`, `SET=short|long`, `JOBS` (default nproc).

## Where things are
| path | what |
|---|---|
| `spec/spec.tsv` | the one specification table (brief rows + block rows, limits, reasons) |
| `spec/corners.tsv` | the one corner list, each device corner paired with its extraction RC |
| `spec/conditions.tsv` | VDDH points, frequencies, input edge, load; the brief's ranges |
| `spec/unmet.tsv` | the one unmet list, printed by every CI run |
| `spec/xcheck.tsv` | which independent deck re-measures which figure, and how tightly |
| `blocks/<b>/` | schematic + symbol, `layout.tcl` (Magic), `bench/` decks and measure scripts |
| `flow/` | the shared flow, one script per action, block as argument (docs/flow.md) |
| `tests/` | test runner, gate cases (`tests/cases/`), fixtures |
| `docs/report.md` | what changed from the 65 nm thesis and why |

## Tools found on this machine
ngspice-45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, xschem 3.4.7, Tcl 8.6.16
with tcllib 2.0, GNU Make 4.4.1; kit sky130A in `$PDK_ROOT`.  Every package the flow
needed was served; `.ci/run` installs the Debian ones (tcl, make, coreutils, gawk, sed, grep).
