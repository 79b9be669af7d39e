# dcdl_slice — 4-tap slice of the DLL's digitally controlled delay line

Pins (symbol order): `VDD VSS IN CODE[1:0] OUT`; netlisted as `VDD VSS IN CODE[1] CODE[0] OUT`.

## Circuit
```
IN -> x0 -> x1 -> x2 -> x3 -> xd (dummy tap: loads x3 exactly like a next tap; its Y, Z open)
      T0    T1    T2    T3          (tap outputs Y: only the next tap hangs on them)
      TB0   TB1   TB2   TB3         (isolated copies, tap pin Z: these go to the selector)

selector, one identical path per tap k (all kit sky130_fd_sc_hd cells, by reference):
  TB<k> -> xg<k> nor2_1 (A = TB<k>, B = EB<k>)  -> G<k>
        -> xe<k> einvn_2 (A = G<k>, TE_B = EB<k>) -> SN (shared by the four einvn outputs)
  SN -> xo clkbuf_2 -> OUT
decoder: xi0, xi1 inv_1 (C0B = !CODE[0], C1B = !CODE[1]); xn<k> nand2_1:
  EB0 = nand(C1B, C0B)  EB1 = nand(C1B, CODE[0])  EB2 = nand(CODE[1], C0B)  EB3 = nand(CODE[1], CODE[0])
```
EB<k> is low only for code k: it enables xe<k> and opens the gate xg<k> (G<k> = !TB<k>); for the
other codes G<k> is held at 0 and xe<k> is off. Polarity: TB (in phase with IN) -> nor2 -> einvn -> SN
(in phase) -> clkbuf_2 -> OUT in phase with IN. CODE 0 = one tap + selector (minimum delay); each
code step adds one tap.

Why the gate in front of each einvn: a plain einvn per tap (A = TB<k>) was tried first. In an einvn the
data transistors sit next to the output, so every *unselected* einvn whose input toggles swaps which
internal stack node hangs on SN (charge sharing). For code k the taps after k toggle while SN/OUT are
switching, the ones before k do not: the selector delay then changed with the code (schematic steps
rise 126-128 / fall 107-115 ps against a 132 ps tap, dpw_sel 45 / 53 / 40 ps at tt/ss/ff). With the nor2
gate the unselected einvn inputs stay static, SN sees the same load for every code, and the four paths
are the same cells, wired the same way (dpw_sel 0.2-0.4 ps in the schematic).

Why einvn_2 (not einvn_1): the einvn's pull-up is a stack of two hvt pfets; at ss_cold (ss, -40 C,
1.62 V) an einvn_1 pulled the extracted SN (four einvn outputs, clkbuf_2 input and the met1 line) up
516 ps after G fell but down 242 ps after G rose, and the slow SN rise also slowed clkbuf_2's rising
edge: PW(OUT)-PW(IN) was -237..-227 ps in the extracted view (schematic +8). einvn_2 doubles both stacks;
with it, and SN moved 0.38 um off the VGND rail (SN-VSS wiring cap 3.3 -> 2.0 fF), the selector's
rising and falling delays are close in every corner and view (see the generated table). The column
grows from 8 to 10 sites and the tap with it (only the tap-to-tap met1 gets 0.92 um longer).

`dcdl_tap` (pins `VDD VSS A Y Z`), non-inverting, A -> M -> Y:

| device | role | W / L (um) |
|---|---|---|
| M1 nfet_01v8, M2 pfet_01v8 | inverter 1, A -> M | n 0.42 / 0.225, p 1.0 / 0.175 |
| M5 nfet_01v8, M6 pfet_01v8 | inverter 2, M -> Y | n 0.42 / 0.225, p 1.0 / 0.175 |
| M3 nfet_01v8, M4 pfet_01v8 | isolation inverter, M -> Z (selector copy of Y) | n 0.42 / 0.15, p 1.0 / 0.15 |
| M7 nfet_01v8 (S=D=VSS), M8 pfet_01v8 (S=D=VDD) | dummy gate on A, same size as M3/M4 | n 0.42 / 0.15, p 1.0 / 0.15 |

Gate lengths were 0.25 / 0.19; shortened to 0.225 / 0.175 (layout `::P(ln)`, `::P(lp)`, same L in
`dcdl_tap.sch`) so that the window has margin in both views: sch ff 84.4 ps (>= 80), pex ss 221 ps
(<= 230). Tried on the way (sch ff / pex ss): 0.23/0.18 -> 84.8 / 227.9; 0.22/0.17 -> 82.0 / 214.7.

Load symmetry: M carries inverter 2 + the isolation gate; Y carries the next tap's inverter 1 +
its dummy gate (M7/M8), i.e. the same devices. The selector wiring hangs on Z, not on Y, so in layout
too both inverters of a tap see the same load (taps' own pulse-width change |dpw_rel| <= 0.64 %).

## Figures
The gate is the generated table: `make` prints every dcdl.* row at tt/ss/ff, schematic and
extracted (build/summary.txt).  Design-time notes (2026-12-16, not maintained): the kit
mux4_1 first used as selector had input paths 28-57 ps apart once laid out and stretched the
pulse by 300-660 ps; a plain einvn per tap (no nor2 gate) still gave a 40-53 ps spread in the
schematic, because an unselected einvn whose input toggles changes what hangs on the shared
node; with the nor2 gate the spread is a few ps.

## Layout (`layout.tcl`)
Three hd-style rows (2.72 um); row 1 flipped, sharing VPWR with row 0 and VGND with row 2:
```
row 2:            [tap][ . xn0 . . . ][ . xn1 . . . ][ . xn2 . . . ][ . xn3 . . . ][xi0][xi1][tap]
row 1 (flipped):  [tap][xe0 einvn|xg0 ][xe1    |xg1 ][xe2    |xg2 ][xe3    |xg3 ][xo clkbuf_2][tap]
row 0:            [tap][ x0        ][ x1        ][ x2        ][ x3        ][ xd (dummy) ]
x (um):           0  0.46       5.06         9.66         14.26        18.86         23.46
```
Each selector column (einvn_2 7 sites + nor2_1 3 sites = 10 sites = one tap, 4.60 um) sits right above
its tap with the same origin and the same wiring (drawn in one loop):
- TB<k>: via1 on the tap's Z strip, met2 up onto the VDD rail, along the rail, up to the nor2 A pin
  (kept over the Z strip itself and the rail: no coupling to the tap's M/Y; extracted 1.7 fF for every k);
- G<k>: nor2 Y -> einvn A on met1 inside the column;
- EB<k>: nand2 Y (row 2, above the column) -> met2 down to a met2 bar joining einvn TE_B and nor2 B;
- SN: each einvn Z (n-side contact) on one met1 line (y 4.56..4.82, 0.38 um below the VGND rail)
  running over the four columns to xo's A; no TB wire crosses it.
Code lines C1 / C1B / C0 / C0B are met3 tracks over row 2 (y 5.5 / 6.15 / 7.25 / 7.9 um). Row 2's
n-well is painted continuous across the row. VSS: bottom rail strapped to the row-1/2 VGND rail by met2
at x 0.2 um; VDD: middle rail strapped to the row-2 VPWR rail by met2 at x 23.23 um. OUT runs on met2
from xo down onto the bottom rail and along it to the right edge (off the dummy tap's input and T3).
`dcdl_tap` is drawn by the script (4.60 um = 10 sites, kept >= 10 sites whatever the gate lengths). Kit
cells are instanced by reference (`addpath` + `getcell`), and `gds write` copies them from the kit GDS.
Rows, rails, the n-well, the rail straps, vias and pins come from the shared helpers of flow/maglib.tcl
(`ml::rowset`, `ml::place`, `ml::rails`, `ml::nwell`, `ml::rail_strap`, `ml::via`, `ml::pin`).
Parameters: `::P(ln)`, `::P(lp)` (inverter gate lengths, default 0.225 / 0.175), `::P(lg)`
(isolation/dummy gate length, 0.15). (`::P(mx)`, the old mux x, is gone.)

Labels (plain, not ports): `T0`..`T3` on the parent's met1 right next to tap k's Y pad
(x = tap origin + 3.38..3.42 um, y 1.025..1.145), `M` inside dcdl_tap, and on the selector nets
`TB0..3`, `G0..3`, `EB0..3`, `SN`, `C0B`, `C1B`, so that extraction keeps their coupling caps (a net
without a plain-named node loses them after extresist). Nets inside the kit cells remain unlabelled.

Cell boundary (FIXED_BBOX): x 0..23.46, y -0.24..8.40 um. Ports (index = pin order):

| port | layer | box (um) | where |
|---|---|---|---|
| 1 VDD | met1 | 0..23.46 x 2.48..2.96 | rail shared by rows 0/1; top rail (7.92..8.40) strapped at x 23.23 |
| 2 VSS | met1 | 0..23.46 x -0.24..0.24 | bottom rail; row-1/2 rail (5.20..5.68) strapped at x 0.2 |
| 3 IN | met1 | 0..0.20 x 0.975..1.195 | left edge |
| 4 CODE[1] | met2 | 20.525..20.845 x 8.20..8.40 | top edge |
| 5 CODE[0] | met2 | 19.145..19.465 x 8.20..8.40 | top edge |
| 6 OUT | met2 | 23.26..23.46 x -0.16..0.16 | right edge (over the bottom rail) |

Fault site: `property fault_tap_open "8.485 0.975 10.110 1.195 metal1"` — the parent's met1 between
tap 1's Y pad and tap 2's A pad. Erasing it leaves T1 on tap 1 only and x2.A floating; LVS then fails
("net count differs, pin mismatch", checked on a copy in the build folder).
Fault site: `property fault_vss_strap "0.040 0.160 0.360 5.280 metal2"` — the met2 of the VSS strap
between its via pads. Erased, the row-1/2 VGND rail reaches VSS only through the tap cells and the
substrate: DRC clean, netgen matches, and flow/lvs.tcl's supply check fails (the vss_strap fault).
`::P(notaps)` lists rows drawn without their tap cells (default none); `notaps=2` leaves row 2's
p-diff more than 15 um from an n-tap of its well: Magic LU.3 (16 boxes) and nwell.4 fail, the
KLayout deck has no latch-up rule (the taps_missing fault).

## Sign-off
flow/drc.tcl, flow/lvs.tcl (kit cells at transistor level), flow/pex.tcl (T0..T3 keep their
names in the extracted netlist) run on every `make`; counts are rows so.* of the spec table.

## Open points
- The selector's insertion delay is larger in layout than in the schematic: SN is a 16.8 um met1 line
  (with the einvn-internal coupling about 9 fF of parasitics) driven by one einvn_2. It is the same for
  every code (it does not enter tap, step or dpw_sel); a shorter SN (xo in the middle of the columns)
  would cut it further if the loop latency matters.
