# dcdl — 8-bit delay line: design notes (schematic view)

Design notes of the circuit designer (2026-12-17, issue 7; not maintained: the figures the flow
measures are the gate).  The sizes live in `params.tcl`, which `schgen.tcl` turns into the schematics
and `layout.tcl` into the layout; the figures below come from scratch benches on a netlist written by
a design-time generator with the same structure (not committed; its tree and gating checks became
tests/t_dcdl.tcl); its cells are named here as in the schematic (line_tap, line_mux, ...).  Scripts
and benches named below (design/..., mk_*.sh) were scratch and are not in the repository.

Pins: `VDD VSS IN CODE[7] .. CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF`.

## Cells

### line_tap (VDD VSS A EN Y), 6 transistors, all L = `l_tap` = 0.20 um
| device | role | W (um) |
|---|---|---|
| MN1 nfet_01v8 / MP1 pfet_01v8 | inverter A -> M | 0.42 / 0.84 |
| MN2 (gate M, at Y), MN3 (gate EN, at VSS) nfet_01v8 | NAND2 pull-down stack | 0.84 / 0.84 |
| MP2 (gate M), MP3 (gate EN) pfet_01v8 | NAND2 pull-ups | 1.085 / 1.085 |

Why: the NAND's nfets are doubled so its stack equals the inverter's nfet; MP2 = 1.085 nulls the
taps' own pulse-width change (dpw) at tt (wp_nand 1.00 -> -4.5 %, 1.26 -> +10 %; 1.085 -> about 0,
corner spread about +-0.5 %). M is loaded by the NAND input (0.84 n + 1.085 p), Y by the next tap's
inverter and one leaf mux data gate pair (0.42 n + 0.84 p): close enough that no dummy gate was needed
(parameters `wn_dm`/`wp_dm` add one on M if layout unbalances them). L: 0.15 gave ff 47.7 ps (too
fast: range), 0.18 -> ff 59.0, 0.20 -> ff 70.0 / tt 100.1 / ss 144.2 ps (16-tap chain with leaf loads).
The tap's ss/ff ratio is 2.06 (shorter L than the slice's 0.225/0.175 and no isolation inverter),
which is why the 58.8..190 ps window now fits with margin at both ends.
EN is VDD except the first tap of group h >= 2 (EN = GE_h). Gated: Y = 1 and the rest of the group
sits at the IN-high park state. A dummy tap after T255 (EN = VDD, Y open) loads T255 like the others.

### line_mux / line_muxr (VDD VSS A B S SB Y), 8 transistors, L = 0.15
Two clocked inverters into Y: data devices at the rails (MPA/MNA gate A, MPB/MNB gate B), enable
devices next to Y (MPEA gate S, MNEA gate SB; MPEB gate SB, MNEB gate S). S = 1 selects B.
| cell | data n / p | enable n / p | used at |
|---|---|---|---|
| line_mux | 0.42 / 0.84 | 0.42 / 0.84 | levels 3..7 (248 nodes) and the X reference's |
| line_muxr | 1.26 / 2.52 | 1.26 / 2.52 | levels 0..2 (`nroot` = 3; 7 nodes) and the X reference's |

Why clocked inverters and not two transmission gates + inverter: in a TG tree the tap outputs see
the leaf's internal node through the on-TG, and which tap of each leaf pair is "on" flips with
CODE[0] for every leaf, so the tap loads (and the sum of tap delays) would change with the LSB. With
clocked inverters each tap sees exactly one data gate pair whatever the code, and an unselected input
that toggles only moves an internal node isolated from Y by an off enable device (the slice's lesson).
Cost: 8 instead of 6 devices and slower (8-level chain of equal nodes, per level tt/ss/ff:
62.9/97.4/44.3 ps against 53.8/86.2/35.7 ps for TG+inverter). A hybrid (TG+inverter at levels 0..6,
`ntg=7`, cells line_muxg/line_muxgr, leaves clocked) is in the generator but not used: selector path at
ss 1061/1115 ps (rise/fall) instead of 1155/1150, 268 fewer transistors, rise/fall unequal.
Bigger enable devices (0.84/1.68) made the tree slower (920 ps at ss: output diffusion).
Level j node i: A = lower child, B = upper child, (S, SB) = (S_j, SB_j) for even i and swapped for
odd i (reflected Gray), so it takes B iff CODE[7-j] XOR (i mod 2). The root levels are 3x (levels 0..2,
7 nodes): they drive the longest wires in layout and cut the pulse-width mismatch of the common path.

### line_fine (VDD VSS A F2 F1 F0 Y), 30 transistors
A -> driver inverter (n 1.00 / p 2.00, L 0.15) -> N -> output inverter (n 1.68 / p 3.36) -> Y.
Bit b switches 2^b load units on N; a unit is an nfet (W 5.75) and a pfet (W 3.63), L = 0.20 (the
tap's L, so the step tracks the tap), gates on N. Enabled (F = 1): nfet S/D at FB = 0, pfet S/D at
FT = VDD, an inverter's input load; disabled: nfet S/D at VDD and pfet S/D at VSS, no channel can
form (overlap and depletion only). No series switch. FB_b = !F_b and FT_b = !FB_b by two local
inverters sized 2^b x (0.84 / 1.68): the units' channel charge flows through them.
Why: (1) the unit is wider in n than in p on purpose: with n = p/2 (an inverter's ratio) the pfet
channel charge loads N's rising edge more (range 73 ps rising / 114 ps falling at tt). (2) With a
single minimum FB inverter for all bits and the pfet rails on the F pins, the 4-unit bit gave
less than 4 units (step 3->4 was 15 ps against 27 for 0->1 at ss): local rails sized with the bit weight
made the steps uniform (ss 23.5..25.9 ps). (3) The driver was 0.5/1.0 first: the fine stage alone
was then 13 ps sigma of pulse-width mismatch (a slow, loaded stage of small devices); 1.0/2.0 with
units x2: 6-7 ps, and 50 ps less delay at ss.

### line_gate (VDD VSS G7..G3 GE2..GE31): 51 kit gates + 1 buffer (310 transistors)
GE_h = [gray2bin(CODE[7:3]) >= h-1] by the recursive thermometer of the brief: T_m(t) = g OR
T_{m-1}(t) for t < 2^(m-1) (`or2_1`), = g for t = 2^(m-1) (a wire), = g AND NOT T_{m-1}(2^m - t) for
t > 2^(m-1) (`nor2b_1`: Y = B_N AND NOT A); every term built once and shared (T2: 2, T3: 6, T4: 14,
T5: 29 gates); GE17 = G7 through a `buf_1`. `design/checklogic.tcl` evaluates the netlist's gates
for all 32 words: correct, and every +-1 step moves exactly one enable.

### line_ctl (68 transistors): one pair per tree level, kit cells
S_j = buf_k(CODE[7-j]), SB_j = inv_k(CODE[7-j]); k = 4 at the leaves (128 nodes, 2 gates each per
line), 2 at levels 5, 6, 1 at levels 0..4. Static in operation; their only timing role is that a
Gray step switches one node between two taps at the same level (quiet window).

### dcdl (top)
IN -> T0 .. T255 (+ dummy); tree leaves take T(2i), T(2i+1); root n0_0 -> line_fine (FINE) -> OUT.
XREF: IN -> 8 mux nodes (same cells as the path, input A selected: S = VSS, SB = VDD, B parked at
VDD) -> line_fine (F = 000) -> XREF.

## Transistor count
4084: taps 257 x 6 = 1542, tree 255 x 8 = 2040, X reference 8 x 8 + 30 = 94, fine 30, gating 310
(51 or2_1/nor2b_1 + 1 buf_1), control 68 (8 buf + 8 inv).

## Measured, schematic view (ngspice 45, kit sections tt/ss/ff, 5 ps max step, reltol 1e-4, chgtol 1e-16, KLU)
Full line (`design/bench/mk_line.sh`): IN shaped by two kit inv_2 from a two-pulse source at 160 MHz
spacing (50 %), delays of the second pulse's edges (IN 50 % to OUT 50 %), OUT and XREF loaded with 10 fF,
FINE = 0. Codes run: 0, 1, 255 (a full-line transient costs 12-55 ns of simulated time each, see cost).
The tt and ss line runs used wp_nand = 1.085, the ff run and the committed default 1.077 (the full-line
dpw at tt read 0.15 % above the 16-tap chain's, so the default was moved to centre it; the tap delay
moves by < 0.1 %). Tap-chain figures: `mk_tapchain.sh` (24 taps, leaf mux loads, taps 4..20).

| figure (limit / aim) | tt | ss | ff |
|---|---|---|---|
| mean tap (D(255)-D(0))/255, ps (58.8..190; aim ff >= 64, ss <= 160) | 99.7 (r 99.2 / f 100.2) | 143.5 (r 143.3 / f 143.7) | code-255 run stopped at the time box; chain 69.9 |
| tap, 16-tap chain, wp_nand 1.077, ps | 99.9 | 143.8 | 69.9 |
| step 0->1 rise / fall, ps (29.4..190) | 98.6 / 100.2 | 142.9 / 143.8 | 69.3 / 69.7 |
| D(0) rise / fall, ps | 853.8 / 891.9 | 1278.4 / 1287.4 | 609.0 / 656.6 |
| selector D(0) - tap, rise / fall, ns (<= 1.5 pex; aim <= 1.05 ss sch) | 0.754 / 0.792 | 1.135 / 1.144 | 0.539 / 0.587 (D(0) - chain tap) |
| XREF delay rise / fall, ps | 748.4 / 788.8 | 1123.5 / 1136.9 | 536.1 / 586.1 |
| D(0) - XREF, ps (line.ins adds Y's inverter; <= 1.2 ns) | 105 / 103 | 155 / 151 | 73 / 70 |
| taps' own dpw, % of tap, full line T0 -> T255 (wp_nand 1.085) | +0.96 | +0.27 | not run |
| taps' own dpw, % of tap, 16-tap chain, wp_nand 1.077 (+-0.75) | +0.32 | -0.31 | -0.27 |
| dpw_sel: spread of PW(OUT) - PW(T_code) over codes 0, 1, 255, ps (<= 10) | 1.0 (41.6, 41.8, 42.6) | 1.9 (15.9, 15.9, 17.8) | not runSEL |
| PW(OUT) - PW(XREF) at code 0, ps | -2.3 | -4.4 | -2.5 |
| step 127 -> 128 (root switches), rise / fall, ps, wp_nand 1.077 | 104.2 / 106.0 | - | - |
| taps' own dpw, full line T0 -> T127, wp_nand 1.077, % of tap | +0.49 | - | - |
| fine range FINE 7 - 0, rise / fall, ps | 116.3 / 126.7 | 167.2 / 172.0 | 85.2 / 100.4 |
| fine range, % of the tap (100..150) | 117 / 127 | 117 / 120 | 122 / 143 |
| fine steps min..max, rise / fall, ps (1..28) | 16.3..16.8 / 17.8..18.3 | 23.4..24.3 / 24.1..25.0 | 12.0..12.3 / 14.2..14.5 |
| VDD current at 100 MHz, lock code, uA (<= 450) | 175.6 (code 42, D = 5.05 ns) | 125.3 (code 27, D = 5.16 ns) | not run (estimate from tt, C V f x toggling taps 80/58: ~270-300) |
| sleep current, IN high, uA (<= 0.25 at ss 100 C) | 0.028 | 0.209 | not run |

The fine-stage figures come from `mk_fine.sh` (tap -> two line_muxr -> line_fine -> 10 fF, each FINE
code), the same cells and loads as after the tree's root; `mk_path.sh` (tap -> 8 levels -> fine -> OUT)
agreed with the full line's selector delay within 10 ps.

Monotonicity: only codes 0, 1, 255 were simulated on the full line; the steps are one tap each by
construction (every code's path is the same cells: one tap more, the same 8 nodes, the same fine stage),
the 127 -> 128 step (root switches) was run at tt: 104.2 / 106.0 ps; the group boundaries (gating)
have not been simulated.
Glitch bench (line.glitch): not run.

Monte Carlo (tt_mm, 30 runs, seeds 11 and 101 x 15, `setseed` + `mc_source`), PW(OUT) - PW(XREF) at
code 22 (D = 3.06 ns, the 160 MHz lock code), on a reduced netlist (`mk_mcr.sh`: taps T0..T22 with their
leaf mux loads, the selected path's 8 nodes and fine stage, and the X reference; the rest of the line
only loads the gated taps and does not switch in this path): mean +0.8 ps, sigma 28.0 ps, so mean +-3
sigma = -83 / +85 ps against +-10 ps (row line.pw_mc): NOT MET, by far. Where it comes from (sigma of
each part's pulse-width change, ps):

| part | sigma ps |
|---|---|
| 23 taps (46 stages, T0 -> T22) | 14.8 (2.2 per stage) |
| selected path: levels 7,6 / 5,4 / 3,2 / 1,0 / fine + output | 8.4 / 9.4 / 9.4 / 2.0 / 5.6 (total 15.4) |
| X reference: levels 7,6 / 5,4 / 3,2 / 1,0 / fine + output | 7.4 / 8.1 / 9.0 / 2.0 / 6.3 (total 17.2) |

A minimum clocked-inverter node (four 0.42/0.84 devices, two in series per edge) is the worst stage,
about 5-7 ps each; the 3x root nodes about 1.4 ps each. Upsizing done: fine driver 0.5/1.0 -> 1.0/2.0
(fine stage 13.4 -> 6 ps), root levels 2x -> 3x and three levels instead of two (sigma 31.8 -> 28.0 ps
on the same seeds). What remains cannot reach +-10 ps at 3 sigma: the taps alone are 14.8 ps sigma
(3 sigma 44 ps) and pulse-width sigma falls only as 1/sqrt(area), so the taps would need ~20x the
device area (and current) to reach 3.3 ps. Options for the lead: (a) a larger X-reference copy (a
scaled copy of the 8 nodes and fine stage, k x every width: same delay and pulse width, sigma/sqrt(k))
and 2x tree nodes at levels 3..5 would take the common-path part from ~23 to ~12 ps, total ~19 ps
sigma; (b) the row's limit needs a budget revision (it is 1/8 of what a ~25-stage min-device path
gives here) or a duty calibration that absorbs the static mismatch.


## Simulation cost
Full line 4084 transistors, one thread, KLU, 5 ps max step, trimmed model library
(`design/trimlib.tcl`: the FET types and bins the netlist uses, written into the run folder from the
kit; identical delays to the full library on an 8-level test, 1.5 s against 5.4 s per run):
- no bypass: 15.7 s of wall time per simulated ns (code 0, 12.2 ns, 191 s, 1.1 GB), tt;
- `.options bypass=1`: 13.6 s/ns in a run beside it (-13 %; both with the machine loaded by other
  jobs, load average ~10 on 8 cores, so the ratio is rough); delay difference 0.01 ps (745.78 vs
  745.77 ps). Later runs under heavier load: 17.9 s/ns (ss, 100 ns, 1789 s) and 24.5 s/ns (tt, 86 ns).
- bypass=1 is NOT safe here: at ff (-40 C, 1.98 V) its DC operating point came out wrong (IN 0.91 V,
  T0 1.25 V, OUT 0.95 V with the source at 0 V; without bypass 0 V everywhere) and the first edges of
  the transient were spurious (negative "delays"). The ff runs were redone without bypass; the ss sleep
  current was re-checked without bypass (0.2090 uA, same as with it).
- A code-255 delay run is 12 ns + 256 taps ~ 30-55 ns of simulated time: 8-25 minutes. Memory
  1.1-1.5 GB per transient, 3.7-3.9 GB when one deck runs five analyses (vectors kept).


## Against the architecture (for the lead)
- Nothing found wrong with the tree, the Gray wiring or the gating: the generator checks that the
  tree selects gray2bin(CODE) for all 256 codes, `checklogic.tcl` that GE_h = [n>>3 >= h-1] for all
  32 words and that each +-1 step moves one enable at most.
- line.pw_mc (+-10 ps at 3 sigma) is out of reach for any line of near-minimum devices (above).
- Selector delay: 1.14 ns at ss sch, 90 ps over the 1.05 ns aim (limit 1.5 ns extracted). The 8 levels
  of stacked (clocked) inverters are ~0.84 ns at ss and the fine stage + output ~0.30 ns. TG+inverter
  nodes at levels 0..6 (`ntg=7`, in the generator) would take ~60 ps off; the root wires in layout
  decide whether it is needed.
- Leaves on M instead of Y (tried, `leaf_m=1`, root node driving the fine loads, no fine driver):
  rise/fall 1120/1198 ps at ss, not better, and it unbalances the tap loads; not used.

## Open
- Not simulated on the full line: steps at group boundaries (7 -> 8, 15 -> 16),
  every code's monotonicity, code changes (glitch bench), FINE = 7 on the full line (the fine figures
  are from the stage bench).
- dpw at tt on the full line was +0.96 % with wp_nand 1.085 (chain: +0.80); with the default 1.077
  the full line gave +0.49 % (T0 -> T127); ss and ff on the full line with 1.077 not run (chain -0.31 /
  -0.27 %, and the full line read ~0.15 % above the chain at tt and ss).
- ff full-line code 255, 100 MHz current and sleep point: the run was stopped at the time box (the
  machine was loaded; no-bypass ff ran at ~45 s per simulated ns). ff tap from the chain: 69.9 ps.
- Sleep current at ss 0.209 uA of 0.25: which part leaks most (the 52 kit gating cells, the 16 control
  cells, the taps) was not split.
