# Milestone 1 — hand analysis: architecture, lock algorithm and block budgets

This note settles the corrector's architecture and splits every binding row of the brief into
block budgets before the large blocks are drawn. Every figure comes from the project's own
results, named by spec row, or is derived here with its equation. The figures that depend on
measured data are recomputed on every run by `flow/budget.tcl` (`make budget`; CI prints it as
`build/budget.txt`), so this text quotes them from one run and points to the table that keeps
them current. Quoted figures come from `make` on this milestone's tree (2026-12-17; set short:
tt, ss, ff; schematic = sch, extracted = pex).

Notation: T is the input period (25 ns at 40 MHz, 6.25 ns at 160 MHz). H is the high time and
L = T − H the low time of the selected input polarity; A ≤ B are the thesis' names for the
shorter and the longer of the two. X is the widened clock (DDCC output) and Y the
delay-line clock; D is the delay of Y measured against X's reference (defined in s1). "tap" is
one coarse step of the line. A decision is one controller-clock cycle, which is two input cycles
at division ratio (DR) 2.

## s1 Architecture (what Ver.2 keeps, what changes)

```
CLK_IN (3.3 V) -> lvlshift -> CK -> duty-select mux (CK or !CK) -> DDCC (widens the high pulse) -> X
X -> coarse taps (8 bit) -> fine stage (3 bit) -> selector tree -> inverter -> Y
X -> copy of the selector path ------------------------------------------> X_ref
detectors:  rising pair  X_ref^ vs Y^   sampled-DFF pair (coarse) + sense amplifier (fine)
            falling pair X_ref_ vs Y_   sampled-DFF pair (coarse) + sense amplifier (fine)
            phase        CK^ vs replica(CLK_OUT)^, through the rising detector's PHASE_SELECT mux
Y -> output polarity (inverted when the inverted input is selected) -> CLK_OUT buffer -> CLK_OUT
```

Kept from the thesis (ddcc-thesis-65nm.txt, s3.2): the duty comes out as (A+B)/2 = T/2 from
aligning both edge pairs of X and the inverted, delayed X (Y); no half-cycle line. The inverted
input is selected when the input duty is above 50 % and the output is inverted with it; the
detectors are two-step (sampled D flip-flops coarse, sense amplifiers fine); after the duty is
corrected, PHASE_SELECT switches the rising detector to CK against CLK_OUT so the DLL aligns the
output to the input (thesis Fig. 3.5).

Changed, with the reason given in the section named:
1. The first lock aligns the edge pair with the shorter target, at most T/2 (s2). The duty-select
   decision falls out of it, before the search, instead of a second lock after it.
2. The inversion of Y sits after the line and its selector. The detectors see X through a copy of
   the selector path (X_ref). This cancels the selector's constant pulse stretch in the output
   duty (s4), and it takes the line's insertion delay out of the first-lock bound (s2).
3. A 3-bit fine stage sits under the 8-bit line and under the DDCC (s4, s5).
4. A replica of the shifter sits in the phase feedback path (s5).
5. The search is MVSAR (same chapter, s5.3.3): the brief's VSAR cannot meet 64 cycles (s3).

## s2 DLL range, first-lock target and the "never past two periods" bound

Edge algebra. Y = NOT(line(X)), so Y rises when X's falling edge leaves the line and falls when
X's rising edge does: Y^ = X_ + D and Y_ = X^ + D. Then:
- rising pair aligned (Y^ = X^ + T): D = T − H = L;
- falling pair aligned (Y_ = X_):    D = H.

Whatever the duty, one of the two targets is at most T/2: min(H, L) ≤ T/2.

Why the shorter pair. A sampled-DFF detector reads an edge pair only modulo T. For the rising
pair with target L, it reads "early" for D in [0, L), "late" for D in [L, T), and "early"
again for D in [T, T+L) (the pattern repeats with period T). The VSAR/MVSAR levels double the
searched range, from 31 taps up to 255. A level is entered only after the previous top read
"early", so the new top is below 2 × target. That keeps the top below T, where every reading is
unambiguous, only if the target is ≤ T/2.

For the polarity that the DDCC can widen (duty < 50 %), the rising target is L > T/2. A level
top can then land in [T, 2L), read "early", and send the search to a level past two periods, with
the harmonic lock L + T in range. The falling target H < T/2 of the same polarity cannot do this.

So each level probe reads both detectors at the level's top code, and the first pair that reads
"late" is the shorter one:
- the falling pair: the input duty is < 50 %, DUTY_SELECT = 0;
- the rising pair: the input duty is > 50 %. DUTY_SELECT = 1 then turns that rising target into
  the falling target of the inverted input, at the same code: no second lock.

Range. The longest first-lock target is T/2 at 40 MHz = 12.5 ns (50 % input). With ×1.2 for
the shifter's distortion (ls.dd, ±2 %) and mismatch, the range is 15 ns at the fast corner:
row line.range ≥ 15 ns, so the tap is ≥ 58.8 ps (line.tap min).

The slice's tap (dcdl.tap, measured) is 84.4 ps at ff sch and 95.0 at ff pex: 255 taps = 21.5 ns.

Level bound. Level K (1..4) searches codes 0..2^(4+K) − 1. With the targets above, every level
top stays below one period, except the first level at the highest frequency. There the top is
31 taps + 1.5 taps of delay difference (Y against X_ref: one tap and X's inverter), and it must
stay below 6.25 ns. Hence line.tap ≤ 190 ps.

The slice's tap is 222 ps at ss pex: its first level reaches 1.15 T at 160 MHz (printed as a
"finding" in the budget table). The 8-bit line (issue 7) therefore needs a faster tap at ss
extracted. The ss/ff ratio of this tap kind (2.3–2.6) still leaves ≥ 73 ps at ff, inside the
range bound.

Minimum target. The shortest target is 0.23 T = 1.44 ns at 160 MHz (25 % input, shifter −2 %).
It must lie above the code-0 delay difference of Y and X_ref: line.ins ≤ 1.2 ns.

Because X_ref carries a copy of the selector path, only a tap and an inverter remain in that
difference. The selector itself (0.71 ns for one 4:1 level at ss pex, slice) would otherwise
exceed it.

The argument is checked by running both searches decision by decision on an ideal sampled
detector (`flow/lockmodel.tcl`): 16 frequencies from 40 to 160 MHz × input duty 23–77 % in 1 %
steps, 880 points per tap. The budget table prints the result; from this build:

| tap | this search: locks / harmonic / fail, cycles, longest probe | the brief's VSAR on the thesis' rising pair |
|---|---|---|
| line.tap min 58.8 ps | 880 / 0 / 0, 24, 0.97 T | 853 / 0 / 27, 60, 1.44 T |
| line.tap max 190 ps | 880 / 0 / 0, 20, 0.99 T | 860 / 14 / 6, 60, 4.78 T |
| slice ff pex 95.0 ps | 880 / 0 / 0, 24, 0.98 T | 858 / 7 / 15, 60, 2.83 T |
| slice ss pex 222.1 ps | 715 / 110 / 55, 24, 8.66 T | 861 / 14 / 5, 60, 4.79 T |

Inside the window of line.tap the search always locks, never on a harmonic, and never probes a
period or more. Just past either end of the window it fails (tests/t_spec.tcl:
spec.lock_search_window). At 192.5 ps the first level passes one period at 160 MHz; below
48.7 ps the range falls short of T/2 at 40 MHz.

Levels reached (budget table "First lock per corner and frequency", 50 % input, A = T/2):

| corner/view | tap ps | 40 MHz | 80 MHz | 120 MHz | 160 MHz |
|---|---|---|---|---|---|
| ff sch | 84.4 | K=4 | 3 | 2 | 2 |
| tt pex | 141.9 | 3 | 2 | 1 | 1 |
| ss pex | 222.1 | 2 | 1 | 1 | 1 |

## s3 Lock: algorithm, cycles, LOCK, relock

Counts are in CLK_IN cycles at DR 2 (controller clock CLK_IN/2). Each decision takes one
controller cycle. The code changes at its start, the first input cycle flushes the line, and the
detectors sample in the second (s7).

- **Wake** (EN rises; supplies up, clock running): the shifter enables, the line fills, and the
  first valid decision is ready after 2 cycles (ctrl.wake ≤ 2).
- **DLL first lock, MVSAR**: one probe per level K at the level's top, both pairs read; then a
  (3+K)-bit SAR between the previous top and this one (5 bits at K = 1); then one judgement
  decision ("early" at c, "late" at c+1). That is 2 × (K + (3+K) + 1) cycles, or 24 at K = 4.
  - The brief's VSAR runs a full (4+K)-bit SAR and a judgement at every level: 2 × Σ(5+k)
    cycles, or 60 at K = 4, before the duty and phase steps.
  - It meets the row only up to K = 2 (budget table: first lock 94 cycles at ff, 40 MHz, with
    VSAR). This is why MVSAR is used: the issue allows it when VSAR cannot meet the row.
  - After this lock the DLL controller turns counter (reported row ctrl.dll_lock, measured on the
    loop model in issue 6).
- **DCC search**: a binary search on the DDCC coarse code over min(127, 1.2·A) codes, ≤ 7
  decisions, judged by the rising pair's detector.
  - The DDCC's coarse cell is the line's tap, so each DDCC code change is also added to the DLL
    code (feed-forward). The falling pair then stays aligned to within the steps' mismatch
    (ddcc.track ±2 %), and the DLL counter corrects the rest in the same decisions.
  - The probe stays monotonic while X's high time is below T. The first probe is at most
    A + 0.6·A ≤ 0.8 T, and later probes are at most T/2 + 0.3 A. The 1.2·A range covers
    (B−A)/2 ≤ 1.17·A for inputs down to 23 %.
  - Then the 3-bit fine searches of both stages run in parallel on the sense amplifiers.
  - Total 2 × (7 + 3) = 20 cycles (ctrl.dcc_lock ≤ 20).
- **Phase move**: PHASE_SELECT = 1 and the DDCC code freezes.
  - The required move is nearly a constant number of taps: the insertions (shifter, DDCC,
    selector, output) and the tap scale together with the corner.
  - The controller pre-moves by that constant, then runs a 3-bit search and a 3-bit fine search:
    2 × 6 = 12 cycles (ctrl.phase_lock ≤ 14).
  - A move below code 0 wraps by one period, using T in taps, known after the DCC lock as 2·D.
- **LOCK**: raised with the last phase decision when these hold:
  - the DLL's and the DCC's last fine decisions lay within ±1 fine step of their detectors' zero
    (they dither across it);
  - the phase detector's last two decisions have opposite signs.

  Each residual is then bounded by the budgets of s4 and s5, so LOCK means that the output meets
  top.duty_err and top.phase_err. LOCK stays high while tracking. It drops only when EN goes low,
  or after 8 consecutive phase decisions of one sign (lost lock), which starts a new search.

Total: 2 + 24 + 20 + 12 = 58 cycles at the worst point (ff, 40 MHz), against 64. The block rows'
shares sum to 2 + 26 + 20 + 14 = 62. top.lock_first counts CLK_IN cycles from EN rising
(supplies up, clock running) to LOCK.

Relock (top.relock, from EN rising after a sleep to LOCK): the codes, DUTY_SELECT and
PHASE_SELECT are retained. Wake takes 2 cycles, and two confirming phase decisions take 4, so 6
cycles with no drift (ctrl.relock_nodrift). That leaves 10 cycles for five counter steps of
drift, about 0.6 tap.

Taking the tap's temperature coefficient as about 0.15 %/°C (an assumption, to be measured on
the tt_hot and tt_cold corners of `make long`), that is about 4 °C of drift at 40 MHz, where
D = T/2 ≈ 100 taps at tt, and about 15 °C at 160 MHz (≈ 25 taps): a condition of the
datasheet. A wake with no valid code (never locked, or EN dropped during the search) restarts
from minimum delay.

FAIL: raised when the last level's top (255) still reads "early" on both pairs (the input is
slower than the range), or when the SAR ends at code 0 with "late" (the input is faster than the
minimum delay). The loop then waits with LOCK low, and retries on the next EN rising or after
256 cycles.

## s4 Duty-error budget; DDCC range and resolution; the fine stage

Let Qx and Qy be the constant pulse stretches (the high-time increase) from X to the two compared
signals. Qy is counted on the pulse that becomes Y's high time, which is X's low pulse through
the inversion.

Aligning both pairs gives X_ref's and Y's high time = (T + Qx + Qy)/2, so the output duty error
from stretches is (Qx + Qy)/2T. With the inversion after the selector, Qy = Q_inv − (n·w + Q_sel)
and Qx = Q_sel: the selector's stretch cancels. This is the reason for the X_ref copy and the
inverter's place.

Residual misalignments leave the high time off by (e1 − e2)/2, that is ±(e1 + e2)/2T of duty, as
in the thesis:
- e1, the DLL residual: fine step + detector offset;
- e2, the DCC residual: DDCC fine step + DCD offset.

Parts at 160 MHz, where every part in ps weighs most (spec/budget.tsv, generated table
"top.duty_err"):

| part | block rows (limit) | share % | analysis % |
|---|---|---|---|
| e1/2T | line.fine_step 28 ps, det.pd_offset 12 ps | 0.32 | 0.32 (fine = slowest tap/8 = 27.8 ps) |
| e2/2T | ddcc.fine_step 28 ps, det.dcd_offset 12 ps | 0.32 | 0.32 |
| line pulse-width change at DCC lock: the line holds T/2, n·w/2 = T·w/4 | line.dpw 0.75 % | 0.19 | 0.16 (dcdl.dpw 0.62 % at ff pex) |
| selector spread over codes /2T | line.dpw_sel 10 ps | 0.08 | 0.03 (dcdl.dpw_sel) |
| phase move Δ·w/T, Δ = DDCC + selector + output + shifter ≤ 3.0 ns | line.dpw, ddcc.ins, line.sel, out.delay, ls.tpd_rise | 0.36 | 0.22 |
| uncancelled stretch (Qx+Qy)/2T | ddcc.qmatch 25 ps | 0.20 | – |
| output path | out.pwchg 15 ps | 0.24 | – |
| mismatch 3σ, line/2 + output | line.pw_mc 10 ps, out.pw_mc 5 ps | 0.16 | – |
| sum | | 1.87 ≤ 2 | |

At 40 MHz the ps parts weigh a quarter as much. The T-proportional parts (T·w/4, the phase move)
are the same in % or smaller. The per-corner table "Duty error per corner" gives 0.34–0.45 % at
40 MHz and 1.17–1.32 % at 160 MHz over tt/ss/ff, sch and pex, with the unbuilt parts at their
limits.

The shifter's own distortion (ls.dd, measured −0.27..+0.25 %) is before X and is corrected by the
loop. It only widens the input range the DDCC must cover.

The fine stage is needed. With the coarse tap alone, e1 ≥ tap/2 with a dither of one tap. At
line.tap ≤ 190 ps that is up to (190 + 12)/2T = 1.6 % of the duty budget, and the phase
quantization alone is 190/6250 = 3.0 % > 2 %. A 3-bit fine stage (8 steps, range 1–1.5 taps at
the same corner: line.fine_range) brings the step to ≤ 28 ps. It is a load-switched
(digitally-controlled-capacitance) stage as in the thesis (s2.1.1), whose step tracks the tap over
corners because both are the same kind of inverter load. The same holds for the DDCC.

DDCC range: (B − A)/2 at 40 MHz and 25 % is 6.25 ns. With the shifter's ±2 % the input can be
23 %, which gives 6.75 ns, plus 0.25 ns for the paths' pulse-width changes: ddcc.range ≥ 7.0 ns at
the fast corner. That is 127 coarse codes of the line's tap (≥ 58.8 ps: 7.47 ns), 7 bits, plus a
3-bit fine stage of ≤ 28 ps (ddcc.fine_step).

## s5 Phase-error budget

Phase error is CLK_IN rising (at VDDH/2) to CLK_OUT rising (at VDD/2), modulo T, as a % of T.

Without a replica, the shifter (ls.tpd_*: 230–605 ps measured) sits outside the loop: 9.7 % of
6.25 ns. So the phase detector compares CK with CLK_OUT passed through a replica of the shifter.
Its tracking error is what remains.

The replica is the shifter's 1.8 V back end (down-converter and buffers, drawn alike) and a 1.8 V
delay sized to the HV receiver at tt. The shifter's delay moves only ±8 ps over VDDH 3.0–3.6 V
(ls.tpd_*, all corners). Its ss/ff ratio (2.07 pex) against the 1.8 V tap's (2.34 pex) gives an
estimated +35/−20 ps at ss/ff after matching at tt (tt pex 400 ps scaled by the tap's
ss/tt 1.56 and ff/tt 0.67, against the shifter's 596–604 and 271–291 ps): row rep.err ±40 ps, and rep.err_mc ±50 ps with
mismatch.

| part | block rows (limit) | share % at 160 MHz |
|---|---|---|
| DLL fine quantization | line.fine_step 28 ps | 0.45 |
| phase detector offset + dead zone, 3σ | det.pd_offset 12 ps | 0.19 |
| shifter replica tracking, mismatch included | rep.err_mc 50 ps | 0.80 |
| detector input skew (PHASE_SELECT mux) | det.path_skew 10 ps | 0.16 |
| detector tap point to the CLK_OUT pin | out.tap_skew 5 ps | 0.08 |
| sum | | 1.68 ≤ 2 |

The output buffer is inside the loop: the detector taps CLK_OUT at the pin's net. Only the tap
point to the pin is outside.

The phase move (s3) is the sum of DDCC insertion (ddcc.ins ≤ 0.5 ns), selector (line.sel ≤
1.5 ns), output (out.delay ≤ 0.4 ns) and the shifter replica (≈ ls.tpd ≤ 0.625 ns): ≤ 3.0 ns.

## s6 Current, sleep current, area per block

Switched capacitance. The slice draws 24–25 µA extracted at 100 MHz (dcdl.idd, new bench
dcdl_slice/power, checked by the independent deck). That is 6.35 µA per tap including its
selector path, or C = I/(V·f) = 32 fF switched per tap at ff.

Ungated, the 255 + 127 taps of the two lines would draw 2.4 mA, above the whole budget. The
unused taps must therefore be gated: the line's taps beyond the selected code and the DDCC's
beyond its widening (thesis s2.2.1 uses its AND cells for this).

Gated, at 100 MHz, the line holds T/2 = 5 ns: about 52 taps toggle at ff pex, plus 8 for the
fine stage and selector. The DDCC widens by at most 0.27 T = 2.7 ns: about 29 taps, plus 8.

1.8 V current at 100 MHz (top.idd 1.5 mA; the budget table "top.idd"):

| block | row | share µA | analysis / measured µA |
|---|---|---|---|
| shifter | ls.idd_en | 150 | 9.0 measured |
| 8-bit line, gated | line.idd | 450 | 380 (taps × slice current) |
| DDCC, gated | ddcc.idd | 250 | 234 |
| detectors (4 DFF + 2 SA per decision) | det.idd | 150 | – |
| controller (50 MHz clock) | ctrl.idd | 200 | – |
| output path (10 fF load) | out.idd | 100 | – |
| shifter replica | rep.idd | 50 | – |
| sum | | 1350 ≤ 1500 | |

Sleep current (top.i_sleep 2 µA, both rails, worst of tt/ss/ff, ss 100 C being the hottest).

The slice parked with IN low leaks 10.1 nA at ss 100 C, and 1.0 nA parked high (dcdl.istat,
istat_lo). The lines are therefore parked high: 64 slices give 0.065 µA instead of 0.65 µA.

| block | row | share µA | analysis / measured µA |
|---|---|---|---|
| shifter, VDD + VDDH | ls.istat_vdd + ls.istat_vddh | 0.4 | 0.0003 measured |
| 8-bit line, parked high | line.istat | 0.25 | 0.065 |
| DDCC | ddcc.istat | 0.1 | 0.032 |
| detectors | det.istat | 0.08 | – |
| controller, codes retained | ctrl.istat | 0.9 | ~0.85 estimate* |
| output path | out.istat | 0.04 | – |
| shifter replica | rep.istat | 0.03 | – |
| sum | | 1.8 ≤ 2 | |

\* The controller is not built yet. The estimate takes about 50 flops and 200 gates at the kit
Liberty's leakage for ss 100 C (sky130_fd_sc_hd__dfrtp_1 18.8 nW ≈ 11.8 nA at 1.6 V, 50 of them
0.59 µA; nand2_1 2.3 nW ≈ 1.4 nA, 200 of them 0.28 µA). It is the largest share and the tightest. The loop-model issue synthesizes the
controller and reports its cell count.

Area (stretch row top.area 0.06 mm²), from the layouts' bounding boxes (flow/layout.tcl records
them):
- shifter 0.0009 mm²;
- slice 206 µm² per 4 taps with selector, so the 8-bit line ≈ 64 slices × 1.15 (selector tree)
  = 0.015 mm², and the DDCC half of that;
- controller ~0.0032 mm² (estimate);
- detectors, output and replica ~0.0015 mm².

With 30 % wiring that is ≈ 0.037 mm² (printed by the budget table).

## s7 The controller's algorithm (the contract for the controller RTL, issue 6)

States, in order. Codes change only at a controller-clock edge, in the quiet window below.

1. SLEEP (EN low):
   - the controller clock stops;
   - the codes (DLL coarse/fine, DDCC coarse/fine), DUTY_SELECT, PHASE_SELECT and VALID are
     retained;
   - the line and DDCC inputs are parked high, the detectors are disabled;
   - CLK_OUT is held low by the output gate, LOCK and FAIL are low.
2. WAKE (EN rising): 2 input cycles for the shifter and line fill. If VALID, go to TRACK
   (relock). Otherwise clear the codes (minimum delay), set PHASE_SELECT = 0, and go to LEVEL
   with K = 1.
3. LEVEL(K): set the DLL code to 2^(4+K) − 1 (DDCC code 0), then one decision with both sampled-DFF
   pairs:
   - falling pair "late": DUTY_SELECT = 0, go to SAR(K);
   - rising pair "late" (and falling "early"): DUTY_SELECT = 1 (input and output inverted), go
     to SAR(K);
   - both "early": K = K + 1, or FAIL after K = 4.
4. SAR(K): a binary search of the DLL code between 2^(3+K) and 2^(4+K) − 1 (0..31 at K = 1) on
   the falling pair's sampled DFF: "early" raises the delay, "late" lowers it. Then JUDGE: one
   decision at c+1 must read "late". Otherwise restart SAR(K) once, then FAIL.
5. DCC: a binary search of the DDCC coarse code over min(127, 1.2·c) on the rising pair's sampled
   DFF. Each DDCC change is added to the DLL code (feed-forward), and the DLL counter steps ±1 on
   the falling pair in the same decision. Then FINE: the detectors switch to the sense amplifiers,
   and 3-bit searches run on the DLL fine code (falling pair) and the DDCC fine code (rising pair).
6. PHASE: PHASE_SELECT = 1, the DDCC code freezes, and the rising detector compares CK with
   replica(CLK_OUT). Pre-move the DLL code by the design constant (wrapping by one period when
   below 0), then a 3-bit coarse search and a 3-bit fine search on the sense amplifier. Then LOCK,
   VALID = 1, the output gate opens, and go to TRACK.
7. TRACK: an up/down counter on the combined DLL code (fine, then coarse), one step per decision,
   on the phase sense amplifier; it holds while the last two decisions differ. After 8
   same-direction decisions, drop LOCK and go to LEVEL from the current K.

Quiet window:
- **Tracking and fine steps** (|Δcode| ≤ 1 tap): a change from code k to k' is glitch-free when
  no edge is between taps k and k'. The window runs from (|k' − k| + 1) taps after Y's edge to the
  next X edge's arrival at tap min(k, k'). It is ≥ 0.23 T − 2 taps wide (≥ 1.06 ns at 160 MHz).
  The code register is clocked inside it, by a clock derived from Y's edge. The DDCC likewise
  uses the window after X's falling edge has passed its taps.
- **Search steps** (large jumps): no such window need exist. The first input cycle after a change
  is a flush cycle that the detectors ignore, since they sample only in the second. CLK_OUT is
  held low until LOCK, so no runt reaches it. The line's delay stays below one period during every
  search (s2), so edges launched after the change are out before the second cycle.
- The line bench of issue 7 proves the tracking case at 127↔128, 255→0, 0→255 and 15→16
  (line.glitch).

Timing: one decision per controller cycle at 80 MHz (the 160 MHz input / 2). The controller's
slow-corner setup slack must be ≥ 0 (ctrl.setup_slack).

Issue 6 built this algorithm in RTL and closed the loop on a calibrated behavioural model; what
the model showed changed several points of this section (a level 0, the polarity read at the end
of the search, the DDCC's base tap, reference-clocked sampled detectors, the DCC search probing
the middle of its range, the judgement on the sense amplifier, the controller's clock, a
half-period phase choice, checks in the fine searches). docs/loop-model.md ("The controller's
algorithm as built") gives each change with the run that found it; the limits of this section's
block rows are unchanged.

## s8 Where the numbers live; open points

- The block rows of spec/spec.tsv (kind block) carry every limit above with a one-line reason
  naming its section here. spec/budget.tsv states how each block row adds into its binding row.
  `flow/budget.tcl` checks that the shares fit the brief (a gate: a case just past fails, just
  inside passes, tests/t_spec.tcl) and prints the analysis and measured figures.
- The brief's rows are confirmed as written (revision column). None is eased, and the one-time
  revision is not used.
- spec/unmet.tsv lists every block row of a block not yet built, every cell, bench, fault and
  hand-over view (spec/deliverables.tsv), and the next release.

Open points for the next issues:
1. The 8-bit line needs a tap ≤ 190 ps at ss extracted (the slice's is 222), a selector tree
   ≤ 1.5 ns, and an insertion difference ≤ 1.2 ns (issue 7: built, Gray-addressed tree,
   docs/report.md; issue 13: measured in CI, the extracted ss corner in make long: tap 247 ps,
   selector ~2.4 ns there, both missed and listed).
2. The replica's tracking (±40 ps) is an estimate from two measured ratios, not yet a circuit.
3. The controller's sleep leakage (0.9 µA share) is the tightest sleep part.
4. The duty is not re-corrected while the phase is tracked. The DDCC code is frozen after LOCK,
   and its drift is about 0.04 %/°C at 40 MHz and 25 % input. A periodic DCC refresh is a
   possible later change.
5. The DCC search's feed-forward depends on ddcc.track; its convergence within 20 cycles, with
   mismatch drawn into the tables, is to be shown on the loop model (issue 6).
