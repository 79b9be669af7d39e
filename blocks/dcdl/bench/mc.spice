* dcdl Monte Carlo (device mismatch, <model>_mm) at the 160 MHz lock code k (delay half a 160 MHz
* period, from the nominal probe delay.probe.sp): per draw one train (mc.stim.tcl, pulses.tcl) of low
* pulses a quarter of a 160 MHz period long, the line parked at k+1: one that wakes path k+1 (no
* figure: the first edges through a path after the line sat parked are slower; it starts inside the
* line near tap k+1, .ic), one at k+1, one at k after the move k+1 -> k (read 2 ns after it, as every
* reading after a code change: pulses.tcl wread), then one at k+15 and one at k-15 (the phase move's
* far ends).  Per draw r (its table train<r>.txt, read by mc.measure.tcl): the delay of each edge at
* k and k+1 (the step there, line.step_mc), PW(OUT) - PW(XREF) at k (line.pw_mc, line.pw_lock: what
* the corrector's duty sees, the selector copy's own change taken out), PW(XREF) - PW(IN) at k
* (xref.pw_mc), OUT's pulse-width change at k+1, k+15, k-15 less k's (line.pw_move), and IN -> each
* tap 0..k+1 of the pulse at k (the per-tap part of the mismatch, for the behavioural model's split).  @NMC@ draws here from seed @SEED@ (setseed once, mc_source between
* draws: repeatable); a run in parts shares the draws out (flow/sim.tcl).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* MC: 1
* PARTS: p1 p2 p3 p4 p5 p6
* VIEWS: sch CI runs the schematic's 30 draws (issue 13: the extracted view's from make mc): a draw is about 21 ns of simulation at tt since the train reads k+15 and k-15 too (10.3 before), the extracted line costs about 1.3x the schematic per ns, so its 30 draws would add about 130 core-minutes to CI's 360; make mc (200 draws) and make long run both views
* PROBE: delay
* STEP: 15p the draws' figures are differences within a draw (PW(OUT) - PW(XREF), a step): against the delay bench's 7.5 ps they moved by less than 0.5 ps at tt (schematic, 2026-12-17: PW(OUT) - PW(XREF) -0.43 ps, the lock code's step +0.14 ps; a tap's delay +0.35 ps, steady), far inside their sigma, at about three quarters of the cost
* PROBES: xo{0:31}.T{0:6} T{7:255:8}
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu
Vdd  vdd 0 @VDD@
@STIM@
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
* the waking pulse already inside the line at t = 0 (pulses::ics)
@IC@
Cl   out 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
setseed @SEED@
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let vm = @VDD@/2
set wr_singlescale
set wr_vecnames
let run = @MC0@ + 1
let last = @MC0@ + @NMC@
@SAVE@
@ONCE@
while run <= last
  mc_source
  set r = "$&run"
  tran 1p @TSTOP@ 0 @STEP@
@MEAS@
  let run = run + 1
end
quit
.endc
.end
