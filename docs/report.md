# What changed from the 65 nm thesis, and why

The reference is the "Ver.2" all-digital duty-cycle corrector of the thesis in
shared/reference/ddcc-thesis-65nm.txt (a 65 nm process, 1.0 V, 200-1066 MHz, input duty
20-80 %).  ZIDAL keeps its key idea (align the rising edges of X and inverted-X-delayed,
then widen X until the falling edges align: high time (A+B)/2 = T/2, no mirrored half-cycle
line) and ports it to SKY130 at 1.8 V for 40-160 MHz.  This report grows block by block;
every figure quoted here is printed by `make` / CI from the benches, none is hand-kept
(the tables below give the design intent and point to the rows).

## Input level shifter (`lvlshift`) - new, the thesis has none
The thesis clocks its corrector from an on-chip generator.  ZIDAL takes a 3.3 V board
clock (VDDH 3.0-3.6 V), so it needs a 3.3 V -> 1.8 V shifter in front of the delay line:
- Input side in g5v0d10v5 devices (3.3 V gate oxide), enclosed by a contacted p+ ring
  (and the n+ ring of each HV n-well), checked by flow/guardring.tcl.
- The receiver slices CLK_IN in the VDDH domain, sized so its threshold sits near VDDH/2:
  with finite board edges an off-centre threshold is what turns into duty distortion.
- An HV inverter powered from VDD converts the swing; 1.8 V buffers drive the line.
- EN (core domain) is shifted up to VDDH and gates the receiver, so a sleeping corrector
  draws leakage only on both rails even with the board clock running (the brief's 2 uA
  sleep row).
- Rise/fall balance: what remains is measured as duty distortion (spec row ls.dd) over
  VDDH 3.0/3.3/3.6 V, 40 and 160 MHz, tt/ss/ff, schematic and extracted; the corrector
  removes it later, the row keeps it inside the corrector's own +-2 % budget.
- Its delay sits outside the DLL loop (a replica must track it): row ls.tpd_* <= 625 ps.

## Delay cell and tap (`dcdl_slice`)
- Thesis: MUX-type DCDL with a coarse line (117 codes, 51 ps step at tt) and a fine line
  (32 codes, 2.75 ps), with a compensation code at band crossings.  ZIDAL's brief fixes an
  8-bit line (255 taps, 4 VSAR + 4 SAR bits) with uniform taps, which removes the
  coarse/fine band crossings (no compensation code, monotonic by construction).
- Range: 40 MHz needs Y's delay up to 0.8 T = 20 ns (duty 20 %), and the VSAR search may
  go towards two periods; the brief sets 255 taps >= 0.75 x 25 ns at the fast corner, so a
  tap must be >= 73.5 ps at ff (row dcdl.tap).  At SKY130 a minimum inverter pair is only
  ~62 ps at ff (shared/notes/measured-facts.md), so the tap is a pair of lengthened
  inverters (nfet L 0.225, pfet L 0.175) whose two stages see equal loads (the two edges
  then pass the same pair of inverters: a tap's own pulse-width change cancels to first
  order).  The window must hold in the schematic at ff and in the extracted layout at ss,
  where wiring adds ~30 %: the lengths were set for both.
- Resolution: a tap moves X's high time by tap/2 after the falling-edge alignment, so
  tap <= 250 ps keeps a step inside 2 % of 6.25 ns (row dcdl.tap max).  The ss/ff spread of
  SKY130 (~2.1x) leaves a window of 73.5..250 ps that a plain inverter pair fits.
- Pulse-width change: at lock Y passes n <= 0.8T/tap taps; their pulse-width change n*w
  shifts (A+B)/2 by n*w/2, so w <= 2.5 % of a tap uses half the 2 % budget (row dcdl.dpw,
  frequency independent).  The tap therefore drives the next tap and an identical dummy
  load on its inner node, and reaches the selector through its own isolation inverter.
- Selector: the kit sky130_fd_sc_hd__mux4_1 first used here had four input paths that
  differed by 28-57 ps once laid out (row dcdl.dpw_sel, 25 ps) and stretched the pulse by
  300-660 ps.  It was replaced by four identical kit-cell paths: per tap a nor2 (holds an
  unselected path still) and a tri-state inverter einvn onto one shared node, a one-hot
  decoder of CODE (inv + nand2) and a clkbuf output.  The selector's share now enters once
  and equally at every code; its constant stretch (row dcdl.pw_change) is for the corrector's
  matched X path to cancel (noted for the DDCC issue).  The full 8-bit line will need a
  selector that scales (a tree of such stages, or the thesis' coarse/fine split): next issue.
- Tap selection cells are instanced by reference, simulated at transistor level from the
  kit's sky130_fd_sc_hd spice; LVS compares them at transistor level.

## Milestone 1: the corrector's architecture (docs/hand-analysis.md)
What the hand analysis changed from the thesis' Ver.2, each with its reason there:
- First lock on the edge pair with the shorter target, at most T/2 (thesis: always the rising
  pair, then a second lock after DUTY_SELECT).  A sampled detector reads an edge pair only modulo
  T; for the polarity the DDCC widens (duty < 50 %) the rising target exceeds T/2, and a doubling
  VSAR level can then land past one period, read "early" and carry the search past two periods.
  Reading both pairs at each level probe finds the shorter one and the duty side at once.
- MVSAR (the same chapter's modification) instead of the plain VSAR: the plain VSAR's DLL lock
  alone takes up to 60 input cycles at DR 2 (ff, 40 MHz), leaving nothing of the 64 for the
  duty and phase steps; MVSAR takes 24.
- Y's inversion after the line and its selector, and the detectors' X through a copy of the
  selector path: the selector's constant pulse stretch then cancels in the output duty, and the
  line's insertion delay leaves the first-lock bound.
- A 3-bit fine stage under the 8-bit line and under the DDCC (the thesis has fine lines too):
  with the coarse tap alone, the phase quantization is up to 3 % of 6.25 ns.
- A shifter replica in the phase feedback path: the shifter (up to 605 ps extracted) is outside
  the loop, 9.7 % of the 160 MHz period.
- The lines' unused taps are gated (ungated both would draw 2.4 mA at 100 MHz) and the lines are
  parked high in sleep (10x less leakage than parked low at ss 100 C).

## The 8-bit line (`dcdl`, issue 7)
- Selector: a binary tree of 255 identical
  2:1 clocked-inverter nodes addressed directly by the **reflected Gray code** of the step, which
  the controller's code flops now hold (`dll_gray`).  A +-1 step (and 127<->128, 255<->0, 15->16)
  flips one pin and switches one node between two adjacent taps: no decoder, no decode hazard,
  every path the same 8 nodes.  Groups of 8 taps beyond the selected one + 1 are gated by a
  single-path Gray thermometer (hazard-free for one-bit changes); a gated group sits at the
  line's sleep level (IN parked high).  A copy of the selector path gives X_ref.
- Schematic generated from one size table (blocks/dcdl/params.tcl) by blocks/dcdl/schgen.tcl;
  layout (0.0149 mm^2) from the same table; DRC, LVS, supply connectivity and extraction clean
  in CI.  Tests read the netlist back and check every one of the 256 codes.
- Measured in CI since issue 13 (blocks/dcdl/README.md "Benches"): the whole line costs about
  8 s of one core per simulated ns on the schematic and about 14 s extracted (twice that with 8
  runs sharing the machine), so each bench reads many codes from one transient: a train of
  pulses, each read at OUT at its own code, the code changed between pulses in the quiet window a
  probe of the line's own timing predicts.  CI runs both views at tt/ss/ff (the Monte Carlo on
  the schematic at tt; the extracted view's from `make mc`).  What the
  trains found: the tap (158 ps at tt extracted, 247 ps at ss extracted) and the selector (about
  2.4 ns at ss extracted) miss their rows at ss, as the earlier hand runs said; the fine stage
  spans 71-100 % of a tap; a change of FINE kicks OUT to 75 % of VDD on the extracted line (a
  runt: its load rails couple to OUT); the select lines take up to 1.4 ns (tt) and more than
  2 ns (ss) to switch on the extracted line, the level-6 ones the slowest; the first edges after
  the line sat parked are 12-19 ps slower on the falling edge (the clocked inverters' stack
  nodes), which the benches take out with a first pulse that gives no figure.
- The pulse-width mismatch row line.pw_mc (+-10 ps at 3 sigma) is missed: the taps of a 160 MHz
  lock alone give ~15 ps sigma (schematic Monte Carlo).  An earlier "out of reach" record rested
  on runs outside make and was withdrawn with the line redesign; it is listed unmet until three
  attempts by committed benches say otherwise.

## The 8-bit line redesigned for the slow corner extracted (issue 14)
Where the time went, measured per stage on the extracted line (a pulse at code 0 through IN ->
tap 0 .. 7 -> the eight tree levels -> the fine stage -> OUT, probed at each labelled node; runs
outside make, 2026-12-18): the tap took 177 ps on the schematic and 245 ps extracted at ss (+38 %;
+26 % at tt, +17 % at ff), although the taps abut: each tap output carries 2.7 fF of wire (3.4
fF hrhc) against about 6 fF of gates and diffusion, and the hrhc/lrlc wire spread (1.53x) widens
the corner spread.  In the selector the level-5 node (inside each oct) drives its 10.7 fF O track,
the fine stage's driver its 21.8 fF comb node N, and the fine stage's output 29 fF of lane down to
the bottom port, 18.5 fF of it coupling to the FINE[0] and S1 lanes beside it.
- Tap: L 0.20 -> 0.17 um and every width x1.5 (inverter 0.63/1.26, NAND 1.26/1.615 um).  Wider
  devices shrink the wire's share of each node, so the extracted tap grows less over the
  schematic and the ss/ff ratio falls; the shorter L sets the speed.  A sweep on a 14-tap chain
  with the extraction's wire as lumped capacitors, then the real layout: schematic 90.5 / 129.3 /
  64.8 ps (tt/ss/ff), extracted ss 171-180 ps (taps inside an oct / across a hop) against
  line.tap's 58.8-190 ps.  The rows grew to HC = 3.96 um; the oct's met3 tracks are now counted
  from the oct's top (over the mux row, off the chain; the tree column's jog levels keep their
  spacing), and a level-2 node's n+ meets the split VSS band without a sliver.
- OUT's lane: two empty lane pitches on each side down to the port (the coupling above).  The
  fine stage's output inverter x1.5 (2.52/5.04 um) and its units 7.5/4.7 um at L 0.17 (the tap's
  L) for a range of 1.2-1.6 taps on the schematic.
- What it cost: the sleep current at ss rose from 0.221 to 0.258 uA on the schematic (0.267 uA
  extracted) against line.istat's 0.25: with IN parked high each tap's inverter pfet is off with
  VDD across it, now 1.26 um at L 0.17.  Listed unmet; its width or threshold goes back with the
  tap's balance (line.dpw) work.  Measured in the CI run of commit 038a560 (2026-12-18): tap 64.9 /
  90.6 / 129.3 ps on the schematic (ff/tt/ss), 74.4 / 110.9 / 170.3 ps extracted; line.glitch met.
- The selector is not yet fast enough: its delay stays about 2.5 ns at ss extracted (line.sel
  1.5 ns); the clocked-inverter tree (8 levels of two-high stacks) is 1.2 ns at ss on the
  schematic alone, and the fine stage's fixed delay (its driver into the units' off capacitance
  and the output inverter's gates) about 0.3 ns.  What remains is a change of the tree itself
  (fewer or faster levels, the upper levels' wiring) and of the fine stage's placement and size.
- The chain benches time the taps with six segment pulses instead of eight: at the new ff tap (65
  ps) a quarter-period pulse is 24 taps, and no bounds with seven or eight segments both held it
  and kept the pulses behind the chain pulse clear of path 255's unselected inputs (searched over
  tap times 60-250 ps).
- New rows for what enters the duty: line.pw_lock (3 sigma of PW(XREF) - PW(OUT) at the 160 MHz
  lock code), line.pw_move (3 sigma of PW(OUT, k +- 15) - PW(OUT, k)) and xref.pw_mc (3 sigma of
  the X reference's own change), measured by the line's Monte Carlo bench (its train now also
  reads k + 15 and k - 15) and compared in mean with the independent edge deck.  The X reference is
  still the 1x copy; its 4x redraw is open.
- The loop model on the redesigned line's tables failed to lock in two of 30 Monte Carlo draws
  at tt (160 MHz, 50 %): the X reference's extracted pulse-width change (-172 ps at tt against
  -85 ps for the code-0 path it copies) moves the DCC target below what the DDCC's code 0 reaches,
  the fine check fails at its floor and the controller restarts its search each time.  The same
  tables with the X reference matched to its path (its change set to the code-0 path's) locked
  every point and draw at tt, ss and ff (runs outside make, 2026-12-18).  Row xref.pw_match holds
  PW(OUT) - PW(XREF) of the code-0 pulse to the uncancelled stretch's 25 ps (ddcc.qmatch): met on
  the schematic (0.7-5.6 ps), missed extracted (31-264 ps), listed.  Where it goes (the extracted
  line at tt, every labelled node of both paths; runs outside make, 2026-12-18): the copy's
  level-3 output drives 19.2 fF of lane from below the line up to the root band, where the node
  it copies drives 3.5 fF, and loses 158 ps of pulse width there against 52 ps.  Lightened to the
  path's 3.5 fF, the copy overshoots (pwx0 -35 ps): it must carry each of the path's loads, not
  only lose the lane.
- The root move 127 <-> 128 is read on pulses spaced a whole number of 160 MHz periods apart in
  both the delay bench and its independent deck: a stretch's falling edge depends on how long it
  sat still (3.6 ps between 6.25 and 12.5 ns spacing at tt), and the two decks' own packings had
  put 2.2 ps between their 127 -> 128 steps.

## Process and flow
- Corners: tt 27 C 1.8 V, ss 100 C 1.62 V, ff -40 C 1.98 V (CI); sf, fs and temperature
  extremes in `make long`.  Each device corner is paired with Magic's extraction RC
  variant (ss with high R/C, ff with low) in spec/corners.tsv.
- The thesis' HSPICE corners (1.0 V, 0/25/125 C) have no counterpart; every figure here
  is re-measured with ngspice 45 and the kit's combined model library, max step 5 ps
  (a half-step run agrees within 1 ps: tests/t_flow.tcl).

## What the sign-off tools taught us (and how the flow answers)
- Magic's `extresist` moves coupling capacitance to the substrate, may count it twice and
  drops the coupling of nets left without a plain-named node (RTimothyEdwards/magic #550);
  on a tap node that was +0.34 fF to ground and -40 % of its coupling.  flow/pex.tcl takes R
  from `extresist` and C from the plain extraction of the same .ext files, each capacitor on
  its net's plain node (or the first piece extresist split the net into).
- `extresist` also treated the supply/substrate net as a resistive layer, putting kilo-ohms
  between NMOS sources and VSS (the mux fall delay doubled).  Supply and ground ports, and
  every alias of them in the .ext file, are left out of `extresist`: the supply grid is a
  separate analysis.
- xschem's LVS netlist has no junction geometry (ad/as/pd/ps): simulated as is, the
  schematic view came out ~9 % fast.  flow/netlist.tcl writes two netlists: one to
  simulate (full device geometry) and one for LVS.
- Netgen exits 0 on every outcome and Magic joins opened halves of a labelled net without
  `extract unique`: flow/lvs.tcl reads the report and runs `extract unique` first.
- A parent's port label placed over a child's rail was left as a separate zero-area node
  by Magic's extraction (the children's ground net took the substrate's name): the spine's
  VSS port sits on its own riser, next to a substrate tap.
- Level shifter sleep current at ff 100 C was 0.24 uA, almost all from one 0.15 um pfet
  (the kit model's leakage falls ~100x from L = 0.15 to 0.18 um): MB2P is drawn at 0.18 um.
