# lvlshift — 3.3 V → 1.8 V clock input level shifter with enable

Pins (symbol order = `.subckt` order = Magic port index 1..6):
`VDDH VDD VSS CLK_IN EN CLK_OUT`

| pin | domain | function |
|---|---|---|
| VDDH | 3.0–3.6 V board rail | supply of the receiver and of the EN up-shifter |
| VDD | 1.62–1.98 V core | supply of the down-converter and of the output buffers |
| VSS | ground = substrate | common ground |
| CLK_IN | 0..VDDH | board clock |
| EN | 0..VDD | core-domain enable, active high |
| CLK_OUT | 0..VDD | clock for the delay line, in phase with CLK_IN (bench load 10 fF) |

## Circuit (`lvlshift.sch`)

```
EN ─[MEIN/MEIP 01v8 inv]─ ENB
EN, ENB ─[MUN1/MUN2 HV nfets + cross-coupled MUP1/MUP2 HV pfets, VDDH]─ ENH (0..VDDH), ENHB
CLK_IN, ENH ─[NAND: MNPA‖MNPB pull-up, MNNA–MNNB stack, g5v0d10v5 on VDDH]─ X (0..VDDH)
X ─[down-converter on VDD: MDP (HV pfet), MDN (HV nfet, gate X) over MDC (HV nfet, gate = VDD)]─ Y (0..VDD)
Y ─[MB1 01v8 inv]─ Z ─[MB2 01v8 inv]─ CLK_OUT
```

Four inversions (NAND, down-converter, two buffers): CLK_OUT is in phase with CLK_IN.
EN = 0 → ENH = 0 → X held at VDDH by MNPB, the NAND stack is open (MNNB off) → Y = 0,
CLK_OUT = 0. No rail carries more than leakage, also while CLK_IN keeps toggling (its
edges only couple charge in and out of X; net current ≈ 4–7 nA, see below). The up-shifter
is a latch: zero static current in both states.

One change against the proposal: **MDC**, an HV nfet with its gate tied to VDD, in series
under the down-converter's pull-down MDN. Without it the pull-down is driven with
Vgs = VDDH while the pull-up MDP only gets Vgs = −VDD, so the falling edge of Y got faster
with VDDH and with the corner, and the duty distortion moved by ~1 % over VDDH and
corners. With MDC the pull-down current is set by a VDD-gated device, like the pull-up,
and the spread collapsed to ±0.25 %. (MDC is an ordinary kit device; no ideal element.)

### Devices (all nf = 1, m = 1; W/L in µm)

| name | device | W / L | role |
|---|---|---|---|
| MEIN / MEIP | nfet_01v8 / pfet_01v8 | 0.42 / 0.15, 0.84 / 0.15 | EN inverter (ENB) |
| MUN1, MUN2 | nfet_g5v0d10v5 | 1.0 / 0.5 | up-shifter input pair (EN, ENB) |
| MUP1, MUP2 | pfet_g5v0d10v5 | 0.42 / 1.0 | up-shifter cross-coupled loads (weak: EN at 1.62 V must win at VDDH 3.6 V) |
| MNPA | pfet_g5v0d10v5 | 12.5 / 0.5 | NAND pull-up, gate CLK_IN |
| MNPB | pfet_g5v0d10v5 | 0.42 / 0.5 | NAND pull-up, gate ENH (holds X high when disabled) |
| MNNA | nfet_g5v0d10v5 | 5.0 / 0.5 | NAND stack, gate CLK_IN (output side) |
| MNNB | nfet_g5v0d10v5 | 5.0 / 0.5 | NAND stack, gate ENH (ground side) |
| MDP | pfet_g5v0d10v5 | 8.0 / 0.5 | down-converter pull-up (source and well on VDD) |
| MDN | nfet_g5v0d10v5 | 2.0 / 0.5 | down-converter pull-down, gate X |
| MDC | nfet_g5v0d10v5 | 2.0 / 0.5 | series device, gate VDD: VDD-level pull-down drive |
| MB1N / MB1P | nfet_01v8 / pfet_01v8 | 1.25 / 0.15, 1.95 / 0.15 | buffer 1 (Y → Z) |
| MB2N / MB2P | nfet_01v8 / pfet_01v8 | 1.35 / 0.15, 3.2 / **0.18** | buffer 2 (Z → CLK_OUT) |

### Sizing rationale
* **Input threshold centred**: MNPA : (MNNA–MNNB stack) = 12.5 : 5 puts the NAND switching
  point at 49.2 / 50.0 / 50.8 % of VDDH (tt, VDDH 3.0 / 3.3 / 3.6 V), 50.7–52.1 % (ss),
  48.1–50.1 % (ff). The DC threshold of the whole chain is 49–55 % of VDDH.
  With a centred threshold the edge timing does not depend on where the ramp is sliced.
* **Edge balance**: every edge passes one HV n, one HV p, one 01v8 n and one 01v8 p device
  (rise: MNNA/B, MDP, MB1N, MB2P; fall: MNPA, MDN+MDC, MB1P, MB2N); with MDC both
  down-converter edges have VDD-level drive. The remaining widths (MDN/MDC, MB1, MB2) were
  set by a Nelder–Mead search minimising the worst |duty distortion| over tt/ss/ff ×
  VDDH 3.0/3.6 V at 160 MHz, for the schematic and for the schematic plus lumped wiring
  capacitance, then re-checked on the extracted layout.
* **Speed with parasitics**: the NAND drives the large MDP gate, and the slow edge of Y waits
  for X to fall below VDD − |Vtp|; the NAND is sized up (nfets ×2.2, pfet ×4.5 against the first cut, the pfet also for the
  threshold) so that the extracted ss delay stays below 625 ps (ls.tpd_*: 604 ps worst).
* **Sleep leakage (MB2P at L = 0.18 µm)**: with EN = 0, Y = 0, Z = VDD and CLK_OUT = 0, so
  MB2P is off with |Vds| = VDD. The kit's pfet_01v8 bin at L = 0.15 µm leaks far more than
  the next lengths (3.2 µm wide, ff 100 °C, 1.98 V: 238 nA at L = 0.15, 46 nA at 0.16, 11 nA
  at 0.17, 2.2 nA at 0.18, 0.2 nA at 0.20); it was the whole VDD sleep current (0.238 µA at
  ff 100 °C; MB1N, MEIN, MDP together < 0.13 nA). At L = 0.18 µm MB2P keeps W = 3.2 µm (on
  current −23 % at ss, but its gate load on Z is only +12 %; wider MB2P at 0.18 µm or a
  pfet_01v8_hvt MB2P cost more delay through the larger Z load), and MB1N is widened
  1.1 → 1.25 µm to give back the rising edge, which puts dd back where it was
  (pex −0.27 … +0.19 %). VDD sleep current now ≤ 2.4 nA at every corner (sch and pex).
* **Up-shifter**: MUN (1.0/0.5) must pull ENH/ENHB low against MUP (0.42/1.0) with
  Vgs = 1.62 V (ss) against Vsg = 3.6 V: ENH follows EN within 0.6–1.3 ns at all corners.

## Figures
The figures that gate this block are the generated ones: `make` (or `make check` on results
already built) prints every row of spec/spec.tsv for lvlshift at tt/ss/ff, schematic and
extracted (build/summary.txt), and `make long` at every corner.  Design-time observations
that no bench repeats (notes of 2026-12-16, not maintained):
- Input edge time matters more than VDDH: at 160 MHz, 100 ps edges gave +0.03..+0.47 % duty
  distortion, 1 ns edges -0.18..-0.76 % (ss worst); the bench uses 300 ps.
- 200 mismatch runs (tt_mm, before the MB2P change): dd mean -0.115 %, sigma 0.046 %.
- Sleep leakage is one device: MB2P at L = 0.15 um leaked 238 nA at ff 100 C (0.2 nA at 0.20 um,
  2.2 nA at 0.18 um, for 3.2 um width); it is drawn at 0.18 um.
- Wiring adds ~30 % to the delay; sources of the NAND pull-up, MDP, MNNB, MDC and of the buffers
  are strapped to the rails in met1 (li straps alone cost ~35 ps at ss).
- ENH follows EN in 0.6-1.3 ns; CLK_OUT stays below 0.3 mV while disabled with CLK_IN toggling.

## Layout (`layout.tcl`)

Cell `lvlshift`, bounding box (0, 0)–(32.93, 27.51) µm (default parameters).
Buffer channel lengths are in the array `LB` (MB2P 0.18 µm, the rest 0.15 µm); the CLK_OUT
corridor stays on the ring line of the 0.15 µm column (MB2N) and the MB1P diffusion bottom stays
1.85 µm above the Y track, so the MB2P/MB1N change moved no pin, rail or bounding-box edge.
All devices are kit generator cells (`magic::gencell`, `guard 1`, nf 1), the rest is
li/met1/met2. Neighbouring HV devices of equal W share one guard-ring side; otherwise the
rings are 0.9 µm apart (partial overlap of generator contacts is not allowed, and HV nfets
sharing a ring violate hvntm.2 by 0.02 µm).

```
 west edge (x=0)                                              east edge (x=32.93): delay line
  VDDH ─met2─┐  ┌──────────── p+ ring (VSS) ─────────────┐
             └─►│  well A (VDDH): MUP2 MUP1 MNPB MNPA    │  well B (VDD): MDP
  EN inv (01v8) │   channel: met2 tracks X ENH ENHB CLK_IN EN ENB, met1 verticals
  CLK_IN, EN ──►│  HV nfets: MUN2 MUN1 MNNB MNNA   │ MDN MDC │──Y──► MB1 MB2 (01v8) ── CLK_OUT
                └────────────────────────────────────────┘                  VDD, VSS
```

Pins (label + port, index in symbol order), µm:

| pin | port | layer | box |
|---|---|---|---|
| VDDH | 1 | met2 | (0.00, 12.845)–(0.40, 13.245) west edge |
| VDD | 2 | met1 | (32.53, 27.11)–(32.93, 27.51) east edge (top VDD line) |
| VSS | 3 | met1 | (32.53, 6.835)–(32.93, 7.235) east edge (buffer VSS rail, tied to the p+ ring) |
| CLK_IN | 4 | met2 | (0.00, 9.11)–(0.40, 9.41) west edge |
| EN | 5 | met2 | (0.00, 8.51)–(0.40, 8.81) west edge |
| CLK_OUT | 6 | met2 | (32.53, 10.91)–(32.93, 11.21) east edge |

**The east edge faces the delay line** (CLK_OUT, VDD, VSS there). VDD also runs as a
0.4 µm met1 line along the top edge (y = 27.31) from the EN inverter to the east edge.

Guard-ring checker geometry (also published as cell properties, µm, default parameters):
* `hv_well_a` = 5.810 10.480 17.180 25.240 — HV n-well A (VDDH), bounding box of the merged
  wells of MUP2, MUP1, MNPB (shared rings) and MNPA (0.9 µm apart, wells overlap);
* `hv_well_b` = 19.680 10.320 22.760 20.940 — HV n-well B (VDD), MDP alone;
  well A to well B spacing = `::P(hv_gap)` = 2.5 µm (x 17.18 → 19.68);
* `pplus_ring` = 4.290 0.000 27.060 26.510 — outer box of the contacted p+ substrate ring,
  0.47 µm wide (psubdiff, continuous licon strip, li, continuous mcon strip, met1), ≥ 0.8 µm
  outside both HV wells and all HV nfet guard rings; tied to VSS.
* Each HV pfet also has the generator's contacted n+ ring inside its well; each HV nfet its
  own contacted p+ ring.
* `fault_ring_strap` = 27.110 6.920 27.470 7.150 metal1 — the middle of the met1 strap from the
  buffers' VSS rail (east pin) to the p+ ring, the ring's only metal path to VSS (the HV nfet
  rings and the EN inverter reach VSS through the ring).  Erased (the ring_strap fault), LVS
  still matches (extraction joins the ring to VSS through the substrate) and DRC is clean;
  flow/lvs.tcl's supply check fails ("supply VSS: 2 metal pieces ...").

Parameters: `::P(hv_gap)` (default 2.5 µm), `::P(guard_ring)` (default 1; 0 omits the p+
ring and its properties). The script draws with the shared helpers of flow/maglib.tcl
(`ml::begin um` ... `ml::end`: microns on the internal grid, the caller's snap/units restored); it moves the finished cell so the bounding box starts
at (0,0). Generator ring offsets used for placement (measured from the generator output):
ring centre to diffusion 1.015 / 0.655 µm (HV p, contact side / other side), 0.965 / 0.655
(HV n), 0.835 / 0.475 (01v8 p), 0.785 / 0.475 (01v8 n); side ring at L/2 + 0.815 (HV) or
L/2 + 0.715 (01v8).

## Sign-off
flow/drc.tcl (Magic drc(full) and KLayout), flow/guardring.tcl, flow/lvs.tcl and flow/pex.tcl
run on every `make`; their counts are rows so.* of the spec table.  `::P(hv_gap)=1.5` gives
Magic nwell.8 only (the hv_spacing fault); `::P(guard_ring)=0` is DRC clean and fails the
guard-ring check (the guard_ring_missing fault).

## Open points
* Duty distortion grows with slower input edges (−0.76 % at 1 ns edges, ss, 160 MHz).
