# dcdl — the DLL's 8-bit digitally controlled delay line

Pins (symbol order): `VDD VSS IN CODE[7:0] FINE[2:0] OUT XREF`.

| pin | level that makes the line work |
|---|---|
| IN | X, the line input; parked **high** in sleep (every node then sits at its low-leakage level) |
| CODE[7:0] | the **reflected Gray code** G of the coarse step n = gray2bin(G), 0..255; G = 0 is the minimum delay |
| FINE[2:0] | binary fine code, 0 = minimum |
| OUT | IN delayed by (n + 1) taps + the selector + the fine stage (non-inverting); the corrector's Y = !OUT |
| XREF | IN through a copy of the selector path (8 nodes, a fine stage at code 0): what the detectors compare Y with |

Why Gray: the controller keeps the code in its flops as Gray (blocks/ctrl/ctrl.v, `dll_gray`), so a
±1 step flips exactly one pin — and so do 127↔128, 255↔0 and 15→16. A binary code changes up to 8
bits at once, and any decoding of it passes through intermediate codes while the bits settle; with one
bit changing nothing but the intended node can move.

## Circuit (generated: `schgen.tcl` writes every .sch/.sym from `params.tcl`)
```
IN -> [oct 0: 8 taps] -> T7 -> [oct 1] -> T15 -> ... -> [oct 31] -> T255 -> dummy tap
          |  3 tree levels inside each oct (7 nodes)  -> n5_0 .. n5_31
          upper tree: levels 4..0 (31 nodes) -> n0_0 -> line_fine (FINE) -> OUT
IN -> 8 tree nodes (input A fixed) -> line_fine (code 0) -> XREF
```
- `line_tap` (A, EN -> Y): inverter A -> M, NAND2(M, EN) -> Y. EN = VDD except in the first tap of each
  8-tap group, where it is the group enable GE_h. All 256 taps are the same devices.
- Selector: a binary tree of 255 identical inverting 2:1 nodes (`line_mux`: two clocked inverters, data
  devices at the rails, enable devices next to Y, so an unselected input that toggles does not disturb
  Y — the slice's lesson; the two root levels `line_muxr` are larger). Level j (root 0 … 7) takes
  CODE[7−j]; a node of odd index takes its control pair swapped. With that, the path is the tap
  gray2bin(CODE), and a one-bit Gray change switches exactly one node on the selected path between two
  adjacent taps: glitch-free in a one-tap quiet window, no decoder at all. Every path has the same 8
  nodes (tests/t_dcdl.tcl checks all 256 codes on the netlist).
- Gating: group h runs when n ≥ 8(h−1) (the selected group and the next, so a +1 step always finds its
  tap running). `line_gate` computes the 30 enables from CODE[7:3] with the recursive thermometer of a
  Gray word, T_m(t) = g ∨ T_(m−1)(t) (t ≤ 2^(m−1)), g ∧ ¬T_(m−1)(2^m − t) (above): each Gray bit reaches
  each enable by one path only, so a one-bit change cannot glitch an enable that stays (tested). A gated
  group holds Y = 1: the same level as a line parked with IN high.
- `line_fine`: driver inverter onto node N, 1/2/4 unit gate loads switched by their source/drain rails,
  output inverter: the step is a gate load like the tap's, so it tracks the tap over corners.
- `line_ctl`, `line_gate`: kit sky130_fd_sc_hd cells by reference.

## Benches (`bench/`)
The whole line is 4,084 transistors: a transient costs about 9.5 s of one core per simulated ns on
the schematic and 16 s extracted (7.5 ps max step, 8 runs sharing the machine: the cost table of the
CI run of commit fb36e60), whatever the line does (idle devices are evaluated at every step), so the
simulated time is the cost.  Three ways
keep it short, each checked in every run:
- **Pulse trains** (`pulses.tcl`): low pulses a quarter of a 160 MHz period long, IN high as long
  between them (the brief's shortest low and high times at 160 MHz: a selector edge depends on how
  long its node sat still, measured: a rising edge after 0.78 ns low came 5-22 ps early and the fine
  steps on it shrank), each read at OUT with its own code, the code changed between pulses in the
  quiet window the line's own timing predicts.  That timing comes from a **probe** (`delay.probe.sp`,
  11.5 ns per corner and view: code-0 delay, the first 15 taps, how long the select lines and group
  enables take to switch); `train.tcl` reads a train back and checks from the tap outputs that every
  change did fall in its window (else the run is an error, never a glitch).
  Two more rules fix what a reading means, both measured on the schematic at tt:
  - a pulse read after a code change reaches its tap 2 ns after the change (`pulses::wread`): the
    falling edge through a freshly switched node keeps slowing for ns (code 1 after 0 -> 1:
    1249.4 / 1251.9 / 1254.3 / 1255.7 / 1257.2 ps at 0.62 / 0.79 / 1.14 / 1.95 / 3.58 ns after the
    change, the rising edge unmoved within 0.02 ps; code 17 likewise, +9 ps), so a reading is defined
    at a set time after its change, where it moves about 1.5 ps per ns;
  - no other pulse's edge crosses a tap feeding an unselected input of a read pulse's path within
    0.25 ns of the read pulse's own edges at its tap (`pulses::sideclash`; the chain's pulse,
    `pulses::segments`): with the chain's segments all alike, three segment pulses crossed taps 128,
    192 and 224 0.12 ns after the chain pulse crossed tap 255, and its tap 255 -> OUT read 13 ps
    slower rising; a pulse trailing the root move's reading by 33 taps moved it 2.9 ps falling.
- **Pulses inside the line at t = 0**: `.ic` holds two tap outputs per pulse through the DC point (the
  tap where its falling edge starts high, the one where its rising edge starts low; the taps between
  follow) and lets go at t = 0.  From the third tap on such a pulse runs as one from IN does
  (measured, tt schematic: every tap's delay within 0.07 ps, both edges).  The chain is timed by six
  pulses at once, one per segment of 31-53 taps (`pulses::segments`; eight of 30-41 taps before the
  line redesign, whose 65 ps tap at ff makes a quarter-period pulse 24 taps long: no bounds with seven
  or eight segments both held it and kept the pulses behind the chain pulse clear of path 255's
  unselected inputs over tap times of 60-250 ps); each segment's pulse is read two taps into the next one,
  where the next segment's own pulse has run 4-5 taps, and the two must agree within 0.5 ps (the
  seam, `train::chain`: 0.26 ps schematic, 0.32 ps extracted at tt), else the run is an error.
- **Fast-forward** (`pulses::fastforward`): a train read near one code (the Monte Carlo's, at the
  lock code) starts at the instant its first pulse is 4 taps short of its tap, every pulse already
  launched placed inside the line there.
- **Spaced** pulses (a period in the train's list, `pulses::schedule`): the root move's pulses come
  from IN, each a whole number n >= 2 of 160 MHz periods after the one before (the least n that
  keeps the rules above), a change made `wread` before the pulse's nominal arrival.  A stretch's
  falling edge depends on how long it sat still (tt schematic: 12.0, 12.5 and 13 ns spacing moved
  the code-127 fall by 0.35 ps a ns, 6.25 ns by 3.6 ps; the spacing two pulses back moved nothing),
  so each reading follows a pulse through the same taps and path at a spacing the rule sets, not
  the deck's packing.

| bench | what | independent deck |
|---|---|---|
| delay (parts `chain`, `root`, `fine`, `codes`, run in parallel) | chain: parked at 255, six segments (bounds 0 31 66 102 152 203 256, each starting at another tap of its oct) each timed by its own pulse (segment 0's from IN), one more pulse ahead of the last segment's to wake OUT's path 255 so that the last one's reads the selector there; root: parked at 127, pulses 127 (a wake), 127, 128 (warm, no figure) and 128, spaced (12.5 ns at tt), each read IN -> OUT; fine: woken at 0 (the move 255 -> 0), fine 1..7, fine 0; codes: parked and woken at 0, codes 1, 15, 16 (the group boundary 15 -> 16) and the moves around the 160 MHz lock code k (k-1, k, k+1, k).  Figures: delay of each edge at the measured codes, every tap's delay and step (and the code steps where both codes are measured), monotonicity, INL, range, mean tap, selector delay, line.ins (Y against XREF), fine steps and range, the taps' and the selector's pulse-width change, and the glitch verdict of every code change (each OUT edge paired with its pulse, OUT at the rails between) | edge (tt, schematic; parts `taps`, `mid`, `low`): the same codes and moves, placed and read by its own rule and arithmetic (six chain segments of its own bounds, 0 32 65 100 149 202 256, as many as the delay bench's, the last segment's pulse set back as far as keeps the pulses behind it clear of path 255's unselected inputs: a tap that sat low inside an injected pulse at t = 0 reads its next fall ~0.08 ps sooner, so the composed IN -> tap 255 fall depends on how many pulses are injected: 1.1 ps a segment, 8-11 ps under one pulse from IN through the parked line) |
| power | VDD current at 100 MHz at the 100 MHz lock code from the charge one pulse draws above the leakage, the line parked at that code (a code change's own charge is no period's) (make long: also 40 and 160 MHz); asleep (IN high): parked at codes 255 and 0 after the train, the current's mean over 1.0-1.5 ns of a transient, kept only when the one over 0.5-1.0 ns is within 0.2 % of it | supply (every corner, both views): a real 100 MHz clock, the current averaged over its second period; asleep, a 2 ns transient at codes 0 and 255, the reading at its end kept only when the one at 1 ns is within 0.2 % of it |
| mc (parts p1..p6) | 30 draws (make mc: 200) at the 160 MHz lock code, the line parked at k+1: a pulse waking path k+1, then k+1, then k after the move k+1 -> k, then k+15 and k-15 (the phase move's far ends), each draw's table read by `train.tcl`: the step, PW(OUT) - PW(XREF) at k (line.pw_mc, line.pw_lock), PW(XREF) - PW(IN) (xref.pw_mc), OUT's pulse-width change at k+1, k+15, k-15 less k's (line.pw_move), IN -> each tap up to k+1 | edge (nominal; its codes train also reads k+15 and k-15) |

The first edge through a path of the selector after the line sat parked is slower than the same
code's later ones (tt schematic: 16-19 ps on the falling edge at code 0 when parked high; parked low,
the first rising edge is as slow and the falling edge after it within 0.7 ps): every train starts with
a pulse that gives no figure (`wake`), and the delay bench reports the difference (`wake@c<k>_*` for
0, 127, 255).

## What the benches found (CI run of commit 038a560, 2026-12-18, the redesigned line; figures in the datasheet `make` writes)

- Met at tt/ss/ff on both views: line.tap (64.9 / 90.6 / 129.3 ps on the schematic at ff/tt/ss,
  74.4 / 110.9 / 170.3 ps extracted), line.range (16.4-43.4 ns), line.mono, line.ins (0.09-0.40 ns),
  line.fine_step (4.3-27.4 ps), line.glitch (no runt: OUT's lane guard), line.idd (177-395 uA).
- Missed (spec/unmet.tsv holds each with its figures): line.step extracted at ss (the top hop's
  tap 193-195 ps; code steps at OUT around the ss lock code up to 334 ps while S6 slews),
  line.sel (1.51-1.53 ns at ss schematic, 1.58 ns at tt and 2.49 ns at ss extracted),
  line.fine_range (75-159 %), line.dpw (-1.55 to 4.46 %), line.dpw_sel extracted (24-202 ps),
  line.istat at ss (0.258 / 0.267 uA: the wider tap inverter pfet), and on the schematic's Monte
  Carlo line.pw_mc (-76 / +75 ps), line.pw_lock (75.3 ps), line.pw_move (81.1 ps), xref.pw_mc (55.3 ps).
- The X reference against the path it copies (xref.pw_match, PW(OUT) - PW(XREF) of the code-0
  pulse): 3.5 / 0.7 / 5.6 ps on the schematic (tt/ss/ff), 85.1 / 263.6 / 31.3 ps extracted against
  +-25 (its own change -172 / -327 / -124 ps against the code-0 path's -85 / -59 / -91 ps; the
  delay bench on the CI build of 038a560 with the spaced root train, runs outside make,
  2026-12-18).  The loop model on these tables failed to lock in Monte Carlo draws at tt and ss;
  with the X reference matched to its path it locked every one (docs/report.md).
- Before the redesign (CI run of commit fb36e60, 2026-12-17): the tap 249 ps at ss extracted,
  the selector 2.43 ns, FINE changes kicking OUT to 75 % of VDD (4 runts a train), the fine range
  57-102 %.
- The root move 127 <-> 128: placed by each deck's own packing (pulses injected near tap 127, a
  warm pulse through 128 first), the code-127 fall differed by 1.3 ps and the code-128 fall by
  0.9 ps the other way between the two decks, the 127 -> 128 step by 2.2 ps against xcheck's
  1 ps + 1 % (CI run of 3f8ec1a).  The cause: the falling edge through a stretch depends on how
  long it sat still before (above, "Spaced").  With both decks' root pulses spaced by the same
  rule the step agrees within 0.01 ps (96.946 / 96.939 ps falling, tt schematic; runs outside
  make on the CI build of 038a560 with this change, 2026-12-18).
- The parked line's DC point at the default tolerances is not its leakage: at ss 100 C, code 0, the
  extracted line's DC point read 0.2396 uA where a transient from it settles within 0.5 ns to
  0.2210 uA, the value a DC point solved at reltol 1e-6, abstol 1 fA, vntol 1 nV also gives; solved
  that tight at ff it did not converge (runs outside make on the CI build of e80acaa, 2026-12-18).
  Both the power bench and the supply deck therefore read the sleep current from a short transient
  at the parked code, and check it has settled.
- The extraction was not repeatable before commit 63cd30a: the CI runs of e80acaa and 9fcdd4a
  extracted the same layout into R networks that differ (capacitors identical), and the extracted
  figures moved with them, most at ss: select line S5's settling 4.94 against 5.19 ns, the step into
  code 2 (falling) 187.9 against 198.1 ps, tt code delays by up to 4 ps.  Magic keys its hash tables
  on heap addresses, and the three RC styles extracted at once found each other's file locks (a locked
  cell opens read-only, another path through the code); zidal::magic_run now runs Magic without
  locks or address randomization in a fixed environment, and flow/pex.tcl in a fixed-length folder
  (test signoff.pex_repeatable: two extractions at once from build folders of different path
  lengths give make all's netlist byte for byte).
- The select lines S5/S6 run on li inside the muxes: extracted they reach mid-rail 3.5-4.8 ns after
  the CODE pins (0.2-0.6 ns on the schematic); every code move of a train waits for them.
- A node freshly switched by a code change keeps slowing its falling edge for ns (code 1, tt
  schematic: +8 ps between 0.6 and 3.6 ns after the change, the rising edge unmoved): the controller
  reads the line about that long after it changes a code.
- A tap's falling delay depends on how long it sat high: a tap toggled ~2 ns before reads its next
  fall ~0.08 ps sooner than a parked one (the chain's composition is 8-11 ps under one pulse from IN
  through the parked line at tap 255, tt schematic); the first edges through a path after the line
  sat parked are 15-16 ps slower (falling, `wake@c<k>_f`).

## Layout (`layout.tcl`)

Magic Tcl, run by `flow/layout.tcl blocks/dcdl <build>`; device sizes from `params.tcl` (the
schematic's source), so a size change needs no layout edit; `key=value` on the layout step
overrides one.  Layout-only parameters: `fine_ft` (params.tcl sets 1: the fine stage's local rails
FB = !F, FT = !FB sized with the bit weight, as the schematic draws them; 0 was an earlier variant
with the pfet loads on F), `wc_sites` (tree-channel width in sites, default 30).  params.tcl's
`nroot` may be 2 or 3 (3: the level-2 nodes are `line_muxr`, each over a stripe, see Floorplan).
`P(only)=none` defines the procs only.
Shared helpers added to `flow/maglib.tcl` (section "transistor-level cells"): `ml::cc_*`
(rails, body-tie column, contact columns, poly contacts), `ml::chan` (a met3 channel router:
one track per net, left-edge packing, met2 stubs from pins), `ml::pinxy` (kit pin centres).

Cells (hierarchy = the schematic's, LVS compares cell by cell):
- `line_tap`, `line_mux`, `line_muxr`, `line_fine`: transistor level, drawn by the script on rows
  of two heights computed from the sizes: HC = 3.96 um for the taps and tree muxes (the tap's
  1.26/1.615 um NAND devices set it since issue 14; 3.20 um before), HR = 5.72 um
  for the root muxes (1.26/2.52 um devices beside a split-gate band) and fine stages, widths on
  the 0.46 um site grid (3.68 um for tap, mux, muxr; 32.66 um for the fine stage).  line_muxr's
  n-well stops at its right edge (a level-2 node in the right slot keeps 0.145 um from the p-tap
  of the oct beside it).  Each has a body-tie column at its left edge.  Tap:
  `[VSS] A [M] | [Y] M [x] EN [VSS]`, the chain wire on met1 at one height (tap k's Y meets tap
  k+1's A).  Mux: data devices at the rails, enable gates split (p part / n part); S on li, SB on
  met1, Y on li then met1 (each crossing the others on another layer); five pin columns (A S Y
  SB B) >= 0.51 um apart for the parent's met2.  Fine: strips of fingers (a device wider than
  the root mux's widths is split, n and p fingers counted apart; LVS adds parallel widths), per
  bit the local inverter(s) and the 2^b unit loads as one poly comb, then driver and output
  inverter; tie columns every 10 um; N on met1.  With the final sizes a unit load is 6 n fingers
  of 1.25 um and 2 p fingers of 2.35 um (L 0.17), so the 7 units are a 42-gate comb.
- `line_oct`: 8 taps (row 0) and 7 muxes (row 1, flipped, in-order m7_0 m6_0 m7_1 m5 m7_2 m6_1
  m7_3 so each node sits between its children), shifted 2.76 um so a leaf's A column lands on
  T2i's chain wire and its B column on tap 2i+1's Y.  met3 tracks over the oct: GE at y = 0.55
  (under the taps' contacts), then S7, SB7, S6, SB6, S5, SB5, level-7 outputs, level-6 outputs, O
  0.63 um apart, counted from the oct's top as drawn for HC = 3.2 (y = 1.18 + 2 (HC - 3.2) +
  0.63 t): with taller rows they stay clear of the tree column's jog levels below the O track, and
  over the mux row rather than the taps' chain.
- `line_ctl`, `line_gate`: kit cells by reference in hd rows with tap cells, a met3 channel
  above each row; inputs leave through the bottom edge and outputs through the top edge on met4
  at the x the parent asks for.  line_gate has 3 rows: the internal gates, then the group-enable
  drivers, col 1's at the left and col 0's at the right, so each GE goes straight up at its
  driver's pin under the column whose oct it feeds.

Floorplan (um; 34 rows, even upright, odd flipped; rows 16-17 are the root band of height HR,
the others HC; with nroot 3 a stripe of S = HR - HC = 2.52 um below rows 8 and 26; x: col 1
0..29.44, tree column 29.44..46.92+3.68 (left slot, channel 13.8, right slot), col 0 50.6..80.04):
```
 y 120   +------------------+-----------------------+------------------+
         | col 1: octs 16..23| tree: L slot|ch|R slot| col 0: octs 8..15 |
         |   (stripe below row 26: m2_1 R, m2_2 L, each HR tall)        |
 y 65.2  +-- band row 17: fine (OUT) .... m0_0 .... reference fine -----+
         +-- band row 16: m1_1 (L) ......... m1_0 (R) | r2 r1 r0 -------+
 y 53.7  | col 1: octs 24..31| level 4..2 nodes      | col 0: octs 0..7 |
         |   (stripe below row 8: m2_3 L, m2_0 R)                       |
 y 0     +------------------+-----------------------+------------------+
 row -1: X reference r7..r3 (under col 0); channel J (met3); line_ctl; line_gate (3 rows)
 y -62.5 ports IN CODE[7:0] FINE[2:0] OUT XREF on met3 at the bottom edge; VDD/VSS met2 straps
         at the right/left edges
```
- Stripes (nroot 3): a level-2 node (line_muxr, HR tall) sits in its slot from the stripe's bottom
  up to its row's VDD rail; the row's VSS rail and its n+ band stop at the columns' inner edges
  (the node spans them), a second VSS rail runs along the stripe's bottom (the node's own) and
  three met1 straps per column join the two over the empty stripe.  The node stays midway between
  its children's rows (3 HC rows of gap on either side).
- Chain: inside an oct on met1; between octs a met2 hop 0.3 um inside the column edge (every
  other oct mirrored; the hops T63 -> oct 8 and T191 -> oct 24 cross the band, 11.44 um longer,
  and T31 -> oct 4, T95 -> oct 12, T159 -> oct 20, T223 -> oct 28 a stripe, 2.52 um longer);
  the top hop (T127 -> oct 16) crosses the tree column above the rows; T255 runs on into the
  dummy tap at the tree column's row 0.
- Upper tree in the tree column: col 0's nodes in the right slot, col 1's in the left, each
  midway between its children's rows (level 4 at rows 4i+2, 3 at 8i+4, 2 at 16i+8, counted
  without the band; the root muxes m1_* in band row 16), so a node's two inputs see alike wire.  The octs' O tracks run into
  the slot; node links: met2 stubs on the pin columns into the odd row next to the node, a met3
  jog there, met4 lanes (0.9 / 2.8 um into the slot) when a link spans more than two rows.
  m0_0 sits in the channel of band row 17 (turned 180), placed so that its A (from m1_0) and B
  (from m1_1) jogs are equally long within 0.12 um.
- Fine stages: both the same cell in band row 17 (flipped): OUT's left of m0_0 (over col 1, the
  left slot and the channel's left part), XREF's at the right edge of col 0 (over the right slot
  and col 0).  OUT's: A from m0_0's Y (met3 jog at the row's high level); F2, F1, F0 by met2 stubs
  to met3 levels 1.33/1.96/2.59 um above the row's bottom, Y (OUT) to the level 0.63 um above the
  jog, met3 into the channel's left edge and met4 lanes down to the root region.  OUT's lane keeps
  two empty lane pitches (1.4 um) on each side all the way down (`dcdl::outguard`): at the 0.7 um
  pitch it coupled 11.7 fF to FINE[0] and 6.8 fF to S1 of its 29 fF (hrhc), which slowed OUT and
  kicked it when a FINE bit changed (line.glitch).  The met4 lanes
  of the columns (GE, S5..SB7 straps) pass over both cells.
- X reference: the line_mux nodes (r7..r3 with nroot 3) in row -1 under col 0, the line_muxr
  nodes (r2 r1 r0) in band row 16 over col 0, r3 -> r2 on a met4 lane, r0 -> the reference fine
  stage (band row 17) by met2 up and met3 at 1.33 um; F2..F0 on met2 to row 17's VSS rail, Y on
  met3 to the XREF lane (its wires are longer than the tree's own links: XREF does not copy the
  selected path's wiring).
- Controls: line_ctl's outputs go up on met4 (S0..S4/SB0..SB4 as lanes in the tree channel, met3
  from each node's S/SB pin; S5..SB7 as straps over col 0, copied to col 1 through channel J),
  with a via3 onto each oct's track (S5/SB5 swapped on odd octs).  GE2..GE31: line_gate's
  outputs straight up on met4 to each oct's GE track; octs 0 and 1 have GE tied to VDD.
- Supplies: rails across the whole width on every row boundary, met2 straps at both edges (VSS
  left, VDD right, a via1 on each rail of the net), the kit blocks' rails tied in the same way.
  n-well band along every VDD rail; implants: every cell of a height has the same n+/p+ boundary
  (y 1.3 um in HC cells, 1.625 um in HR cells, the tie column's 0.4 um higher) and the top cell an implant band along every rail, so rows
  meet edge to edge whatever their mirroring.
- Plain labels (for the extraction's coupling caps): T7..T255 on the chain hops, n5_* on the O
  tracks, n4_*..n0_0 on the tree stubs, GE* and S*/SB* on the met4 lanes, r0..r7, M, T0..T6,
  n7_*, n6_*, FB*, FT*, N inside the cells.

Fault site (tests/t_faults.tcl): `property fault_tap_open "39.520 142.350 40.520 142.610 metal2"`
on dcdl: 1 um of the top hop's met2 (T127 -> oct 16) over the middle of the channel.  Erased,
oct 16's A floats and the chain is open: flow/lvs.tcl fails ("net count differs, pin mismatch,
top circuits do not match uniquely"; checked on a copy in the build folder); untouched it passes.

Results with the committed params.tcl (l_tap 0.17, tap inverter 0.63/1.26, NAND 1.26/1.615, nroot
3, muxr 1.26/2.52, fd 1.0/2.0, fo 2.52/5.04, fc 0.84/1.68 x 2^b with FB/FT, units 7.5/4.7 at L
0.17), this machine (the layout and sign-off steps run outside make, 2026-12-18):
Magic drc(full) 0, KLayout mr deck (feol/beol/offgrid) 0, LVS "circuits match uniquely, pins
match" against the schematic netlist (hierarchical: line_tap, line_mux, line_muxr, line_fine,
line_oct, line_ctl, line_gate, dcdl each compared), supplies VDD, VSS each one metal net,
extraction nom/hrhc/lrlc loads in ngspice (nom: 16121 R, 20468 C, 4196 devices).  Footprint
81.84 x 206.12 um = 16869 um2 (14941 um2 before issue 14: the taller HC rows; the milestone-1
estimate was 15000).  Magic's extraction notes warnings in line_fine: its unit loads are MOS
capacitors (source = drain) by design.
Not alike: a level-2 node's A/B pins sit 2.21 um above its bottom in a 5.72 um cell (an HC mux's
at 1.37 of 3.2), so the link from its child above (B) is 0.84 um longer relative to the link from
its child below (A) than it was with an HC node in row 8/26 (the tree's links already differed
by twice the children's Y-pin offset from the node's pin height).
