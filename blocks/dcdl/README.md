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
| bench | what | independent deck |
|---|---|---|
| delay | one low pulse (half a 160 MHz period) per code of `line_codes` (spec/conditions.tsv: CI both ends and every power-of-two boundary, `make long` all 256): delay of each edge, mean tap, each step, monotonicity, INL, range, selector delay, line.ins (Y against XREF), fine steps and range, the taps' and the selector's pulse-width change | edge (tt) |
| glitch | 127→128→127 and 15→16→15 in the middle of the quiet window at the highest frequency, 255→0→255 on a line settled high; every OUT edge paired with its IN edge | glitch_i (tt): against reference runs |
| power | VDD current at 100 MHz at the 40/100/160 MHz lock codes; asleep (IN high) at three codes | supply (tt) |
| mc | at the 160 MHz lock code: PW(OUT) − PW(XREF), the delay, the step (30 draws in CI, 200 with `make mc`) | edge (nominal) |
