* dcdl delay bench: the line's delays, code steps, fine stage, pulse-width changes and the glitch
* verdict of its code changes, from four parts run in parallel (blocks/dcdl/bench/pulses.tcl,
* delay.stim.tcl; the probe delay.probe.sp sizes them):
*   chain: parked at 255; six pulses inside the line at t = 0 (.ic), one per segment (31-53 taps), every
*          tap's output timed, each segment's pulse read 2 taps into the next (the seam check): every
*          tap's delay and step, INL, range, the taps' own pulse-width change; a second pulse ahead of
*          the last segment's wakes OUT's path, the last one's (started a few taps further back, clear of the
*          unselected inputs of path 255) gives the selector at 255;
*   root:  parked at 127; 127 (a wake), 127, 128 (warm, unread), 128, every pulse from IN a whole
*          number n >= 2 of 160 MHz periods after the one before (pulses.tcl, spaced);
*   fine:  woken at 0 (the move 255 -> 0), fine 1..7, fine 0: the fine stage;
*   codes: parked and woken at 0, then 1, 15, 16 and the moves around the 160 MHz lock code k (k-1, k, k+1, k).
* A pulse read after a code change reaches its tap 2 ns after the change (pulses.tcl wread: a freshly
* switched node's falling edge keeps slowing for ns); no other pulse crosses a tap feeding an
* unselected input of its path near its own edges (pulses.tcl sideclash).
* Every OUT edge of a train is paired with its pulse; a lost, extra or runt edge at a code change is a
* glitch (line.glitch).  delay.measure.tcl turns them into the line's figures.
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: short
* PARTS: chain root fine codes
* STEP: 7.5p ngspice's default tolerances (reltol 1e-3, chgtol 1e-14) with a 7.5 ps max step: on this line about 0.1 ps per tap and 1 ps at code 0 late against a 2.5 ps reference, at about half the cost of 5 ps with reltol 1e-4 / chgtol 1e-16 (this machine's measured facts, 'Step settings on the whole 8-bit line'; tests/t_line.tcl line.half_step holds it against 3.75 ps: code 0 within 1 ps, 0.1 ps a tap)
* PROBES: xo{0:31}.T{0:6} T{7:255:8} S{0:7} SB{0:7} GE2 GE22
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu
Vdd  vdd 0 @VDD@
* clk, CODE (g7..g0) and FINE (f2..f0): the pulse train and its code changes
@STIM@
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
* pulses already inside the line at t = 0 (pulses::ics): two held taps each, released at t = 0
@IC@
* Y: the inverter after the line (the corrector's Y), loaded like the detectors' inputs
Xy   out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cy   y 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
let vm = @VDD@/2
set wr_singlescale
set wr_vecnames
@SAVE@
tran 1p @TSTOP@ 0 @STEP@
@MEAS@
quit
.endc
.end
